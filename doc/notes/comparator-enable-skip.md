# Skip reported after enable

## Design

The skip comparator is enabled by BIAS_EN together with the amplifier and the divider. Its output SKIP goes to the control logic, which then holds RUN low for that cycle, and straight to the amplifier's skip boost, which pulls the pass gate up while the pump skips.

## Failure

From its first evaluation after enable, the comparator reports a skip while VNEG is still near 0 V (design review case C6). In the clean-clone CI run of ed3cbe7, SKIP is high from 0.336 to 0.586 us at tt with 100 uA and 1.98 V, and from 0.337 us on without a break at ss_1v62_m40 with no load and 1.98 V, where the pump then skips for real from about 1.5 us. The false skip stops the pump and drives the boost, which costs start-up time. The start-up rows are met at every corner all the same (3.70 us at worst against 5 us in the clean-clone CI run of ba44aab).

## First attempt: hold SKIP low after enable

We held SKIP low for a fixed time after enable. EN charged a 1 pF MIM through 2.1 Mohm of res_xhigh_po, a NAND of EN and that slow node made a hold signal, and the output inverter became a NOR of QB and the hold, so a falling EN ended the hold at once. The hold lasted about 1.5 us at tt and 1.36 us at ss_1v62_m40.

`signoff sim` runs of the regulation bench on that comparator while designing (not committed) gave these figures.

| Point | Start-up | VNEG in the window | Rating |
| --- | --- | --- | --- |
| tt, 100 uA, 1.98 V | 1.24 us | -2.4929 V | 117.6 % |
| ff_1v98_125, 100 uA, 1.98 V | 2.99 us | -2.5051 V | 112.9 % |
| ss_1v62_m40, no load, 1.98 V | 2.28 us | -3.0448 V | 120.0 % |

The trip bench read the same trip points as before (-2.628 to -2.634 V).

Without the false skip the pump is faster. At ss_1v62_m40 with no load and 1.98 V it crossed -2.63 V at 1.18 us, before the hold ended, and reached -3.12 V at 1.44 us. With no load only the divider's 3 uA then discharges the 200 pF, so VNEG stayed near -3.04 V through the window. The first version, with a weak pull-down on the hold node, also let SKIP's edges kick that node 0.43 V below VSS, which set the rating at 121.6 % at ff_1v98_125.

We did not keep it. A fixed hold has to end after the false skip and before the pump can first pass the trip point, and at ss_1v62_m40 with 1.98 V those two lie about 0.2 us apart. We have not yet traced whether the false skip comes from the comparator's bias or from TRIP, which settles through the divider after enable. The case stays on the pending list as comparator-enable-skip.
