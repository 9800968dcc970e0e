# Pump core layout

The pump core is drawn by layout/ragnegrail_core.py with klayout.db shapes on the sky130 layers, and `make layout` writes build/layout/ragnegrail_core.gds. Every part of the core schematic is drawn, the clock generator included. The picture doc/ragnegrail_core_layout.png is generated from that GDS by layout/ragnegrail_core_png.py (`make layout-picture`).

## Floorplan

The core is placed left to right in the order of the charge flow. Coordinates are those of the top cell, in um.

| Part | Place | Size |
| --- | --- | --- |
| rail decap, 18 units on VRAIL to VSS | x 0.75 to 96.75, y 1 to 197 | 3 x 6 units |
| plate drivers 2 and 1 | origin (60, 215) and (60, 245) | 16.4 x 15.1 each |
| plate collectors (met3) | x 115 to 118 (plate2), 122 to 125 (plate1) | full array height |
| C1 and C2 array with dummy ring | x 127.75 to 457.25, y -2 to 365 | 10 x 11 units |
| switch block (deep n-well) | x 480 to 517.8, y 90 to 146.8 | 37.8 x 56.8 |
| clock generator, over the drivers | x -3.75 to 111.6, y 262.4 to 326.15 | 115.35 x 63.75 |
| VDD line (met5) and S lines (met4) | along the top edge of the array, y 360.8 to 369.5 | |

`make layout` on this drawing prints a bounding box of 531.33 x 371.50 um, or 197,389 um2, for the top cell. The generator sits in the corner that the decap and the drivers left free, so the box is a little smaller than the 531.33 x 372.70 um of the core without it, whose top edge was set by the CLK and RUN pads.

## Capacitor arrays

Every unit is a 30 x 30 um cap_mim_m3_1 with its capm on a met3 pad and a 20 x 20 um via3 field to met4. The pitch is 32.5 um across and 33 um up, which leaves 2 um from a capm edge to any met3 of another net, above the 1.34 um that Magic asks for (capm.11).

- C1 and C2 have 36 units each, in eight columns of nine. The columns run C1 C2 C2 C1 C1 C2 C2 C1, so both capacitors have their centroid at the array centre.
- Each column is one met3 strip (the bottom plate) and one met4 strip (the top plate).
- The bottom plates are joined by met2 buses in the row gaps, four for plate1 and four for plate2, and these meet the two met3 collectors on the driver side.
- The top plates are joined by one met5 bus per node, at the minimum met5 width where it crosses the other node's columns and 4 um wide over its own. The bus runs straight on to a met3 riser at the switch block. Via4 sits at the column edges, since Magic refuses via4 over the via3 field.
- A ring of 38 dummy units surrounds the array. Its met3 and met4 are shorted through via3 in an outer margin and tied to VSS, so every dummy extracts as a capacitor from VSS to VSS.
- The rail decap is one met3 sheet on VSS under 18 units and one met4 sheet on VRAIL over them. VRAIL reaches the sheet through a met3 pad under a met4 extension at its top edge.

The kit's KLayout deck flags any narrow wire that abuts a metal plate wider than 3 um (m3.3ab, m4.5ab). We therefore join every plate through a via from another layer, never by a wire on the plate's own layer.

## Switch block

The three transfer stages are stacked in one deep n-well, stage 1 at the bottom. The n-well covers the deep n-well with 0.4 um to spare, and each stage has its own p-well, a hole in that n-well.

- Each p-well holds MT and MN, and in stages 2 and 3 also MK, inside a p-tap ring on the stage's output node (N1, N2, VNEG). The MT sources join this ring directly on met1.
- MP sits beside its hole in the n-well at VDD. CB (12 x 12 um) sits beside MP in stages 2 and 3.
- An n-tap ring on VDD runs inside the deep n-well edge, and a bar between stages joins it. Each MP source reaches the bar above it on met1.
- A p-tap guard ring on VSS surrounds the block. MT1's drain is tied to it on met2.
- The MT gate runs on a met2 line under the devices to the MN and MP drains and the MK gate. The boost node runs on met3 from the MN gate to the MK drain and up to the CB top plate.
- S reaches the CB bottom plate from below through met2, and S1 and S2 leave on met4 trunks at the right edge, up to the S lines along the top of the array.
- hvi covers the whole deep n-well and each stage, so every device and tap inside the guard ring is thick oxide.

