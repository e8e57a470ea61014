# Matched pair and guard ring

## The pair

`crispcells::pair` draws two matched transistors, A and B, into the cell you are editing, centred on the origin. Every finger is one device from Magic's sky130 generator, with a gate contact at both ends, and neighbouring fingers share their diffusion. The pair adds what the generator does not draw: the placement pattern, dummy fingers, the routing and a guard ring.

In the interdigitated pattern all fingers sit in one row, cut into islands of two finger pairs, AABB and BBAA in turn, with dummies between the islands and at the row ends. The two fingers of a pair share their drain, and every dummy touches a source. So both drains have the same number of diffusion strips, and every finger of A or B has one neighbour of its own device and, on its other side, a dummy or a finger of the other device. For four fingers of each device the row reads d AABB dd BBAA d, where d is a dummy.

In the common-centroid pattern the fingers are split over two rows, ABBA over BAAB, so that A and B share their centroid in both directions. In each row one drain has one more strip than the other, and the end dummies touch the drain of the end finger, A in the top row and B in the bottom row. The two rows add up equal.

Each run of dummies has its gates and inner diffusion tied to the shared source S.

A single row with shared diffusion and ends that repeat the same device can't be matched. The first library cells used ABBA in one row. Drain A then had one more strip than drain B, both end dummies touched drain A, and the small cells had 32 % more capacitance on DA than on DB. Finger pairs in the order AA BB BB AA mend the drains, but leave only A beside the end dummies, and that gave GA 1.8 % more capacitance than GB in the small cell. The islands give A and B the same neighbours. They need a multiple of four fingers for each device, so the interdigitated pattern accepts 4, 8 and so on up to 32 and refuses other counts. Use the common-centroid pattern for 2, 6, 10 and so on.

The routing is the same for both devices, mirrored about the row. Three metal 2 strips run over each row, with the drain of A below, S in the middle and the drain of B above. The gates of A are joined by a metal 1 strip below the row and the gates of B by one above it. Metal 1 trunks beside the rows carry the ports, with the nets of A on the left, those of B on the right and S on both sides. Every strip runs the full width of the pair, so the wiring of A and B has the same length. A metal 2 strip is at most 3 um tall, so that the strips keep the narrow-metal spacing, and in a wider finger they sit in the middle of the row.

### Options

| option | allowed values | default |
|---|---|---|
| `-device` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt | required |
| `-w` | width of one finger, 1.2 to 20 um on a 0.01 um grid | required |
| `-l` | gate length, 0.25 to 20 um on a 0.01 um grid, and at least the kit's minimum for the device (0.35 um for pfet_01v8_lvt) | required |
| `-fingers` | fingers of each device, an even number from 2 to 32, and a multiple of 4 for the interdigitated pattern | required |
| `-pattern` | interdigitated or common_centroid | interdigitated |
| `-dummies` | dummy fingers at each row end, and on each side of an island in the interdigitated pattern, 1 to 4 | 1 |
| `-ring` | 1 draws the guard ring, 0 draws a band of tap above and one below the pair in its place and leaves the guard ring to the block around it | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The width floor leaves room for the three metal 2 strips over the row. The length floor keeps the gate contacts of neighbouring fingers apart, since every finger has contacts at both ends.

A value outside these ranges stops the call with an error that names the option and its range. The check comes before any drawing, so the cell is left as it was.

### What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing. Draw each pair into a cell of its own and place that cell in your block.
- Magic's units, snap and box are left as you set them, also when the call fails. Magic's device generator switches units to internal, so the procedures save and restore them.
- The body always has a port B on metal 1, on the ring or on the two tap bands that `-ring 0` draws.

### Ports

| port | net |
|---|---|
| DA, DB | drains of A and B |
| GA, GB | gates of A and B |
| S | the shared source, also tied to the dummies |
| B | the body, on the bottom side of the guard ring, or on both tap bands with `-ring 0` |

An nfet pair sits in a p-tap ring on the substrate. A pfet pair sits in one n-well that also holds its n-tap ring. In a common-centroid pair with fingers wider than 12.75 um, the inner edges of the rows lie too far from the ring for the latch-up rules, so a tap strip of the same kind runs between the two rows. It joins the ring at both sides, and with `-ring 0` it stops just inside the pair.

With `-ring 0` the two tap bands are joined only through the substrate or the n-well, and both carry the label B. A band above and one below keep the gates of A, routed below the row, and of B, routed above it, beside the same body metal. A single band below gave GA up to 5 % more capacitance than GB.

## The ring

`crispcells::ring` draws a continuous tap ring around a box and returns the ring's outer box. Tap, local interconnect and metal 1 run unbroken around all four sides, with contacts cut along each side. An n-well ring also fills its inside with n-well. The ring's net is a port on the metal 1 of its bottom side. It keeps the same rules as the pair: an empty edit cell, and Magic's units, snap and box left as they were.

| option | allowed values | default |
|---|---|---|
| `-kind` | psub or nwell | psub |
| `-box` | the inner edge of the ring, `{left bottom right top}` in um on the 0.005 um manufacturing grid, at least 0.27 um wide and high (0.28 um with a `-width` above 3 um) and 0.14 um2 in area | required |
| `-width` | width of each side, 0.42 to 5 um on a 0.01 um grid | 0.5 |
| `-net` | name of the ring's port | B |
| `-kit` | as for the pair | the loaded tech |

