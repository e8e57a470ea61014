# Capacitor array

## The array

`crispcells::caparray` draws an array of weighted MiM capacitors into the cell you are editing. Every unit is a square sky130_fd_pr__cap_mim_m3_1 from Magic's generator, with its bottom plate on metal 3 and its top plate on metal 4. The units of all bits stand in one row, the active row, placed so that each bit's centroid lies at the row's centre. A ring of dummy units surrounds the row, and a p-tap ring surrounds the whole array.

The hazard in a weighted array is the wiring. A lead that serves a whole bit adds the same stray capacitance to the one-unit bit as to the 32-unit bit, and the ratios drift. So every active unit has its own lead of the same shape and length, which runs straight up from the unit to the top edge of the cell. A bit's wiring capacitance is then its unit count times that of one lead. The leads of a bit are not joined in the cell. Each ends in a label of the bit's port, and the block that uses the array joins them.

The first readout ASIC of the vertex detector lost its ratios to such strays. Its 32:16:8:4:2:1 array came out 34.5:19:9.5:5.5:3:1.5.

![Plan view of caparray_binary_medium, whole above and its left end enlarged below](caparray_medium.png)

The figure shows caparray_binary_medium as built by `make layouts`, drawn by `doc/plot_caparray.py` with KLayout from `build/gds/caparray_binary_medium.gds`. The lower panel enlarges the left end. Metal 3 is green, the capacitors are yellow outlines, metal 4 is violet, via4 is black and metal 5 is red.

## Options

| option | allowed values | default |
|---|---|---|
| `-unit` | side of a square unit, 2 to 30 um on a 0.01 um grid | required |
| `-weights` | unit count of each bit, most significant first, as whole numbers from 1 that add up to at most 128 and that can be placed symmetrically (see below) | required |
| `-dummy_ring` | rings of dummy units around the active row, 1 to 3 | 1 |
| `-bottom` | `ground`, or a net name of letters, digits and underscores that starts with a letter, other than G and T0, T1 and so on | ground |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The unit's range is the generator's. A value outside these ranges stops the call with an error that names the option and its range, and nothing is drawn.

## Ports

| port | net | label |
|---|---|---|
| T*n*-1 to T0 | top plates of the bits, T0 for the last weight | on metal 5 at the top end of each of the bit's leads |
| *bottom* | with `-bottom` *name*, the bottom plates of the active units | on metal 3 at the row's centre |
| G | ground, which holds the ring, both plates of every dummy, and with `-bottom ground` the bottom plates of the active units | on metal 1 of the ring's bottom side |

The schematic's subcircuit lists the ports in this order: T*n*-1 down to T0, then the bottom net in floating mode, then G.

## Grounded and floating bottom plates

With `-bottom ground` one sheet of metal 3 covers the array and the ring. It joins the bottom plates of all units, dummies and active units alike, and stacks of via1 and via2 along the top and both sides of the ring tie it to the ring's metal 1. The bottom plates' capacitance to the substrate then lies between G and G. Use this mode where the top plates carry the signal and the bottom plates can sit on ground, as in a charge-redistribution DAC.

With `-bottom` *name* the bottom plates of the active units are joined to each other and to nothing else. The sheet of metal 3 is cut 1.2 um all round the active row, and the active units' metal 3 is joined across the row. The dummies and the ring stay on G, so no dummy hangs on the bottom net. The bottom plates' capacitance to the substrate belongs to the bottom net, so put that net on the low-impedance side of your circuit. Use this mode for capacitors with a signal on both plates, such as the double sampler's C_s and C_f.

The label of the bottom net lies inside the array. With an even number of active units it lies on the metal 3 between the two middle units, where no top plate or lead passes above it, so you can reach it with a via stack from above. With an odd number it lies on the metal 3 right of the middle unit's capacitor, where that unit's bottom-plate contact stands.

## The placement pattern

The active row is symmetric about its centre. Each pair of positions at the same distance from the centre belongs to one bit, so every bit with an even count has its centroid at the centre. The bit with the most pairs takes its positions first, spread evenly over the distances from the centre, and each following bit spreads its pairs over the distances left free. For 32:16:8:4:2:1, whose 63 units fill positions 0 to 62, the bits lie as the table shows.

| distance from position 31 | bit |
|---|---|
| 0 | 0 |
| odd | 5 |
| 2 mod 4 | 4 |
| 4 mod 8 | 3 |
| 8 and 24 | 2 |
| 16 | 1 |

A bit with an odd count needs one unit at the centre. Only one bit can have it, and the row has a centre position only when the total count is odd. Any other bit with an odd count is mirrored by a bit of the same odd count. One unit of each takes the two positions of a pair, the more significant bit on the left. Their centroids then lie at equal distances on either side of the centre. Weights {1 1} put the two units side by side, T1 on the left. Weights {5 3 3} give the row 0 2 1 2 1 2 0 2 1 2 0 (bits, left to right). Weights that leave two bits with an odd count unpaired, such as {3 1}, are refused.

