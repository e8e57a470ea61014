# Matched pair and guard ring

## The pair

`crispcells::pair` draws two matched transistors, A and B, into the cell you are editing, centred on the origin. Every finger is one device from Magic's sky130 generator, with a gate contact at both ends, and neighbouring fingers share their diffusion. The pair adds what the generator does not draw: the placement pattern, dummy fingers, the routing and a guard ring.

In the interdigitated pattern all fingers sit in one row in the order ABBA, repeated. In the common-centroid pattern the fingers are split over two rows, ABBA over BAAB, so that A and B share their centroid in both directions. Each row ends in dummy fingers whose gates and outer diffusion are tied to the shared source S. The innermost dummy at each end shares its other diffusion with the drain of the end finger, so it is an off transistor from that drain to S.

The routing is the same for both devices, mirrored about the row. Three metal 2 strips run over each row, with the drain of A below, S in the middle and the drain of B above. The gates of A are joined by a metal 1 strip below the row and the gates of B by one above it. Metal 1 trunks beside the rows carry the ports, with the nets of A on the left, those of B on the right and S on both sides. Every strip runs the full width of the pair, so the wiring of A and B has the same length. A metal 2 strip is at most 3 um tall, so that the strips keep the narrow-metal spacing, and in a wider finger they sit in the middle of the row.

### Options

| option | allowed values | default |
|---|---|---|
| `-device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | required |
| `-w` | width of one finger, 1.2 to 20 um on a 0.01 um grid | required |
| `-l` | gate length, 0.25 to 20 um on a 0.01 um grid, and at least the kit's minimum for the device (0.35 um for pfet_01v8_lvt) | required |
| `-fingers` | fingers of each device, an even number from 2 to 32 | required |
| `-pattern` | interdigitated or common_centroid | interdigitated |
| `-dummies` | dummy fingers at each row end, 1 to 4 | 1 |
| `-ring` | 1 draws the guard ring, 0 leaves it to the block around the pair | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The width floor leaves room for the three metal 2 strips over the row. The length floor keeps the gate contacts of neighbouring fingers apart, since every finger has contacts at both ends.

A value outside these ranges stops the call with an error that names the option and its range. The check comes before any drawing, so the cell is left as it was.

### Ports

| port | net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S | the shared source, also tied to the dummies |
| B | the body, on the guard ring (drawn only with `-ring 1`) |

An nfet pair sits in a p-tap ring on the substrate. A pfet pair sits in one n-well that also holds its n-tap ring. In a common-centroid pair with fingers wider than 12.75 um, the inner edges of the rows lie too far from the ring for the latch-up rules, so a tap strip of the same kind runs between the two rows. It joins the ring at both sides, and with `-ring 0` it stops just inside the pair.

## The ring

`crispcells::ring` draws a continuous tap ring around a box and returns the ring's outer box. Tap, local interconnect and metal 1 run unbroken around all four sides, with contacts cut along each side. An n-well ring also fills its inside with n-well.

| option | allowed values | default |
|---|---|---|
| `-kind` | psub or nwell | psub |
| `-box` | the inner edge of the ring, `{left bottom right top}` in um, at least 0.27 um wide and high (0.28 um with a `-width` above 3 um) and 0.14 um2 in area | required |
| `-width` | width of each side, 0.42 to 5 um on a 0.01 um grid | 0.5 |
| `-kit` | as for the pair | the loaded tech |

## Library cells

The library holds twelve pair cells, each inside its ring: both devices, both patterns and three sizes. The sizes below are per finger.

| size | w (um) | l (um) | fingers of each device |
|---|---|---|---|
| small | 1.2 | 0.5 | 2 |
| medium | 2 | 1 | 4 |
| large | 4 | 2 | 8 |

The areas below are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | area (um2) |
|---|---|
| pair_nfet_interdigitated_small | 52.0 |
| pair_nfet_interdigitated_medium | 105.8 |
| pair_nfet_interdigitated_large | 357.0 |
| pair_nfet_centroid_small | 73.0 |
| pair_nfet_centroid_medium | 130.8 |
| pair_nfet_centroid_large | 388.8 |
| pair_pfet_interdigitated_small | 54.8 |
| pair_pfet_interdigitated_medium | 110.3 |
| pair_pfet_interdigitated_large | 367.3 |
| pair_pfet_centroid_small | 76.6 |
| pair_pfet_centroid_medium | 135.9 |
| pair_pfet_centroid_large | 398.8 |

## Building and checking

`make layouts` runs `cells/build.tcl` once for each line of `cells/table.tsv`. Each run writes the cell's `.mag` files, its GDS, and a flattened copy's extraction records to `build/`. `make schematics` writes the LVS netlists from the same table with `cells/schematic.py`.

`checks/geometry.py` reads each cell's extraction records and GDS. It tells the fingers of A and B apart by their drain and gate nets, never by position. For each pair it confirms the following.

- Each device has as many fingers as the table gives.
- Every finger and dummy has the table's w and l, to half a step of the extraction grid (2.5 nm). A message names each finger that differs, with its position and size.
- The centroids of A and B lie within 5 nm of each other.
- Every row ends in a dummy whose gate is on S.
- Every row, read left to right with its dummies, is the row that the table's pattern gives.
- A closed tap ring of the right kind surrounds the fingers, a p-tap for an nfet pair and an n-tap in n-well for a pfet pair. Tap shapes that touch only at a corner do not count as joined, so a ring whose sides meet at one point is open.

The check confirms the declared pattern as well as the centroids. Two rows in the same order (ABBA over ABBA) have the centroids of a common-centroid pair, but not its symmetry about the horizontal axis, and a layout that differs from its table is a fault whatever its centroids.

Before any of this, it confirms that every port of the extraction has its label in the GDS and that every extracted device lies on a gate of the GDS, so that the two files describe the same layout. A missing or unreadable file, an empty device list or a pair with no fingers of A or B fails, and the message names the cell.
