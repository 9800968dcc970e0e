# Pump core layout

The pump core is drawn by layout/ragnegrail_core.py with klayout.db shapes on the sky130 layers, and `make layout` writes build/layout/ragnegrail_core.gds. Every part of the core schematic is drawn, the clock generator included. The picture doc/ragnegrail_core_layout.png is generated from that GDS by layout/ragnegrail_core_png.py (`make layout-picture`).

## Floorplan

The core is placed left to right in the order of the charge flow. Coordinates are those of the top cell, in um.

| Part | Place | Size |
| --- | --- | --- |
| rail decap, 18 units on VRAIL to VSS | x 0.75 to 96.75, y 1 to 197 | 3 x 6 units |
| plate drivers 2 and 1 | origin (60, 215) and (60, 245) | 18.2 x 15.1 each |
| plate collectors (met3) | x 115 to 118 (plate2), 122 to 125 (plate1) | full array height |
| C1 and C2 array with dummy ring | x 127.75 to 457.25, y -2 to 365 | 10 x 11 units |
| switch block (deep n-well) | x 480 to 517.8, y 90 to 146.8 | 37.8 x 56.8 |
| clock generator, over the drivers | x -3.75 to 111.6, y 262.4 to 315.12 | 115.35 x 52.72 |
| VDD line (met5) and S lines (met4) | along the top edge of the array, y 360.8 to 371.25 | |

`make layout` on this drawing prints a bounding box of 531.33 x 373.50 um, or 198,452 um2, for the top cell. The generator sits in the corner that the decap and the drivers left free, and the top edge is set by the S1 line.

## Capacitor arrays

Every unit is a 30 x 30 um cap_mim_m3_1 with its capm on a met3 pad and a 20 x 20 um via3 field to met4. The pitch is 32.5 um across and 33 um up, which leaves 2 um from a capm edge to any met3 of another net, above the 1.34 um that Magic asks for (capm.11).

- C1 and C2 have 36 units each, in eight columns of nine. C1 takes the four left columns and C2 the four right ones, so their plates, which swing in opposite directions, meet along one boundary only. The pump needs no matching between the two.
- Each column is one met3 strip (the bottom plate) and one met4 strip (the top plate).
- The bottom plates are joined by met2 buses in the row gaps, four for plate1 and four for plate2, and these meet the two met3 collectors on the driver side. A bus is 1.4 um wide over its own columns and up to the collectors, 0.5 um wide under the other capacitor's columns, and ends at its last own column.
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

Each driver has four inverters in one row on VRAIL, with NMOS below and PMOS above a p-tap rail on VSS and an n-tap rail on VRAIL at the top. The last stage has an NMOS of 14/0.15 in 4 fingers and a PMOS of 48/0.15 in 12 fingers. The inverters are joined by met2 along the VSS rail, and each output runs on met2 to its collector. VSS and VRAIL are fed from risers on the left of the decap.

## Clock generator

The generator is ragnegrail_clkgen of the schematic, drawn from thin-oxide nfet_01v8 and pfet_01v8 at l = 0.15 um with the schematic's widths, five res_high_po_0p35 resistors and one cap_mim_m3_1 load on RUN. It runs on VDD and VSS. Its timing on the extracted core is the subject of the note on the clock generator timing on the extracted core.

### Placement

The generator sits over the plate drivers, left of the plate collectors. P1 and P2 come from NOR gates, so we keep them short and drop them straight down the left of the drivers. S1 and S2 come from the 4/10 inverters, which can drive the long met4 lines across the top of the array to the switch block.

From the bottom up the generator has four bands.

| Band | Contents |
| --- | --- |
| band R | the resistors and the RUN load |
| row A | every gate with a resistor at its input, and some of the latch, window and switch gates |
| channel | 12 met3 tracks at 0.8 um pitch |
| row B, mirrored | the other gates, with the six switch buffers at its right end |

The gate order of both rows was chosen by a search over orders that shortens the channel tracks of the nets that switch every cycle, with the nets that hold still while the pump runs weighted less. Row A is 81.02 um long and row B 87.05 um, and the generator measures 115.35 x 52.72 um, as printed by the script.