The same function exists twice, as `crispcells::caparray_row` for the layout and as `caparray_row` in `cells/pattern.py` for the schematic writer and the geometry check.

## The units and the leads

The units stand on a grid with 1.2 um between the metal 3 plates of neighbours, which is the spacing of the generator's own arrays and keeps every capacitor 1.34 um from metal 3 of another net. The generator puts each unit's bottom-plate contact, a via3 to metal 4, on the right side of the capacitor, so the pitch is the unit plus 3.06 um across the row and the unit plus 1.6 um between rows.

Each top plate has a via4 in its top corner beside the bottom-plate contact. Magic can't stack a via4 on the capacitor's own contact, so the top-plate contact is drawn short on that side and the metal 4 beside it is filled in, which gives every top plate the same square of metal 4. The lead is a 1.6 um strip of metal 5, the narrowest that metal 5 allows, centred on the via4. It runs over the dummies above to the top edge of the cell and ends in the port label.

Every unit of the active row has a lead, the dummies at the row's ends included. A dummy's lead is on G. The leads at the ends of the row therefore have a lead beside them on both sides, as the inner leads do. In grounded mode every unit has the same orientation, so each active unit sees the same plates and leads around it. In floating mode every unit left of the centre is a mirror image, so that the join of the bottom plates is symmetric about the centre and the two units of a pair see mirror images.

Each dummy's top plate is joined to its bottom-plate contact by metal 4, which puts both plates on G. No metal 1 or metal 2 lies under the units. The only metal 1 and metal 2 are on the ring, so the bottom plates' stray capacitance goes to the substrate under the sheet.

### What the extraction shows

`signoff extract signoff/crispcells.toml caparray_binary_small` writes the netlist that the benches simulate. In it the top plate and lead of each unit have 2.006 fF to G and 0.290 fF to each neighbour of another bit. The two end units of bit 5, which have a dummy's lead on their outer side, have 2.29 fF to G and one such neighbour less, so the sum is the same for every unit to 0.002 fF. These 2.59 fF are 27 % of the 9.5 fF that the kit gives a 2 um capacitor, and they scale with the unit count.

The same command for caparray_pair_medium gives 44.7 fF from each top plate to BOT and 9.4 fF to G, equal for T1 and T0. About 40 fF of the 44.7 fF is Magic's overlap rule for metal 4 over metal 3, 84 aF/um2, applied to the top plate's 474 um2. That plate lies inside the capacitor, whose model already holds the capacitance between the plates, so the extracted netlist counts about 4 % of each capacitor twice. The ratios and the match of a pair are not affected, since every unit carries the same share.

## What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing. Draw each array into a cell of its own and place that cell in your block.
- Magic's units, snap and box are left as you set them, also when the call fails.
- The ground has a port G on metal 1, on the ring.

## Library cells

The binary arrays have the weights 32:16:8:4:2:1 and grounded bottom plates. Because each unit carries its own lead, the strays scale with the unit count at any unit size, and the small array uses the kit's smallest unit. The bench `caparray` measures every array, as [capacitor_bench.md](capacitor_bench.md) describes. The pairs have two floating capacitors with the bottom net BOT, and the medium unit gives 1.00 pF by the kit's 2 fF/um2 of area and 0.19 fF/um of perimeter. Four more cells hold the ends of the option ranges.

The areas are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | options | area (um2) |
|---|---|---|
| caparray_binary_small | `-unit 2 -weights {32 16 8 4 2 1}` | 4598 |
| caparray_binary_medium | `-unit 5 -weights {32 16 8 4 2 1}` | 12041 |
| caparray_binary_large | `-unit 10 -weights {32 16 8 4 2 1}` | 32246 |
| caparray_pair_small | `-unit 10 -weights {1 1} -bottom BOT` | 2148 |
| caparray_pair_medium | `-unit 22.17 -weights {1 1} -bottom BOT` | 7840 |
| caparray_pair_large | `-unit 30 -weights {1 1} -bottom BOT` | 13381 |
| caparray_corner_least | `-unit 2 -weights {1}` | 252 |
| caparray_corner_many | `-unit 2 -weights {64 32 16 8 4 2 1 1}`, the most units | 9153 |
| caparray_corner_odd | `-unit 2 -weights {5 3 3} -dummy_ring 3 -bottom BOT`, a centred odd bit and a mirrored couple | 2558 |
| caparray_corner_largest | `-unit 30 -weights {2 1} -dummy_ring 3` | 67407 |

Each cell with a bit in several pieces has a `[[cell]]` entry in `signoff/crispcells.toml` whose `joined` list names those ports, so that `signoff`'s LVS takes the pieces as joined by the level above.

## Building and checking