A box value off the manufacturing grid is refused, as the pair refuses an off-grid width.

## Library cells

The library holds twelve pair cells, each inside its ring: both devices, both patterns and three sizes. The sizes below are per finger. The small interdigitated cells have four fingers of each device, the least that the pattern accepts.

| size | w (um) | l (um) | fingers of each device |
|---|---|---|---|
| small | 1.2 | 0.5 | 4 interdigitated, 2 common-centroid |
| medium | 2 | 1 | 4 |
| large | 4 | 2 | 8 |

Six more cells hold the ends of the option ranges, so that `signoff` runs DRC and LVS on them as well as on the three sizes.

| cell | options |
|---|---|
| pair_corner_least | nfet_01v8_lvt, w 1.2, l 0.25, 2 fingers, common-centroid, `-ring 0` |
| pair_corner_long | pfet_01v8_lvt, w 20, l 20, 4 fingers, interdigitated, 4 dummies |
| pair_corner_many | pfet_01v8, w 1.2, l 0.25, 32 fingers, interdigitated, `-ring 0` |
| pair_corner_wide | nfet_01v8, w 20, l 0.25, 32 fingers, common-centroid, 4 dummies, with the tap between the rows |
| ring_corner_least | psub ring, the smallest box `{0 0 0.27 0.52}`, width 0.42 |
| ring_corner_most | nwell ring, box `{-100 -60 100 60}`, width 5, net VDD |

`signoff`'s LVS refuses a schematic that holds no device, so the two ring cells stand open in `signoff/pending` with a reason that starts with `tool:`. Their DRC and extraction pass, and the geometry check confirms a closed ring of the right kind around the box and no device in them.

The areas below are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | area (um2) |
|---|---|
| pair_nfet_interdigitated_small | 74.4 |
| pair_nfet_interdigitated_medium | 120.1 |
| pair_nfet_interdigitated_large | 460.1 |
| pair_nfet_centroid_small | 73.0 |
| pair_nfet_centroid_medium | 130.8 |
| pair_nfet_centroid_large | 388.8 |
| pair_pfet_interdigitated_small | 78.1 |
| pair_pfet_interdigitated_medium | 125.1 |
| pair_pfet_interdigitated_large | 473.2 |
| pair_pfet_centroid_small | 76.6 |
| pair_pfet_centroid_medium | 135.9 |
| pair_pfet_centroid_large | 398.8 |
| pair_corner_least | 57.6 |
| pair_corner_long | 11698 |
| pair_corner_many | 281.2 |
| pair_corner_wide | 1264.6 |
| ring_corner_least | 2.2 |
| ring_corner_most | 27423 |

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

## Capacitance mismatch

`signoff` runs the bench `paircap` on the extracted netlist of every pair cell at each corner. `make schematics` writes its deck, `build/benches/paircap.sp`, from `cells/table.tsv` with `benches/paircap_deck.py`, so a pair cell added to the table is measured with no other edit. The cell still needs its row `pair_cap_CELL` in `signoff/crispcells.toml`, and `benches/test_paircap.py` fails until it has one.

The deck measures the capacitance of DA, DB, GA and GB by an AC analysis at 1 MHz. Each port is driven with AC 1 in its own copy of the cell, while every other port is held at its DC bias with AC 0. The capacitance is Im(I) / (2 pi f) of the current into the driven port.

| port | nfet pair | pfet pair |
|---|---|---|
| DA, DB | vdd/2 | vdd/2 |
| GA, GB | 0 | vdd |
| S | 0 | vdd |
| B | 0 | vdd |

Both devices are off, with their gates on the source. Each net then carries only its junction, overlap and wiring capacitance, which the layout sets. An on device would add its channel capacitance, which is the same for A and B by construction and would dilute a layout asymmetry. The off state also holds at every corner whatever the threshold voltage. The drains sit at vdd/2, the front end's common mode, so both drain junctions see the same reverse bias.

`benches/paircap.py` reads the deck's output and prints three figures for each cell, each as 100 |C_A - C_B| / mean in %.

| figure | what it compares |
|---|---|
| `drain_mismatch_pct_CELL` | DA and DB |
| `gate_mismatch_pct_CELL` | GA and GB |
| `mismatch_pct_CELL` | the worse of the two, which the row `pair_cap_CELL` holds to 1 % |

A missing output file, a missing cell or net, or a value that is not a positive number stops the script with an error that names it, and no figure is printed.

The figures below are the largest of the three corners in `signoff run signoff/crispcells.toml`, run on the committed sources. Every drain figure is 0 to the printed digits.

| cell | gate (%) |
|---|---|
| pair_nfet_interdigitated_small | 0.0049 |
| pair_nfet_interdigitated_medium | 0.0082 |
| pair_nfet_interdigitated_large | 0.0001 |
| pair_pfet_interdigitated_small | 0.0060 |
| pair_pfet_interdigitated_medium | 0.0082 |
| pair_pfet_interdigitated_large | 0.0002 |
| pair_corner_many | 0.0131 |
| every common-centroid cell and pair_corner_long | 0 |

The same bench on the first library cells, whose single rows read ABBA, gave drain figures of 31.6, 22.1 and 13.3 % for the small, medium and large nfet cells and 25.8, 18.5 and 11.3 % for the pfet cells at tt, and gate figures up to 3.4 %. The common-centroid cells are mirror images about the row's axis, and their capacitances of A and B agree in all printed digits.
