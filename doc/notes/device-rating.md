# Device rating at 1.98 V

## The rating figure

The regulation bench rates every device terminal pair of the netlist that ngspice runs, the extracted devices and junctions of the drawn core included. For each pair it takes the peak voltage over the whole run, start-up and disable included, divides it by the lowest kit rating among the devices on that pair of nets and reports the largest ratio as vrating_pct. A 1.8 V device is held to 1.98 V on every pair, so at a 1.98 V supply the row admits no node of such a device beyond either rail.

## How we ran it

Every figure here comes from one `signoff sim` call per point, for example

    signoff sim signoff/ragnegrail.toml regulation --corner tt --at vdd=1.98 --at iload=0 --samples 0 -j 1 --out FOLDER

with the core extracted from its layout by `make extracted`, its third clock generator, and the other blocks as schematics with estimated wire loads. The row's six points are tt, ss_1v62_m40 and ff_1v98_125 at 1.98 V, with no load and with 100 uA. The supply bench at ff_1v98_125 and 100 uA gave the current of each block, and the trip bench the skip comparator's trip point. The same benches on the design before these attempts serve as the reference.

The bench prints only the worst pair. To rank all of them we reran the deck that signoff wrote for three points (tt at 100 uA, ss_1v62_m40 with no load, ff_1v98_125 at 100 uA) directly in ngspice, wrote the saved nodes to a raw file and sorted the pairs with a short script that is not part of the project. Single changes were first tried on the same decks cut to 1.6 us, with EN falling at 1.2 us, which covers enable, the first microsecond of pumping and disable.

## Attempts

vrating_pct at the six points, with the pair that set it:

| Point | 1 | 2 | 3 | 4 | 5 |
| --- | --- | --- | --- | --- | --- |
| tt, no load | 104.55 G | 104.07 C | 104.09 C | 104.07 C | 104.12 C |
| tt, 100 uA | 104.55 G | 104.08 C | 104.09 C | 104.09 C | 104.12 C |
| ss_1v62_m40, no load | 104.32 D | 104.32 D | 104.32 D | 105.21 B | 104.32 D |
| ss_1v62_m40, 100 uA | 104.32 D | 104.32 D | 104.32 D | 104.32 D | 104.32 D |
| ff_1v98_125, no load | 104.27 C | 104.21 C | 104.18 C | 104.22 C | 104.22 C |
| ff_1v98_125, 100 uA | 104.28 C | 104.22 C | 104.18 C | 104.22 C | 104.22 C |

- G is the pass gate, the amplifier's output, 90 mV below VSS just after enable (xpass g-s against VDD).
- D is the divider's TOP, 86 mV below VSS at the enable edge (xdivider.xrefsw d-b against VDD).
- C is the core's S2 68 to 69 mV above VDD while the clock generator's on2 is 13 to 16 mV below VSS (xcore.x16 g-s).
- B is the comparator's DB, 103 mV below VSS at the fall of CLKR (xcomp.xinb d-b against VDD).

The row is not met in any attempt.

1. The amplifier and the comparator take EN through a 130 kohm, 35 fF filter. The amplifier's VREF switch sits in its own n-well on VREF, the skip boost switch and the comparator's bias switch are 5 V devices, and the stack nodes of the comparator's clock NOR and output latch are tied to the opposite rail while their rail-side device is off. DA and DB are released through a slow copy of CLKR. Before the change the same bench read 111.39 % at ff_1v98_125 and 100 uA (comparator NR1 against QB) and 119.95 % at ss_1v62_m40 with no load (amplifier X against XB). After this change no comparator pair sets the figure, but the pass gate does at tt.
2. At enable the pass current limit dropped X from 1.7 V to 0 V within a nanosecond while the second stage was still deep in triode, and the second stage's channel charge pulled the gate below VSS. The limit now pulls X through 110 kohm, and in the short decks the gate stayed within 5 mV of VSS at enable. CLKR reached the latch through 100 kohm, and Q, QB, NS and NR of the output latch got 2 x 2 um MIM loads. No amplifier or comparator pair set the figure, but the supply bench gave 7.34 uA for the comparator against 4.51 uA on the design before, because the tail stayed on against the resets through the slow CLKR edges and the slow copy on DA and DB. We did not keep the slow CLKR.
3. CLKR fell through the resistor and rose at once, and every reset device took CLKR, without the slow copy. The comparator drew 5.19 uA, but the trip point at tt moved from -2.6312 V on the design before to -2.6137 V, towards the -2.585 V end of the skip_trip row. At ss_1v62_m40 with no load VNEG also passed the trip point during start-up, and the pump was still skipping at -2.657 V at the end of the run. Attempts 1 and 2 did not do this there, and the design before these attempts does it at -2.712 V. We dropped this attempt.
4. CLKR came straight from its inverter again, still on every reset device. The comparator drew 4.61 uA and tripped at -2.6342 V at tt, but at ss_1v62_m40 with no load the fast fall of CLKR kicked DB below VSS and set the figure. We dropped this attempt too.
5. The comparator is that of attempt 1 with the output latch loads of attempt 2, and the amplifier keeps the resistor in its current limit. The figure is set by the core and the divider at every point. The comparator draws 5.79 uA against 4.51 uA before and trips at -2.6457 V at tt, 14.5 mV further out than before. Both come from the slow copy of CLKR on DA and DB, since attempt 4 without it drew 4.61 uA and tripped at -2.6342 V.