`make layouts` draws every array from `cells/table.tsv` with `cells/build.tcl`, and `make schematics` writes its netlist with `cells/schematic.py`. The netlist has one device for each unit, dummies included, with each dummy's plates on G.

`checks/geometry.py` reads each array's extraction records and GDS. It tells the units apart by their plate nets, never by position, and confirms the following.

- Every unit has the table's size, to half a step of the extraction grid.
- Every active unit has its top plate on a bit's port, and its bottom plate on G, or on the bottom net in floating mode.
- Each bit has as many units as its weight.
- Each bit's centroid lies within 5 nm of the array's centre. A bit that is mirrored by an equal bit has the midpoint of the two centroids there instead.
- The active row, read left to right with its end dummies, is the row that the table's pattern gives.
- Every position of the dummy ring holds a dummy, with both plates on G, in both modes.
- A closed p-tap ring surrounds every unit.

A missing or unreadable file, an empty device list or table options that can't be read fail, and the message names the cell.

The fault `prototype_stray_capacitance` in `signoff/crispcells.toml` applies `tests/faults/cap_prototype_stray.patch`, which runs one lead of each bit of caparray_binary_medium on to a metal 4 plate over grounded metal 3, sized to add the prototype's strays. The spec row cap_ratio_m must fail with it, and in `signoff run signoff/crispcells.toml` it does, with a ratio error of 26.2 % to 31.3 % over the three corners.

## Measured arrays

The figures below come from `signoff run signoff/crispcells.toml`, run on the committed sources, and the bench passes every row at every corner. The capacitances are in fF.

| size | corner | C_0 | C_1 | C_2 | C_3 | C_4 | C_5 | ratio error (%) | largest \|DNL\| (LSB) |
|---|---|---|---|---|---|---|---|---|---|
| s | tt | 11.83 | 23.66 | 47.32 | 94.65 | 189.3 | 378.6 | 0.0006 | 0.0002 |
| s | ss_hot | 13.83 | 27.65 | 55.30 | 110.6 | 221.2 | 442.4 | 0.0005 | 0.0002 |
| s | ff_cold | 10.10 | 20.21 | 40.41 | 80.82 | 161.6 | 323.3 | 0.0007 | 0.0002 |
| m | tt | 59.13 | 118.3 | 236.5 | 473.0 | 946.1 | 1892 | 0.0001 | below 0.0001 |
| m | ss_hot | 67.43 | 134.9 | 269.7 | 539.5 | 1079 | 2158 | 0.0001 | below 0.0001 |
| m | ff_cold | 51.57 | 103.1 | 206.3 | 412.6 | 825.1 | 1650 | 0.0001 | below 0.0001 |
| l | tt | 221.5 | 443.0 | 886.0 | 1772 | 3544 | 7088 | below 0.0001 | below 0.0001 |
| l | ss_hot | 249.5 | 499.0 | 998.1 | 1996 | 3992 | 7984 | below 0.0001 | below 0.0001 |
| l | ff_cold | 195.4 | 390.8 | 781.7 | 1563 | 3127 | 6253 | below 0.0001 | below 0.0001 |

The worst bit is bit 5 in every array, and the worst step, a short one, leads into code 32. Each unit has its own lead, so the strays scale with the unit count, and what is left comes from the two end units of bit 5, which have a dummy's lead beside them.

| cell | corner | C_1 | C_0 | mismatch (%) | BOT to G | T1 to G | T0 to G |
|---|---|---|---|---|---|---|---|
| caparray_pair_small | tt | 216.0 | 216.0 | 0 | 8.72 | 4.65 | 4.65 |
| caparray_pair_small | ss_hot | 244.0 | 244.0 | 0 | 8.72 | 4.65 | 4.65 |
| caparray_pair_small | ff_cold | 189.9 | 189.9 | 0 | 8.72 | 4.65 | 4.65 |
| caparray_pair_medium | tt | 1041.0 | 1041.0 | 0 | 24.83 | 9.44 | 9.44 |
| caparray_pair_medium | ss_hot | 1165.1 | 1165.1 | 0 | 24.83 | 9.44 | 9.44 |
| caparray_pair_medium | ff_cold | 923.9 | 923.9 | 0 | 24.83 | 9.44 | 9.44 |
| caparray_pair_large | tt | 1898.2 | 1898.2 | 0 | 39.07 | 12.52 | 12.52 |
| caparray_pair_large | ss_hot | 2120.1 | 2120.1 | 0 | 39.07 | 12.52 | 12.52 |
| caparray_pair_large | ff_cold | 1688.1 | 1688.1 | 0 | 39.07 | 12.52 | 12.52 |

The two capacitors of each pair are mirror images, and they agree in every printed digit. The strays to G come from the extracted wiring alone, which is the same at every corner.

The fault `prototype_stray_capacitance`, described above, makes the bench fail the row cap_ratio_m at every corner.

The bench takes under one CPU-second a corner: about 0.7 s for ngspice and 0.2 s for the post script.
