* ragnegrail_amp_wires: estimated wire loads of ragnegrail_amp

.subckt ragnegrail_amp_wires VSS TAP S D1 X NZ OUT NB PB K SA SR CN
ctap TAP VSS 10f   ; input run from the divider
cs S VSS 8f
cd1 D1 VSS 4f
cx X VSS 6f        ; Miller plate and second-stage gate
cnz NZ VSS 4f
cout OUT VSS 20f   ; run to the pass gate and the replica
cnb NB VSS 5f
cpb PB VSS 6f
ck K VSS 2f
csa SA VSS 4f       ; sink mirror gate, run to the rail
csr SR VSS 2f
cn CN VSS 3f
.ends ragnegrail_amp_wires
