* ragnegrail_amp_wires: estimated wire loads of ragnegrail_amp

.subckt ragnegrail_amp_wires VSS TAP S D1 X NZ OUT NB PB K
ctap TAP VSS 10f   ; input run from the divider
cs S VSS 8f
cd1 D1 VSS 4f
cx X VSS 6f        ; Miller plate and second-stage gate
cnz NZ VSS 4f
cout OUT VSS 20f   ; run to the pass gate and the replica
cnb NB VSS 5f
cpb PB VSS 6f
ck K VSS 2f
.ends ragnegrail_amp_wires
