# Single device

## The device

`crispcells::mos` draws one nfet_01v8 or pfet_01v8 transistor of several fingers into the cell you are editing, centred on the origin. The lvt variants are accepted too. Every finger is one device from Magic's sky130 generator, with a gate contact at both ends, and neighbouring fingers share their diffusion. The procedure adds dummy fingers at both ends of the row, the routing and a guard ring, and draws them with the same rows as the pair (see [pair.md](pair.md)).

The fingers form one island between the end dummies, and their count is even. The island then begins and ends on a source, so every dummy touches S, and each drain strip is shared by two fingers. For four fingers and one dummy at each end the row reads d MMMM d, where M is a finger and d a dummy, and its diffusion strips are S S D S D S S from the left. Each run of dummies has its gates and its diffusion tied to S. An odd count would leave a drain beside one end dummy and a source beside the other, so it is refused.

Two metal 2 strips run over the row, D in the lower half and S in the upper half. Each is at most 3 um tall, so that it keeps the narrow-metal spacing, and in a wider finger the strips sit in the middle of the row. The gates are joined by a metal 1 strip below the row and by one above it. Metal 1 trunks on both sides carry G next to the row, then D, then S, so the device looks the same from the left and from the right, and every strip runs from one side to the other.

## Options

| option | allowed values | default |
|---|---|---|
| `-device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | required |
| `-w` | width of one finger, 1.2 to 20 um on a 0.01 um grid | required |
| `-l` | gate length, 0.25 to 20 um on a 0.01 um grid, and at least the kit's minimum for the device (0.35 um for pfet_01v8_lvt) | required |
| `-fingers` | an even number from 2 to 32 | required |
| `-dummies` | dummy fingers at each row end, 1 to 4 | 1 |
| `-ring` | 1 draws the guard ring, 0 draws a band of tap above and one below the row in its place and leaves the guard ring to the block around it | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The floors are the pair's: the width leaves room for the metal 2 strips over the row, and the length keeps the gate contacts of neighbouring fingers apart. A value outside these ranges stops the call with an error that names the option and its range. The check comes before any drawing, so the cell is left as it was.

## What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing.
- Magic's units, snap and box are left as you set them, also when the call fails.
- The body always has a port B on metal 1, on the ring or on the two tap bands that `-ring 0` draws.

## Ports

| port | net | label |
|---|---|---|
| D | drain | on the D trunks, on both sides |
| G | gate | on the G trunks, on both sides |
| S | source, also tied to the dummies | on the S trunks, on both sides |
| B | body | on the bottom side of the ring, or on both tap bands with `-ring 0` |

The schematic's subcircuit lists the ports in the order D G S B. An nfet sits in a p-tap ring on the substrate, a pfet in one n-well that also holds its n-tap ring.

## Library cells

The sizes follow the pair's. The areas are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | options | area (um2) |
|---|---|---|
| mos_nfet_small | `-device nfet_01v8 -w 1.2 -l 0.5 -fingers 2` | 44.6 |
| mos_nfet_medium | `-device nfet_01v8 -w 2 -l 1 -fingers 4` | 77.4 |
| mos_nfet_large | `-device nfet_01v8 -w 4 -l 2 -fingers 8` | 219.4 |
| mos_pfet_small | `-device pfet_01v8 -w 1.2 -l 0.5 -fingers 2` | 47.0 |
| mos_pfet_medium | `-device pfet_01v8 -w 2 -l 1 -fingers 4` | 80.9 |
| mos_pfet_large | `-device pfet_01v8 -w 4 -l 2 -fingers 8` | 226.1 |
| mos_corner_least | `-device nfet_01v8_lvt -w 1.2 -l 0.25 -fingers 2 -ring 0` | 35.2 |
| mos_corner_long | `-device pfet_01v8_lvt -w 20 -l 20 -fingers 2 -dummies 4` | 4963 |
| mos_corner_many | `-device pfet_01v8 -w 1.2 -l 0.25 -fingers 32 -ring 0` | 116.8 |
| mos_corner_wide | `-device nfet_01v8 -w 20 -l 0.25 -fingers 32 -dummies 4` | 656.2 |

The four corner cells hold the ends of the option ranges, so that `signoff` runs DRC, LVS and extraction on them as well as on the three sizes. The DRC sweep in the tests draws many more values across each range.

## Building and checking

`make layouts` draws each cell from `cells/table.tsv` and `make schematics` writes its netlist with `cells/schematic.py`, one device a finger and a dummy. The row comes from `crispcells::mos_row` in the layout and from `mos_row` in `cells/pattern.py` for the schematic and the geometry check, and the strips' nets from `island_strips`, which also exists twice.

`checks/geometry.py` reads each cell's extraction records and GDS. It tells fingers from dummies by their nets, a finger having its gate on G and its channel on D and S, a dummy its gate and one side on S. It confirms the following.

- The device has as many fingers as the table gives.
- Every finger and dummy has the table's w and l, to half a step of the extraction grid.
- The row, read left to right, is the row that `mos_row` gives, and it ends in a dummy at both ends.
- A closed tap ring of the right kind surrounds the fingers, or with `-ring 0` a band of body tap lies above the fingers and one below them, each as wide as the row.

A missing or unreadable file, an empty device list or table options that can't be read fail, and the message names the cell.
