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

The p-wells (183 to 215 um2) and the deep n-well (37.8 x 56.8 um) are smaller than the areas that the schematic's junction models assume (540 to 900 um2 and 60 x 110 um). Magic derives device types cell by cell, so the stages are drawn as cells and then flattened into the block. Otherwise it reads MP without the hvi and n-well of the parent cell.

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

A flat Magic extraction of the whole core gives 36 cap_mim_m3_1 units from n1 to plate1, 36 from n2 to plate2, 18 from VRAIL to VSS, 38 shorted dummies, two CBs, 16 thick-oxide MOS of the three stages and 40 thin-oxide MOS of the two drivers. Read from that netlist, their terminals follow the schematic's connections, but no LVS has compared them. The same extraction, with capacitance kept, gives these wiring loads (extracted layout, Magic's default extraction style):

| Net | To VSS | To VDD | Other |
| --- | --- | --- | --- |
| n1 | 82.8 fF | 26.6 fF | 123.9 fF to n2 |
| n2 | 52.2 fF | 30.8 fF | 123.9 fF to n1 |
| plate1 | 687 fF | | 267 fF to plate2 |
| plate2 | 663 fF | | 267 fF to plate1 |

Each node carries about 3.07 pF to its own plate besides the units, mostly met4 over its own met3 strip, which adds to the pump capacitance. Note that the n1 to n2 coupling swings with both nodes in opposite directions, so its effect on the pump is larger than that of the same capacitance to ground. It has not been simulated.

A driver cell written on its own with IN, OUT, VRAIL and VSS labels was run through `signoff extract` against its schematic, and netgen reported that the circuits match uniquely. The whole core has no signoff configuration yet, and no LVS, extracted simulation or pump_headroom row has been run on it.

## Not drawn yet

- The clock generator. Its row is left empty, and CLK, RUN, p1, p2, s1 and s2 end at labelled stubs and pads that do not reach it.
- The well junctions in the schematic (ragnegrail_pw2dn and ragnegrail_ps2dn) have no extracted counterpart, since Magic does not extract them as devices. LVS of the core will need a decision on them.
- No metal fill or density check has been done.
