# Cascoded current mirror

## The circuit

`crispcells::mirror` draws a cascoded current mirror of ratio 1:N into the cell you are editing, centred on the origin, in nfet_01v8, pfet_01v8 or their lvt variants. One unit is a mirror device and a cascode device of `-fingers` fingers each, the cascode above the mirror device. The input branch is one unit and the output branch N units in parallel.

| branch | cascode device | node between | mirror device |
|---|---|---|---|
| input, one unit | drain IN, gate VC, source X | X | drain X, gate IN, source S |
| output unit k, for k from 1 to N | drain OUT, gate VC, source Yk | Yk | drain Yk, gate IN, source S |

The mirror gates hang on IN, the input cascode's drain, and the cascode gates on their own bias VC. This is the wide-swing form: with VC set one overdrive above the mirror's gate voltage, every unit's node sits near one overdrive above S, and the output stays in saturation down to about two overdrives from S. The two rows take the same w, and the cascode devices take their own length `-cascode_l`.

Every output unit has a node of its own between its cascode and its mirror device, Y1 to YN, joined to no other unit. The output units are joined only at OUT, IN and S. So the input unit's node X and each output unit's node carry one unit's devices and one unit's wiring, and you can compare them one to one.

X and Y1 to YN are labelled nets inside the cell, not ports. `signoff extract signoff/crispcells.toml mirror_nfet_small` writes them as `x` and `y1` to `y4` in `build/extracted/mirror_nfet_small.spice`, in lower case, and the extracted netlists that `signoff` simulates name them the same. ngspice ignores case, so a deck that places the cell as `X1` reaches them as `x1.x` and `x1.y1`.

## The placement pattern

The mirror devices stand in one row and the cascode devices in another row above it. Both rows have the same pattern. Every unit is an island of its fingers between dummies, with the input unit at the centre of the row and the output units in mirror image about it. So the input and every output unit have the same diffusion and the same neighbours: each island begins and ends on a source beside a run of dummies, and shares each drain strip between two fingers. The centroid of the output units is the input unit's, in each row.

For 1:4 with two fingers a unit and one dummy at each island side, both rows read as below, with I for a finger of the input unit, O for one of an output unit and d for a dummy.

    d OO dd OO dd II dd OO dd OO d

An odd ratio has no placement of whole units in mirror image about one unit at the centre. With an odd ratio every unit is split into two islands of half its fingers, one on each side of the centre at the same distance, the input's innermost. Then every unit, the input included, has its centroid at the centre. Each half must begin and end on a source, so an odd ratio needs a multiple of 4 fingers and refuses other counts. For 1:1 with four fingers the rows read as below.

    d OO dd II dd II dd OO d

Each island belongs to one unit's node. With an even ratio the output islands are Y1 to YN from the left, so Yk and Y(N+1-k) lie in mirror image about X. With an odd ratio output unit k has its left half k-th from the left end of the row and its right half k-th from the right end, so each unit's two halves lie in mirror image about the centre. For 1:4 and 1:3 the islands read as below.

    Y1 Y2 X Y3 Y4
    Y1 Y2 Y3 X X Y3 Y2 Y1

The same functions exist twice, as `crispcells::mirror_row` and `crispcells::mirror_nodes` for the layout and as `mirror_row` and `mirror_nodes` in `cells/pattern.py` for the schematic writer and the geometry check.

In the mirror row the islands' edge strips are S and the inner strips the drains, the island's node. In the cascode row the edge strips are the sources, the island's node, and the inner strips the drains, IN or OUT. Every dummy has its gate on S, and the strips between dummies and at the row ends are tied to S. A dummy in the cascode row therefore sits between S and the node of its island, with its gate on S, which keeps it off.

Both rows hold their islands at the same centres. Where the two rows have the same finger pitch, neighbouring islands share the S strip between their dummies, as one row. Where the pitches differ, each island of the narrower row has its own diffusion, centred on the island of the wider row. If that would leave the narrower row's islands less than 0.6 um apart, the wider row's islands are parted by 0.6 um as well.

## The routing

Three metal 2 strips, each at most 3 um tall, run over each row.

| row | bottom strip | middle strip | top strip |
|---|---|---|---|
| cascode row | each island's node over its fingers, S over the dummies between | IN | OUT |
| mirror row | S | S | each island's node over its fingers, S over the dummies between |

So the node strips of both rows face each other across the gap between the rows, and every node strip has S on both sides and the same strips above or below it. A metal 2 link at the centre of each island joins its node strip in the mirror row to the one in the cascode row. A metal 2 shield of S crosses the gap at each edge of each island, halfway between two links, and at both row ends. Every link therefore runs between two shields at the same distance, whether it belongs to X or to an output, and whether its island lies at the centre or at a row end.

With an odd ratio the two halves of each unit are joined by a metal 3 line over the gap, with a via on each of the unit's two links. The lines of all units run the same length, from the outermost link to the outermost link, stacked between two lines of S. The rows are parted as far as the stack needs.

Metal 3 and metal 4 planes of S cover the mirror row from one S trunk to the other. A via2 and a via3 over each finger join them to both S strips of the row, and cuts at the same pitch carry on out to the trunks. The sources of every unit thus see the same low resistance to the S trunks, whatever their distance from the cell's edge.

The mirror gates are joined by a metal 1 strip below the mirror row, the cascode gates by one above the cascode row, and a metal 1 band between the rows ties the dummies of both rows to S. With an odd ratio the band is a strip of S under each metal 3 line, joined by a column at each end.

