# Pump core layout

The pump core is drawn by layout/ragnegrail_core.py with klayout.db shapes on the sky130 layers, and `make layout` writes build/layout/ragnegrail_core.gds. The picture doc/ragnegrail_core_layout.png is generated from that GDS by layout/ragnegrail_core_png.py (`make layout-picture`).

## Floorplan

The core is placed left to right in the order of the charge flow. Coordinates are those of the top cell, in um.

| Part | Place | Size |
| --- | --- | --- |
| rail decap, 18 units on VRAIL to VSS | x 0.75 to 96.75, y 1 to 197 | 3 x 6 units |
| plate drivers 2 and 1 | origin (60, 215) and (60, 245) | 16.4 x 15.1 each |
| plate collectors (met3) | x 115 to 118 (plate2), 122 to 125 (plate1) | full array height |
| C1 and C2 array with dummy ring | x 127.75 to 457.25, y -2 to 365 | 10 x 11 units |
| switch block (deep n-well) | x 480 to 517.8, y 90 to 146.8 | 37.8 x 56.8 |
| clock generator row, reserved | x 130 to 460, y 368 to 370.72 | one sky130_fd_sc_hd row |

The bounding box of the top cell is 531.33 x 372.70 um, or 198,027 um2, as printed by the script.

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
- S reaches the CB bottom plate from below through met2, and S1 and S2 leave on met4 trunks at the right edge, up to the clock generator row.
- hvi covers the whole deep n-well and each stage, so every device and tap inside the guard ring is thick oxide.

| Stage | MT | p-well |
| --- | --- | --- |
| 1 | 40/0.5, 4 fingers of 10 um | 11.29 x 16.2 um |
| 2 | 20/0.5, 2 fingers of 10 um | 13.29 x 16.2 um |
| 3 | 16/0.5, 2 fingers of 8 um | 13.29 x 14.2 um |

Magic derives device types cell by cell, so the stages are drawn as cells and then flattened into the block. Otherwise it reads MP without the hvi and n-well of the parent cell.

The drawn wells are much smaller than the junction parameters of the schematic. `$PYTHON_EXE layout/ragnegrail_core_wells.py` measures them on build/layout/ragnegrail_core.gds, taking each p-well as a hole of the n-well inside the deep n-well, and gives the drawn figures below.

| Well | Node | Drawn area | Drawn perimeter | Schematic area | Schematic perimeter |
| --- | --- | --- | --- | --- | --- |
| stage 1 p-well | N1 | 182.9 um2 | 54.98 um | 900 um2 | 136 um |
| stage 2 p-well | N2 | 215.3 um2 | 58.98 um | 600 um2 | 112 um |
| stage 3 p-well | VNEG | 188.7 um2 | 54.98 um | 540 um2 | 108 um |
| deep n-well | VDD | 2148.7 um2 | 189.26 um | 6600 um2 | 340 um |

The deep n-well figures are those of the deep n-well layer alone. The n-well over it reaches 0.4 um further on every side. The schematic has not been corrected to these figures yet.

## Drivers

Each driver has four inverters in one row on VRAIL, with NMOS below and PMOS above a p-tap rail on VSS and an n-tap rail on VRAIL at the top. The last stage has an NMOS of 14/0.15 in 4 fingers and a PMOS of 34/0.15 in 8 fingers. The inverters are joined by met2 along the VSS rail, and each output runs on met2 to its collector. VSS and VRAIL are fed from risers on the left of the decap.

## Ports and labels

Ports are labelled in the top cell with text and a pin shape.

| Port | Layer | Where |
| --- | --- | --- |
| VDD | met1 | n-tap ring of the switch block |
| VSS | met2 | VSS line under the decap and array |
| VRAIL | met3 | VRAIL riser left of the decap |
| VNEG | met2 | stub from the stage 3 p-tap ring |
| CLK | met2 | pad at the start of the clock generator row, not yet connected |
| RUN | met2 | pad at the start of the clock generator row, not yet connected |

The internal nets n1, n2, plate1, plate2, p1, p2, s1 and s2 carry their schematic names.