| Stage | MT | p-well |
| --- | --- | --- |
| 1 | 40/0.5, 4 fingers of 10 um | 11.29 x 16.2 um |
| 2 | 20/0.5, 2 fingers of 10 um | 13.29 x 16.2 um |
| 3 | 16/0.5, 2 fingers of 8 um | 13.29 x 14.2 um |

Magic derives device types cell by cell, so the stages are drawn as cells and then flattened into the block. Otherwise it reads MP without the hvi and n-well of the parent cell.

The drawn wells are much smaller than the junction parameters that the schematic held until its junctions were taken out. `$PYTHON_EXE layout/ragnegrail_core_wells.py` measures them on build/layout/ragnegrail_core.gds, taking each p-well as a hole of the n-well inside the deep n-well, and gives the drawn figures below.

| Well | Node | Drawn area | Drawn perimeter | Schematic area | Schematic perimeter |
| --- | --- | --- | --- | --- | --- |
| stage 1 p-well | N1 | 182.9 um2 | 54.98 um | 900 um2 | 136 um |
| stage 2 p-well | N2 | 215.3 um2 | 58.98 um | 600 um2 | 112 um |
| stage 3 p-well | VNEG | 188.7 um2 | 54.98 um | 540 um2 | 108 um |
| deep n-well | VDD | 2148.7 um2 | 189.26 um | 6600 um2 | 340 um |

The deep n-well figures are those of the deep n-well layer alone. The n-well over it reaches 0.4 um further on every side.

## Drivers

Each driver has four inverters in one row on VRAIL, with NMOS below and PMOS above a p-tap rail on VSS and an n-tap rail on VRAIL at the top. The last stage has an NMOS of 14/0.15 in 4 fingers and a PMOS of 34/0.15 in 8 fingers. The inverters are joined by met2 along the VSS rail, and each output runs on met2 to its collector. VSS and VRAIL are fed from risers on the left of the decap.

## Clock generator

The generator is ragnegrail_clkgen of the schematic, drawn from thin-oxide nfet_01v8 and pfet_01v8 at l = 0.15 um with the schematic's widths, nine res_high_po_0p35 resistors and eighteen cap_mim_m3_1 node loads. It runs on VDD and VSS.

### Placement

The generator sits over the plate drivers, left of the plate collectors. P1 and P2 come from minimum NOR gates, so we keep them short and drop them straight down the left of the drivers. S1 and S2 come from the 4/10 inverters, which can drive the long met4 lines across the top of the array to the switch block.

From the bottom up the generator has five bands.

| Band | Contents |
| --- | --- |
| band R | the resistors, and the loads of the nets that only row A carries |
| row A | dead-time chain, plate taps, window gates, plate gates and the RUN input stage |
| channel | 17 met3 tracks at 0.8 um pitch |
| row B, mirrored | run latches, switch enables, switch gates and the two S inverters |
| band L | the other loads, on a VSS sheet |

Row A is 94.34 um long and row B 89.09 um, as printed by the script.

### Rows

Each gate is drawn device by device in columns. A column holds the NMOS and the PMOS that share a gate net, or one of them, with a met2 link for the gate on its left and one met2 link for each other terminal on its right. A shared drain link comes first, then the PMOS links and then the NMOS links, so that no drain or source bus crosses a link of another net. The NMOS sit below a p-tap rail on VSS and the PMOS above it, under an n-well with an n-tap rail on VDD, as in the drivers.

- An inverter is one column. The S inverters have NMOS of 2 fingers of 2 um and PMOS of 4 fingers of 2.5 um.
- A nand2 or nor2 is three columns, the third holding the device that ties the stack node to the opposite rail.
- Row B holds the phase 2 latch, enable and switch gates and then the phase 1 gates in the same order, so both phases are drawn alike. In row A the plate tap, load and plate gate groups of the two phases are drawn alike too.