The trunks on the left carry IN next to the rows, then OUT and S, and those on the right VC, OUT and S. In fingers wider than 12.75 um a tap strip runs between the rows for the latch-up rules, as in the pair.

## Options

| option | allowed values | default |
|---|---|---|
| `-device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | required |
| `-w` | width of one finger of every device, 1.2 to 20 um on a 0.01 um grid | required |
| `-l` | gate length of the mirror devices, 0.25 to 20 um on a 0.01 um grid, and at least the kit's minimum for the device (0.35 um for pfet_01v8_lvt) | required |
| `-ratio` | N, a whole number from 1 to 16 | required |
| `-cascode_l` | gate length of the cascode devices, in the same range as `-l` | required |
| `-fingers` | fingers of a unit, an even number from 2 to 16, and a multiple of 4 for an odd ratio | required |
| `-dummies` | dummy fingers at each row end and on each side of an island, 1 to 4 | 1 |
| `-ring` | 1 draws the guard ring, 0 draws a band of tap above and one below the rows in its place and leaves the guard ring to the block around it | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

A value outside these ranges stops the call with an error that names the option and its range, and nothing is drawn.

## What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing.
- Magic's units, snap and box are left as you set them, also when the call fails.
- The body always has a port B on metal 1, on the ring or on the two tap bands that `-ring 0` draws.

## Ports

| port | net | label |
|---|---|---|
| IN | input: the input cascode's drain and every mirror gate | on the left trunk next to the rows |
| OUT | output: the output cascodes' drains | on the OUT trunks, on both sides |
| VC | the cascode gates | on the right trunk next to the rows |
| S | the mirror sources, also tied to the dummies and the shields | on the S trunks, on both sides |
| B | the body | on the bottom side of the ring, or on both tap bands with `-ring 0` |

The schematic's subcircuit lists the ports in the order IN OUT VC S B. An nfet mirror sits in a p-tap ring on the substrate, a pfet mirror in one n-well that also holds its n-tap ring.

## Library cells

The four sizes at 1:4 are those a bias block would use, with long mirror devices and shorter cascodes. The areas are the `area_um2` figures of the signoff run of 23 December 2026 on branch mirrorfix.

| cell | options | area (um2) |
|---|---|---|
| mirror_nfet_small | `-device nfet_01v8 -w 2 -l 1 -ratio 4 -cascode_l 0.5 -fingers 2` | 298.9 |
| mirror_nfet_medium | `-device nfet_01v8 -w 4 -l 2 -ratio 4 -cascode_l 1 -fingers 2` | 693.6 |
| mirror_nfet_large | `-device nfet_01v8 -w 5 -l 4 -ratio 4 -cascode_l 1 -fingers 4` | 2067 |
| mirror_pfet_medium | `-device pfet_01v8 -w 4 -l 2 -ratio 4 -cascode_l 1 -fingers 2` | 710.2 |
| mirror_corner_least | `-device nfet_01v8_lvt -w 1.2 -l 0.25 -ratio 1 -cascode_l 0.25 -fingers 4 -ring 0` | 143.3 |
| mirror_corner_long | `-device pfet_01v8_lvt -w 20 -l 20 -ratio 2 -cascode_l 20 -fingers 2 -dummies 4` | 28049 |
| mirror_corner_many | `-device pfet_01v8 -w 1.2 -l 0.25 -ratio 16 -cascode_l 0.25 -fingers 2 -ring 0` | 337.1 |
| mirror_corner_wide | `-device nfet_01v8 -w 20 -l 0.25 -ratio 3 -cascode_l 0.5 -fingers 16 -dummies 4`, with the tap between the rows | 5280 |

The corner cells hold the ends of the option ranges: the smallest and the largest sizes, ratio 1 and 16, the most fingers with an odd ratio, and `-ring 0`. The DRC sweep in the tests draws many more values, among them 1:16 with 16 fingers of 20 by 20 um in both rows.

## Building and checking

`make layouts` draws each cell from `cells/table.tsv` and `make schematics` writes its netlist with `cells/schematic.py`: the mirror row, then the cascode row, one device a finger and a dummy, on the strips on either side, with X and Y1 to YN as internal nets.

`checks/geometry.py` reads each cell's extraction records and GDS. It tells the fingers apart by their gate and channel nets, never by position: a mirror finger of the input unit has its gate on IN and its channel on S and X, one of output unit k on S and Yk, a cascode finger of the input unit its gate on VC and its channel on X and IN, one of output unit k on Yk and OUT, and a dummy its gate and one side on S. It confirms the following.

- Each row has as many fingers of each unit, the input and every output, as `-fingers` gives.
- Every mirror finger and every dummy of the mirror row has the table's w and l, and every cascode finger and dummy of the cascode row w and `-cascode_l`, to half a step of the extraction grid.
- There are two rows, the mirror row below the cascode row, and no finger lies in the other's row.
- Each row, read left to right, is the row that `mirror_row` gives, and it ends in a dummy at both ends.
- Each island of each row holds fingers of the one unit that `mirror_nodes` gives it.
- In each row the centroid of each output unit of an odd ratio, or of each output unit with its mirror image of an even ratio, lies within 5 nm of the input unit's. The worst of these offsets is the figure `centroid_offset_nm`.
- A closed tap ring of the right kind surrounds the fingers, or with `-ring 0` a band of body tap lies above the rows and one below them, each as wide as the rows.

A missing or unreadable file, an empty device list or table options that can't be read fail, and the message names the cell.
