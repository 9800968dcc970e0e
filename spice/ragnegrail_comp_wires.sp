* ragnegrail_comp_wires: estimated wire loads of ragnegrail_comp

.subckt ragnegrail_comp_wires VSS TRIP S VA VB S1 LA LB OA OB CLKR CLKRB SKIP
ctrip TRIP VSS 5f
cs S VSS 20f      ; pair well to substrate and its strap
cva VA VSS 3f
cvb VB VSS 3f
cs1 S1 VSS 2f
cla LA VSS 2f
clb LB VSS 2f
coa OA VSS 2f
cob OB VSS 2f
cclkr CLKR VSS 4f
cclkrb CLKRB VSS 3f
cskip SKIP VSS 20f  ; run to the control logic
.ends ragnegrail_comp_wires