Attempt 5 at the row's points:

| Corner | Load | vrating_pct | vout_v | ripple_mv | efficiency_pct |
| --- | --- | --- | --- | --- | --- |
| tt | 0 | 104.12 % | -2.4909 V | 2.7 mV | |
| tt | 100 uA | 104.12 % | -2.4938 V | 18.0 mV | 33.63 % |
| ss_1v62_m40 | 0 | 104.32 % | -2.4848 V | 4.9 mV | |
| ss_1v62_m40 | 100 uA | 104.32 % | -2.4877 V | 17.5 mV | 34.09 % |
| ff_1v98_125 | 0 | 104.22 % | -2.4955 V | 10.8 mV | |
| ff_1v98_125 | 100 uA | 104.22 % | -2.5052 V | 17.7 mV | 31.96 % |

## Pairs left above 100 %

The highest pairs outside the two blocks are the core's clock generator and plate nets, up to 81 mV beyond the rails (103.5 to 104.2 %), the divider's TOP (104.32 %) and BIAS_EN from the control block's kit buffer, 68 to 75 mV above VDD at disable (103.4 to 103.8 %).

The amplifier's and comparator's own pairs in attempt 5, from the full-length reruns of the three points:

| Node | Excursion | When | Worst pair |
| --- | --- | --- | --- |
| comparator LA, LB | 62 to 69 mV below VSS | fall of CLKR | 103.48 % |
| comparator DB | 58 mV above VDD | rise of CLKR just before disable | 102.96 % |
| amplifier GATE | 57 mV below VSS | start of pumping, bias not yet up | 102.89 % |
| comparator VA | 50 to 52 mV below VSS | preamplifier output near VSS | 102.64 % |
| amplifier X, XL | 35 to 46 mV above VDD | disable | 102.32 % |

The gate rests at 0 V until the amplifier's bias comes up, about 0.7 us after enable, and the VRAIL dips of the first pump cycles kick it below VSS through the pass device.

## Other benches, attempt 5 against the design before it

| Bench | Corner, point | Before | Attempt 5 |
| --- | --- | --- | --- |
| regulation | tt, 1.8 V, 10 uA | not run | -2.4934 V, 5.1 mV |
| regulation | tt, 1.8 V, 100 uA | -2.4918 V, 17.4 mV, 37.51 % | -2.4929 V, 16.9 mV, 37.53 % |
| regulation | ss_1v62_m40, 1.62 V, 100 uA | -2.4724 V, 54.7 mV, start-up 5.60 us | -2.4577 V, 74.4 mV, start-up 5.74 us |
| supply | ff_1v98_125, 100 uA | 391.66 uA, 32.11 % | 393.50 uA, 31.95 % |
| trip | tt | -2.6312 V | -2.6457 V |
| loadstep | tt | not run | settling 1.18 us, no overshoot |
| stability | tt | not run | phase margin 82.6 deg at 10 uA, 70.2 deg at 100 uA |

- At ff_1v98_125 the efficiency is below the specification's 35 % and the supply current above our own 358 uA before these attempts already, with the extracted core. Attempt 5 adds 1.84 uA, of which 1.29 uA is in the comparator.
- At ss_1v62_m40 and 1.62 V the pump with the third clock generator is still starting at 6 us, before these attempts and in every one, so the window catches the end of start-up and the ripple, start-up and drift rows fail there. The fourth generator starts it in 3.95 us (regulation bench, extracted core, 100 uA, 21.8 mV of ripple). Attempts 2 and 5, which differ only in the comparator, finish start-up 0.2 us apart, and the ripple figure moved between 49 and 75 mV over the attempts.

## Open points

- The wire load files were not changed for the attempts, so the new node XL in the amplifier carried no estimated wire load, like the nodes that attempt 1 added.
- The trip bench was run at tt and ss_1v62_m40 only (attempt 5 at tt), and no mismatch samples of it were run. Attempt 5's comparator trips 14.5 mV further out than before at tt. Shifted by that much, the mismatch spread in the README's results (-2.605 to -2.680 V, schematic) would come within 6 mV of the row's -2.70 V end.

## Status

None of the five attempts is in the design. The figure stays above 100 % in every one, set by nodes outside the amplifier and the comparator, and attempt 5 costs 1.8 uA at ff_1v98_125, where the efficiency row is already short, and moves the trip point 14.5 mV towards the -2.70 V end of skip_trip_mismatch, which no mismatch run of it has checked. The amplifier and the comparator stay as they were.

The fourth clock generator has since replaced the third (note on the clock generator timing on the extracted core). It has no node loads but RUN's, and its nets go further beyond the rails, up to 118 mV above VDD at tt and 1.98 V in the clock generator bench, which rates them at 106 to 109 %. With it, regulation runs at 1.98 V gave 119.8 % at ss_1v62_m40 with no load (the skip boost switch, X to XB), 117.1 % at ss_1v62_m40 and 100 uA (the comparator's reset stack) and 108.3 % at ff_1v98_125 and 100 uA (the amplifier's reference switch). The vrating row stays listed in signoff/pending.
