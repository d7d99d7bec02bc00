# Array layout

`scitrim_array` is drawn by `layout/scitrim_array.tcl`, a Magic script that places the kit's devices from Magic's sky130 generators and wires them with painted rectangles. `make layout` writes `build/layout/scitrim_array.mag` (with one cell per device size) and `scitrim_array.gds`, and `make picture` redraws `doc/layout.png` from the GDS.

![scitrim_array](layout.png)

## Source array

Every current source is the unit device, an nfet_01v8 of W=2 L=12 drawn with its channel length along x. A unit tile is 13.0 um by 4.8 um and holds the device, a substrate tap under a metal1 vss rail below it, and two metal2 gate lines (vbn and vbq) above it. We draw 20 columns by 64 rows of tiles and a ring of dummy tiles around them, 22 by 66 tiles in all. A dummy has its gate, source and drain on the vss rail, so LVS drops it.

| Region | Tiles | Contents |
|---|---|---|
| columns 0-7 and 12-19 | 1024 | unary cells 1 to 16, 64 units each, one column a cell: u1 to u8 from the left, u9 to u16 in columns 12-19 |
| columns 8-11, rows 8-55 | 192 | L bits 0-5, the dummy and C-DAC bits 0-6, 191 units and one dummy |
| columns 8-11, rows 0-7 and 56-63 | 64 | dummies |
| ring | 172 | dummies |

The binary units sit in pairs that are point-symmetric about the array centre, so every L bit and C-DAC bit of two or more units has its centroid exactly at the centre. The pairs are spread over the distance from the centre, so each bit also samples the middle and the edge of its region. The three single units (L bit 0, the dummy and C-DAC bit 0) and one dummy take the four tiles next to the centre, with L bit 0 and the dummy on opposite corners. The unary cells are not common-centroid, because calibration takes out their errors, gradients included.

Each cell's unit drains (node x) join on a metal3 track of their own in every column that holds the cell. The tracks leave the array downward for unary cells and upward for binary cells, and meet on one metal4 line per cell in the channel between the array and the periphery. The gate lines run along every row beside the vss rail and are joined by metal3 spines, vbn on the left ring and vbq in column 9.

## The spare cell

The spare unary cell u16 is drawn like u1 to u15. We made the source array 64 rows tall instead of 60, so the 16 unary columns hold 1,024 units and each column is exactly one cell, u16 in column 19 beside the right ring as u1 is beside the left one. The binary region keeps its 48 rows and its arrangement and moves up by two rows, to rows 8 to 55, with 8 rows of dummies above and below it, so it is again centred and every L bit and C-DAC bit of two or more units has its centroid exactly at the array centre. The cascodes, switches and drivers of u16 take the slot that was free in the fourth unary row of the periphery, and its drain line is a 16th line in the channel below the array. The array grows by 20 um in height, four tile rows and one channel line.

## Periphery

The periphery rows hold each cell's cascodes, switches and local drivers. Unary cells are in four rows below the array, four cells to a row. Above the array, four rows hold the 191 binary cascode units, in the order of the cells, and three rows hold the binary switches and drivers. In a row, every device has its gate contact above it and its source and drain below it. Each net gets a metal2 track in the gate channel above the row or the source and drain channel below it, and tracks of nets that do not overlap share a line. A net that lives in more than one row or channel gets a metal3 vertical. The cascode drains of a cell meet on their own track (node d) before the switches. A tap sits within 12 um of every diffusion.

The supplies and the shared lines (vss, vdd, vcn, out, busa, busb) run as metal3 spines on the left ring column, from the bottom periphery to the top one. The row rails also meet a second vss spine on the right ring column, which is tied to the left one by metal4 straps over the top and bottom ring rows. Every port of the subcircuit is labelled on metal in the top cell. The select lines are labelled on their gate tracks.

## Results

From `make extracted` and `signoff run signoff/scitrim_array.toml`, which ended with SIGNOFF PASS and caught the planted layout fault in LVS:

| Figure | Value |
|---|---|
| bounding box | 310 x 533 um |
| area | 1.650e5 um2 |
| DRC, KLayout deck and Magic full rules | no violation |
| LVS | 707 merged devices and 78 ports match |
| wiring capacitance (pex, capacitance only) | 1.436e4 fF |
| compliance, extracted array, ss_cold | 0.069 LSB |

Extracted wiring capacitance of the lines that the schematic used to estimate, each net's total to all other nets:

| Net | Total (fF) | To vss (fF) |
|---|---|---|
| out | 474 | 67 |
| busa | 454 | 66 |
| busb | 222 | 60 |
| vbn | 6255 | 5058 |
| vbq | 1207 | 670 |
| vcn | 873 | 515 |

The wiring of vbn is its 64 per-row metal2 lines and the gate contact of every unit on it. Its 6 pF is small beside the gate capacitance of those units, of the order of 100 pF.

## Start-up and supply with the spare cell

u16 adds 64 units to the gate load of `vbn`, and 2.56 uA to the dump at every code, because one unary cell, u16 or the one it replaces, always sits on the dump. We checked both on the extracted array. The startup bench (`signoff sim signoff/scitrim.toml startup --corner tt`, then `--corner ss_cold`) gave 22.20 us at tt and 23.60 us at ss_cold against 22.15 and 23.48 us in the last CI run without u16, and against the row's 32 us. The plan had expected about 24.7 us at ss_cold. An operating point of the analog top at full scale at tt, with the LED stand-in on `out` and the C-DAC at mid-code, drew 56.71 uA from `vdd` with u16 and 54.18 uA with the extracted array before u16, 2.53 uA more, with the same 41.13 uA into `out`. That deck is not a bench; the supply row stays with the convert bench.
