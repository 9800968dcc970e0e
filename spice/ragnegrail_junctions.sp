* ragnegrail_junctions: well junctions of the pump core

* The kit's parasitic well diodes carry a series resistance that makes ngspice
* lose charge: at 900 um2 and a 1.5 V swing at 20 MHz the anode averaged 323 uA
* while the cathode carried 4 nA. These copies keep the kit's junction, leakage
* and breakdown parameters, with its corner switches, and leave out only rs,
* which at these currents drops nanovolts.

.subckt ragnegrail_pw2dn ANODE CATHODE area=1 perim=1
djunction ANODE CATHODE pw2dn_junction area={area} pj={perim}
.model pw2dn_junction d level=3 tlevc=1 area=1e12
+ cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758
+ cjsw={3.743e-010*1e-6*sw_func_pw_dnw_cj} mjsw=0.23357 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=1.4693e-017 jsw=7.41e-018 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=3.0 tref=30
.ends ragnegrail_pw2dn

.subckt ragnegrail_ps2dn ANODE CATHODE area=1 perim=1
djunction ANODE CATHODE ps2dn_junction area={area} pj={perim}
.model ps2dn_junction d level=3 tlevc=1 area=1e12
+ cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348
+ cjsw={8.1664e-010*1e-6*sw_func_dnw_sub_cj} mjsw=0.20024 php=0.5348
+ cta=0.0016157 ctp=0.0008 tpb=0.0025003 tphp=0.001675
+ js=6.1049e-017 jsw=8.1115e-016 n=1.0791 ik={2.08e-009/1e-12} ikr=0
+ bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))} ibv=0.00106 trs=0 eg=1.17 xti=1.0 tref=30
.ends ragnegrail_ps2dn