The stack nodes and the outputs are joined in the channel like every other net, which costs some wiring but keeps each column the same.

### Resistors

Each resistor is folded into vertical legs of at most 14.7 um at 0.75 um pitch, with an even number of legs so that both heads are at the top. The heads follow the kit's drawing, with 2.08 um of poly past the body and a 0.19 x 2.0 um licon. One rpm, psdm and npc rectangle covers the whole band.

Magic counts each bend as 0.75 um of body, so the legs carry l less 0.75 um for each bend. `signoff extract` then gives the lengths below, with the schematic's l beside them.

| Resistor | l in the schematic | Legs | Extracted l |
| --- | --- | --- | --- |
| xd1 | 90 | 6 | 90 |
| xd2 | 45 | 4 | 44.97 |
| xd3, xd4 | 206 | 14 | 206.03 |
| xd5 | 15 | 2 | 15 |
| xt2 | 5 | 2 | 5 |
| xr0 | 20 | 2 | 20 |
| xrp1, xrp2 | 30 | 2 | 30 |

A slow node must feed its inverter only and stay small. Each resistor therefore sits under its inverter, or under the plate gate input that it feeds, with its output head on the gate link. The input head reaches the channel on a met2 link beside it.

### Node loads

Every load is a capm square of the schematic's size on a met3 VSS plate. Its top plate is a met4 strip over one column of via3, narrower than 3 um, so that a narrow met4 link may join it without the wide-metal spacing rule of the plate trap above.

- The 13 loads of nets that row B carries sit in band L, each straight above a row B link of its own net, which its met4 link joins.
- The loads of tap2l, tap2ln, plate1n, plate2n and RUN sit in band R between the resistors. A bare met2 link through row A reaches each one, landing 1.2 um or more from the plate (capm.2b_a) and 1.34 um or more from the capm (capm.11). A met3 spine joins their plates to the VSS riser.

### Wiring

The channel holds one met3 track for each net, packed left to right so that nets that do not overlap share a track. Row A links reach their track on met2 and via2, while row B links and band L loads reach it on met4 and via3, so links from the two sides never meet.

- CLK and RUN are met2 pads at the left end of the channel.
- P1 and P2 leave row A downwards from the plate gates on met2. Below row A, p2 runs 80.6 um to the top of its driver's input, and p1 runs 70.2 um down past its driver and up into the bottom of its input. p1 cannot turn lower without crossing the other driver, so it stays 10 um shorter than p2.
- S1 and S2 rise on met4 at the right end of the channel to y = 369.0 and 366.0 um and run 2 um apart along the top edge of the array to the trunks of the switch block.
- VDD comes from the n-tap ring of the switch block through a via stack at x = 488 um, up on met4 to a met5 line 3.4 um wide along the top of the array, and down on met4 to the VDD rails of both rows at the generator's right end.
- The VSS riser left of the decap now runs up to band L, and the VSS rails of both rows, the band R spine and the band L sheet join it.

### Wiring loads

The schematic has no wire loads, so all of the following add to the generator's nodes. They come from the pex check of the run listed under Checks run (extracted layout, Magic's default extraction style, capacitance only).

| Net | Total | To VSS | To VDD | Largest coupling |
| --- | --- | --- | --- | --- |
| each of the nine slow nodes | 2.7 to 2.8 fF | 1.0 to 1.3 fF | 0.3 fF | 0.8 fF |
| ck | 23.2 fF | 4.0 fF | 1.6 fF | 3.4 fF to runp |
| ckn | 34.4 fF | 5.0 fF | 2.2 fF | 4.8 fF to laten |
| tap2l | 37.7 fF | 8.1 fF | 3.2 fF | 3.4 fF to the xx1 stack node |
| tap2ln | 29.5 fF | 6.4 fF | 2.4 fF | 3.6 fF to the xx2 stack node |
| plate1n | 18.8 fF | 4.7 fF | 1.0 fF | 3.5 fF to tap2 |
| plate2n | 23.1 fF | 5.3 fF | 1.1 fF | 2.4 fF to tap2n |
| go1, go2 | 34.7, 35.6 fF | 4.6, 4.4 fF | 4.4, 4.2 fF | 5.2, 5.5 fF to the xl1d and xl2d stack nodes |
| p1 | 16.1 fF | 7.7 fF | 0.5 fF | 2.4 fF to the xp1 stack node |
| p2 | 16.4 fF | 8.8 fF | 0.5 fF | 2.0 fF to the xp2 stack node |
| s1 | 110.2 fF | 48.1 fF | 11.2 fF | 30.7 fF to s2 |
| s2 | 133.1 fF | 61.8 fF | 19.3 fF | 30.7 fF to s1 |