### Rows

Each gate is drawn device by device in columns. A column holds the NMOS and the PMOS that share a gate net, or one of them, with a met2 link for the gate on its left and one met2 link for each other terminal on its right. A shared drain link comes first, then the PMOS links and then the NMOS links, so that no drain or source bus crosses a link of another net. The NMOS sit below a p-tap rail on VSS and the PMOS above it, under an n-well with an n-tap rail on VDD, as in the drivers.

- An inverter is one column. The S inverters have NMOS of 2 fingers of 2 um and PMOS of 4 fingers of 2.5 um, and the middle buffers PMOS of 2 fingers of 3 um.
- A nand2 or nor2 is three columns, the third holding the device that ties the stack node to the opposite rail. A NOR top device wider than 2 um is drawn in 2 fingers.

The stack nodes and the outputs are joined in the channel like every other net, which costs some wiring but keeps each column the same.

### Resistors

Each resistor is folded into vertical legs of at most 14.7 um at 0.75 um pitch, with an even number of legs so that both heads are at the top. The heads follow the kit's drawing, with 2.08 um of poly past the body and a 0.19 x 2.0 um licon. One rpm, psdm and npc rectangle covers the whole band.

Magic counts each bend as 0.75 um of body, so the legs carry l less 0.75 um for each bend. `signoff extract` then gives the lengths below, with the schematic's l beside them.

| Resistor | l in the schematic | Legs | Extracted l |
| --- | --- | --- | --- |
| xd3, xd4 | 168 | 12 | 167.97 |
| xrp1 | 200 | 14 | 200.01 |
| xrp2 | 220 | 16 | 219.97 |
| xr0 | 20 | 2 | 20 |

A slow node must feed its inverter only and stay small. Each resistor therefore sits under its inverter, or under the plate gate input that it feeds, with its output head on the gate link. The input head reaches the channel on a met2 link beside it.

### RUN load

The RUN load is a 10 x 10 um capm on a met3 VSS plate in band R. Its top plate is a met4 strip over one column of via3, narrower than 3 um, so that a narrow met4 link may join it without the wide-metal spacing rule of the plate trap above. A bare met2 link through row A reaches it, landing 1.2 um or more from the plate (capm.2b_a) and 1.34 um or more from the capm (capm.11). A met3 spine joins its plate to the VSS riser.

### Wiring

The channel holds one met3 track for each net, packed left to right so that nets that do not overlap share a track. Row A links reach their track on met2 and via2, while row B links reach it on met4 and via3, so links from the two sides never meet.

- CLK and RUN are met2 pads at the left end of the channel.
- P1 and P2 leave row A downwards from the plate gates on met2. p2 turns in at the top of its driver's input, and p1 runs down past its driver and up into the bottom of its input.
- S1 and S2 rise on met4 at the right end of the channel to y = 371.0 and 368.0 um and run 0.5 um wide and 3 um apart along the top edge of the array to the trunks of the switch block.
- VDD comes from the n-tap ring of the switch block through a via stack at x = 488 um, up on met4 to a met5 line 3.4 um wide along the top of the array, and down on met4 to the VDD rails of both rows at the generator's right end.
- The VSS riser left of the decap runs up past row B, and the VSS rails of both rows and the band R spine join it.

### Wiring loads

The schematic has no wire loads, so all of the following add to the generator's nodes. They come from `make extracted` on this drawing (extracted layout, Magic's default extraction style, capacitance only). The generator's nets carry 659 fF in all.

