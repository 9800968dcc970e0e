* ESTIMATED WIRE LOADS OF THE UNDRAWN CORE
.subckt ragnegrail_core_wires VDD VSS VRAIL N1 N2 PLATE1 PLATE2 S1 S2
* top-plate wiring of N1 and N2, the budget's ceiling
cn1 N1 VSS 0.25p
cn2 N2 VSS 0.25p
* bottom plates (met3) to substrate, 36 units each
cp1 PLATE1 VSS 0.58p
cp2 PLATE2 VSS 0.58p
* switch command nets across the stages
cs1 S1 VSS 40f
cs2 S2 VSS 30f
* rail wiring to both drivers and the decap
crail VRAIL VSS 0.2p
.ends ragnegrail_core_wires