The tap2l and tap2ln loads differ by 8 fF, and plate1n and plate2n by 4 fF, because their tracks have different lengths. We have not simulated the effect of these loads on the dead time or on the overshoot rows.

## Ports and labels

Ports are labelled in the top cell with text and a pin shape.

| Port | Layer | Where |
| --- | --- | --- |
| VDD | met1 | n-tap ring of the switch block |
| VSS | met2 | VSS line under the decap and array |
| VRAIL | met3 | VRAIL riser left of the decap |
| VNEG | met2 | stub from the stage 3 p-tap ring |
| CLK | met2 | pad at the left end of the generator channel, x = -3.5 |
| RUN | met2 | pad at the left end of the generator channel, x = -3.5 |

The internal nets n1, n2, plate1, plate2, p1, p2, s1 and s2 carry their schematic names.

## Checks run

We ran the following on the drawing of this note, one thread at a time.

| Command | Result |
| --- | --- |
| `make layout` | the bounding box above, and the generator of 115.35 x 63.75 um from (-3.75, 262.40) with rows of 94.34 and 89.09 um and 17 channel tracks |
| `signoff run signoff/ragnegrail_core.toml --only drc,lvs -j 1` | drc passes, with no violation in the kit's KLayout deck (sky130A_mr.drc with its FEOL, BEOL and grid rules, one thread) and in Magic's drc(full) style. lvs passes, 264 devices and 6 ports match against the committed schematic |
| `signoff run signoff/ragnegrail_core.toml --only drc,lvs,pex -j 1` | the same, and pex passes with 1.13e+04 fF and no resistors of wiring |
| `signoff extract signoff/ragnegrail_core.toml` | match, and the extracted netlist carries the schematic's net names, such as xclk_tap2 for xclk/tap2 |
| `python3 -m pytest -q tests/test_wells.py` | 8 passed |
| `$PYTHON_EXE layout/ragnegrail_core_wells.py` | the well figures below, unchanged by the generator |
| `git apply --check tests/faults/missing_deep_nwell.patch` on a copy of the tree | applies |

We did not run the spec or faults groups, nor any transient simulation, on this drawing.

The pex run's extraction gives these loads on the pump nodes (extracted layout, Magic's default extraction style). They are the same as before the generator was drawn.

| Net | To VSS | To VDD | Other |
| --- | --- | --- | --- |
| n1 | 82.8 fF | 26.6 fF | 123.9 fF to n2 |
| n2 | 52.2 fF | 30.8 fF | 123.9 fF to n1 |
| plate1 | 687 fF | | 267 fF to plate2 |
| plate2 | 663 fF | | 267 fF to plate1 |

Each node carries about 3.07 pF to its own plate besides the units, mostly met4 over its own met3 strip, which adds to the pump capacitance. Note that the n1 to n2 coupling swings with both nodes in opposite directions, so its effect on the pump is larger than that of the same capacitance to ground. It has not been simulated.

## LVS

The core schematic now holds devices only, and the lvs check compares them with Magic's flat extraction of the whole core. It matches 264 devices and 6 ports, with sizes within 1 %.

Note that `signoff extract` compares the devices only. On the earlier schematic, which held the junctions and wire loads, it reported a match that the lvs check refused, so a clean `signoff extract` is no evidence of a clean LVS.

## Well junctions

