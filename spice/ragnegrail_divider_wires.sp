* ragnegrail_divider_wires: estimated wire loads of ragnegrail_divider

.subckt ragnegrail_divider_wires VSS TOP TAP TRIP VNEG
ctop TOP VSS 5f
ctap TAP VSS 15f    ; string jumper, Cff top plate strap, run to the amplifier
ctrip TRIP VSS 8f   ; run to the comparator
cvneg VNEG VSS 10f  ; Cff bottom plate to substrate
.ends ragnegrail_divider_wires