| Net | Total | To VSS | To VDD | Largest coupling |
| --- | --- | --- | --- | --- |
| each of the three slow nodes | 2.8 fF | | | |
| ck | 23.6 fF | 6.1 fF | 2.7 fF | 2.3 fF to window1 |
| ckn | 22.0 fF | 3.5 fF | 2.7 fF | 2.8 fF to window2 |
| tap2 | 32.3 fF | 6.1 fF | 3.1 fF | 3.7 fF to the xw1 stack node |
| window1, window2 | 22.9, 15.4 fF | 3.0, 2.6 fF | 2.0, 1.9 fF | 2.9 fF to the xw1 stack node, 2.8 fF to ckn |
| go1, go2 | 26.0, 34.2 fF | 3.0, 4.1 fF | 3.7, 3.8 fF | 3.5, 4.0 fF to the xl1d and xl2d stack nodes |
| p1 | 14.0 fF | 7.2 fF | 0.6 fF | 1.7 fF to the xp1 stack node |
| p2 | 17.1 fF | 10.2 fF | 0.5 fF | 1.8 fF to ck |
| s1 | 106.9 fF | 47.1 fF | 10.8 fF | 29.9 fF to s2 |
| s2 | 104.8 fF | 40.3 fF | 15.2 fF | 29.9 fF to s1 |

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
| `make layout` | the bounding box above, and the generator of 115.35 x 52.72 um from (-3.75, 262.40) with rows of 81.02 and 87.05 um and 12 channel tracks |
| `signoff run signoff/ragnegrail_core.toml --only drc,lvs,pex -j 1` | drc passes, with no violation in the kit's KLayout deck (sky130A_mr.drc with its FEOL, BEOL and grid rules, one thread) and in Magic's drc(full) style. lvs passes, 239 devices and 6 ports match against the committed schematic, and pex passes with 1.108e+04 fF and no resistors of wiring |
| `signoff extract signoff/ragnegrail_core.toml` | match, and the extracted netlist carries the schematic's net names, such as xclk_tap2 for xclk/tap2 |
| `python3 -m pytest -q tests/test_wells.py` | 8 passed |
| `$PYTHON_EXE layout/ragnegrail_core_wells.py` | the well figures below, unchanged by the generator |
| `git apply --check` of both patches in tests/faults | both apply |

The transient runs on this drawing are listed in the notes on the clock generator timing and on the efficiency on the extracted core. We did not run the spec or faults groups of the core's configuration on it.

`make extracted` on this drawing gives these loads on the pump nodes (extracted layout, Magic's default extraction style).

| Net | To VSS | To VDD | Other |
| --- | --- | --- | --- |
| n1 | 69.2 fF | 26.6 fF | 83.1 fF to n2 |
| n2 | 65.9 fF | 30.8 fF | 83.1 fF to n1 |
| plate1 | 630 fF | | 89.3 fF to plate2 |
| plate2 | 676 fF | | 89.3 fF to plate1 |

Each node carries about 3.07 pF to its own plate besides the units, mostly met4 over its own met3 strip, which adds to the pump capacitance. The n1 to n2 and plate1 to plate2 couplings swing with both nodes in opposite directions, so each costs more supply current than the same capacitance to ground. With interleaved columns they were 124 and 267 fF, and grouping the columns cut them to the figures above (note on the efficiency on the extracted core).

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

That netlist is a built file and goes stale with each change of the layout. `make extracted` rebuilds it from the same extraction before every run that reads it, a planted layout fault's own build included. The note on the extracted pump core in the regulator describes the generator and the capacitor values it uses.

## Sign-off configuration

signoff/ragnegrail_core.toml lists ragnegrail_core with its GDS and the committed schematic, and runs the core bench for the pump_headroom row. `make drc`, `make lvs` and `make pex` build the layout and run the check of that name on this configuration, and `make pex` then runs the core bench at tt on the extracted core. We ran the checks through `signoff run` directly, as listed above, and not through these targets.

The pump_headroom row and both planted faults run in CI's full run of this configuration and of signoff/ragnegrail.toml.

## Planted fault

tests/faults/missing_deep_nwell.patch drops the deep n-well of the switch block from layout/ragnegrail_core.py. The stage p-wells are then part of the substrate, and their p-tap rings tie N1, N2 and VNEG to VSS. signoff/ragnegrail_core.toml lists it as a fault that must fail lvs:ragnegrail_core.

With the configuration of the drawn part, `--only lvs,faults` caught it ("the ports VSS and VNEG are shorted (that net is the substrate's)"). lvs now passes on the clean core, and the faults group of the full run judges the fault. The patch still applies to the script.

## Not done yet

- No metal fill or density check has been done.