The schematic used to model the p-well to deep n-well junctions (ragnegrail_pw2dn) and the deep n-well to substrate junction (ragnegrail_ps2dn) as diodes of our own. Magic extracts neither as a device. Its technology file gives instead a fixed 120 aF/um2 from the deep n-well to substrate and from an isolated p-well to the deep n-well, with no sidewall term. Before the generator was drawn, the extracted netlist had 280 fF from VDD to VSS, and 26.6, 30.8 and 26.8 fF from N1, N2 and VNEG to VDD. At 120 aF/um2 the drawn wells alone would give 258 fF and 22, 26 and 23 fF, so most of these loads are the wells.

Before the generator was drawn, we ran each form that the documentation of signoff offers on a copy of the schematic without the generator, with and without a netlist of our own named as the cell's `extracted`. That copy and its configuration were kept under build/ and not committed.

| Schematic | Simulated netlist | lvs | pex |
| --- | --- | --- | --- |
| our diodes | Magic's | fails, ideal elements xst1/xwell/djunction to xdnw/djunction | |
| no junctions | Magic's netlist with our diode subcircuits added | pass | fails, djunction is no kit device, resistor or capacitor |
| the kit's sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn | Magic's netlist with the same kit diodes | fails, 3 pw2dn and 1 ps2dn in the schematic and none in the layout | pass |
| our diodes, with their subcircuits given only in `spice.include` | | fails, no .subckt ragnegrail_pw2dn | fails, the same |
| no junctions | Magic's netlist with one capacitor from each p-well node to VDD | pass | pass, 10,522 fF |

No form keeps the junctions as diodes and an LVS match together. The lvs check compares Magic's devices with the schematic, a netlist named as `extracted` must match the schematic, and only kit devices, resistors and capacitors may be added to it. A junction diode would therefore have to be a kit device that Magic extracts, and Magic extracts no well junction.

Our decision is the following.

- The well junctions are parasitics of the drawing, as the wire loads are. They have left the device schematic of the core together with the estimated wire loads, so that lvs compares devices only.
- In the extracted core the p-well junctions are carried as capacitors in a netlist of our own named as `extracted`, which is Magic's netlist with one capacitor from each p-well node to VDD. The last row of the table shows that lvs and pex accept that form. It used 90, 104 and 92 fF, the zero-bias capacitance of the drawn p-wells with the kit's typical junction parameters, worked out by hand.
- Such a capacitor keeps the junction's load on N1, N2 and VNEG, but not its change with bias, corner and temperature, nor its leakage. Its value is therefore to be the largest that the junction reaches, at zero bias and the high-capacitance corner, less the 120 aF/um2 that Magic already puts there. The experiment above did not subtract it.
- The deep n-well to substrate junction stays as Magic extracts it, since it lies between the two supplies and only adds to their decoupling.

That netlist is a built file and goes stale with each change of the layout. It must be rebuilt from the same extraction before every run that reads it, a planted layout fault's own build included. Its generator is not written yet.

## Sign-off configuration

signoff/ragnegrail_core.toml lists ragnegrail_core with its GDS and the committed schematic, and runs the core bench for the pump_headroom row. `make drc`, `make lvs` and `make pex` build the layout and run the check of that name on this configuration, and `make pex` then runs the core bench at tt on the extracted core. We ran the checks through `signoff run` directly, as listed above, and not through these targets.

The pump_headroom row and the planted fault stand on the pending list from runs made before the generator was drawn. Neither has been run on this drawing.

## Planted fault

tests/faults/missing_deep_nwell.patch drops the deep n-well of the switch block from layout/ragnegrail_core.py. The stage p-wells are then part of the substrate, and their p-tap rings tie N1, N2 and VNEG to VSS. signoff/ragnegrail_core.toml lists it as a fault that must fail lvs:ragnegrail_core.

With the configuration of the drawn part, `--only lvs,faults` caught it ("the ports VSS and VNEG are shorted (that net is the substrate's)"). lvs now passes on the clean core, so signoff/ragnegrail_core.toml can judge the fault, but the faults group has not been run on this drawing and the fault stays on the pending list until a run shows it caught. The patch still applies to the script.

## Not done yet

- No metal fill or density check has been done.
- The generator's wiring loads have not been simulated.