## Checks run

We ran the following on build/layout/ragnegrail_core.gds as now drawn.

| Check | Result |
| --- | --- |
| kit KLayout deck (sky130A.lydrc) with its own rule switches, BEOL and grid rules, one thread | 0 errors |
| kit KLayout deck with its FEOL rules switched on, one thread | 0 errors |
| Magic `drc check`, style drc(full), kit magicrc | 0 errors |

A flat Magic extraction of the whole core gives 36 cap_mim_m3_1 units from n1 to plate1, 36 from n2 to plate2, 18 from VRAIL to VSS, 38 shorted dummies, two CBs, 16 thick-oxide MOS of the three stages and 40 thin-oxide MOS of the two drivers. The section LVS of the drawn part below compares them with the schematic. The same extraction, with capacitance kept, gives these wiring loads (extracted layout, Magic's default extraction style):

| Net | To VSS | To VDD | Other |
| --- | --- | --- | --- |
| n1 | 82.8 fF | 26.6 fF | 123.9 fF to n2 |
| n2 | 52.2 fF | 30.8 fF | 123.9 fF to n1 |
| plate1 | 687 fF | | 267 fF to plate2 |
| plate2 | 663 fF | | 267 fF to plate1 |

Each node carries about 3.07 pF to its own plate besides the units, mostly met4 over its own met3 strip, which adds to the pump capacitance. Note that the n1 to n2 coupling swings with both nodes in opposite directions, so its effect on the pump is larger than that of the same capacitance to ground. It has not been simulated.

A driver cell written on its own with IN, OUT, VRAIL and VSS labels was run through `signoff extract` against its schematic, and netgen reported that the circuits match uniquely.

## LVS of the drawn part

The clock generator is not drawn, so the committed schematic cannot match the layout yet. For the check we wrote a copy of the schematic under build/, in which ragnegrail_core has no clock generator and takes s1, s2, p1 and p2 as extra ports, and a configuration under build/ that names it with build/layout/ragnegrail_core.gds. Neither is committed.

`signoff run CONFIG --only lvs` refuses every schematic that holds the estimated wire loads or the well junctions, since to signoff both are ideal elements. With the copy stripped of the clock generator, the wire loads and the junctions, the drawn part matches.

| Run on that copy | Result |
| --- | --- |
| `--only lvs` | pass, 119 devices and 10 ports match, sizes within 1 % |
| netgen, as called by that check | Circuits match uniquely, 42 devices and 25 nets on each side (32 devices after parallel units are merged, and one for each port) |
| `--only drawn -j 1` | drc, lvs and pex pass, lef is not applicable |
| pex figure | 10,237 fF of wiring, no resistors |

Note that `signoff extract` on the copy that still holds the junctions and wire loads wrote build/extracted/ragnegrail_core.spice and reported a match, because it compares the devices only. The lvs check refuses that same schematic, so a clean `signoff extract` is no evidence of a clean LVS.

## Well junctions

The schematic models the p-well to deep n-well junctions (ragnegrail_pw2dn) and the deep n-well to substrate junction (ragnegrail_ps2dn) as diodes of our own. Magic extracts neither as a device. Its technology file gives instead a fixed 120 aF/um2 from the deep n-well to substrate and from an isolated p-well to the deep n-well, with no sidewall term. The extracted netlist has 280 fF from VDD to VSS, and 26.6, 30.8 and 26.8 fF from N1, N2 and VNEG to VDD. At 120 aF/um2 the drawn wells alone would give 258 fF and 22, 26 and 23 fF, so most of these loads are the wells.

We ran each form that the documentation of signoff offers, on the copy of the schematic above, with and without a netlist of our own named as the cell's `extracted`.

| Schematic | Simulated netlist | lvs | pex |
| --- | --- | --- | --- |
| our diodes | Magic's | fails, ideal elements xst1/xwell/djunction to xdnw/djunction | |
| no junctions | Magic's netlist with our diode subcircuits added | pass | fails, djunction is no kit device, resistor or capacitor |
| the kit's sky130_fd_pr__model__parasitic__diode_pw2dn and _ps2dn | Magic's netlist with the same kit diodes | fails, 3 pw2dn and 1 ps2dn in the schematic and none in the layout | pass |
| our diodes, with their subcircuits given only in `spice.include` | | fails, no .subckt ragnegrail_pw2dn | fails, the same |
| no junctions | Magic's netlist with one capacitor from each p-well node to VDD | pass | pass, 10,522 fF |

No form keeps the junctions as diodes and an LVS match together. The lvs check compares Magic's devices with the schematic, a netlist named as `extracted` must match the schematic, and only kit devices, resistors and capacitors may be added to it. A junction diode would therefore have to be a kit device that Magic extracts, and Magic extracts no well junction.

Our decision is the following.

- The well junctions are parasitics of the drawing, as the wire loads are. They leave the device schematic of the core together with the estimated wire loads once the clock generator is drawn, so that lvs compares devices only.
- In the extracted core the p-well junctions are carried as capacitors in a netlist of our own named as `extracted`, which is Magic's netlist with one capacitor from each p-well node to VDD. The last row of the table shows that lvs and pex accept that form. It used 90, 104 and 92 fF, the zero-bias capacitance of the drawn p-wells with the kit's typical junction parameters, worked out by hand.
- Such a capacitor keeps the junction's load on N1, N2 and VNEG, but not its change with bias, corner and temperature, nor its leakage. Its value is therefore to be the largest that the junction reaches, at zero bias and the high-capacitance corner, less the 120 aF/um2 that Magic already puts there. The experiment above did not subtract it.
- The deep n-well to substrate junction stays as Magic extracts it, since it lies between the two supplies and only adds to their decoupling.

That netlist is a built file and goes stale with each change of the layout. It must be rebuilt from the same extraction before every run that reads it, a planted layout fault's own build included. Its generator is not written yet.

## Sign-off configuration

signoff/ragnegrail_core.toml lists ragnegrail_core with its GDS and the committed schematic, and runs the core bench for the pump_headroom row. `signoff validate` accepts it. A whole `signoff run signoff/ragnegrail_core.toml -j 1` gives the following, and ends SIGNOFF OPEN with the three failures on the pending list.

| Check | Result |
| --- | --- |
| drc | pass |
| lvs | fails, the schematic holds the wire loads and the well junctions, and the clock generator is not drawn |
| pex | pass, Magic's netlist is written even though lvs fails |
| spec | pump_headroom fails, 0.09 to 1.06 uV over the three corners, since the extracted core has no clock generator |
| faults | fails, lvs fails on the clean core too |
| lock, lef, rebuilt, goals | not applicable |

`make drc`, `make lvs` and `make pex` build the layout and run the check of that name on this configuration, and `make pex` then runs the core bench at tt on the extracted core. As now drawn, they give the following.

| Target | Result | Exit |
| --- | --- | --- |
| `make drc` | drc passes, SIGNOFF PARTIAL | 0 |
| `make lvs` | lvs open on the pending list, SIGNOFF PARTIAL | 0 |
| `make pex` | pex passes, then the core bench at tt misses pump_headroom with vout_full_v = 8.8e-8 V | 2 |

`make signoff` now builds the layout first, since it runs this configuration as well.

## Planted fault

tests/faults/missing_deep_nwell.patch drops the deep n-well of the switch block from layout/ragnegrail_core.py. The stage p-wells are then part of the substrate, and their p-tap rings tie N1, N2 and VNEG to VSS. signoff/ragnegrail_core.toml lists it as a fault that must fail lvs:ragnegrail_core.

With the configuration of the drawn part, `--only lvs,faults` caught it ("the ports VSS and VNEG are shorted (that net is the substrate's)"). Under signoff/ragnegrail_core.toml it cannot be caught until lvs passes on the clean core, and it stands on the pending list.

## Not drawn yet

- The clock generator. Its row is left empty, and CLK, RUN, p1, p2, s1 and s2 end at labelled stubs and pads that do not reach it.
- No metal fill or density check has been done.
