* ragnegrail_pass_wires: estimated wire loads of ragnegrail_pass

.subckt ragnegrail_pass_wires VSS GATE VRAIL
cgate GATE VSS 15f   ; gate strap over four fingers and the run to the amplifier
cvrail VRAIL VSS 30f  ; wide rail strap to both drivers
.ends ragnegrail_pass_wires
