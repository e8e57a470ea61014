# pnp array

## The array

`crispcells::pnparray` draws the pnp pair of a ΔVBE bias core into the cell you are editing, centred on the centre unit. Every device is a sky130_fd_pr__pnp_05v5 from Magic's sky130 generator, which places the kit's own fixed cell. The collector is the p-substrate, the base the device's n-well, and the emitter the p+ square in its middle.

Nine units stand in a 3x3 grid. The unit in the centre is group 1, with its emitter on E1, and the eight around it are group N, with their emitters joined on E8. The centroid of the eight lies on the centre unit, in both directions. Rings of dummy devices surround the grid, and a p-tap ring surrounds the dummies. With one dummy ring the grid reads as below, top row first, where d is a dummy.

    d d d d d
    d N N N d
    d N 1 N d
    d N N N d
    d d d d d

The devices abut at the generator's own array step, 3.72 um for the small device and 6.44 um for the large one. Each kit cell has a collector ring of p-tap around its well, so the collector rings of neighbours merge into one grid of tap, which the outer tap ring meets on all four sides. The wells then lie 1.27 um apart, the kit's n-well spacing.

### Wiring

The kit draws each base ring in local interconnect only. The procedure covers every base ring with contacts and a metal 1 ring, and metal 1 straps join each ring to its four neighbours across the collector tap. All bases, dummies included, form one mesh, B.

Every unit has the same emitter wiring, a via1 on the kit's emitter metal and a metal 2 stub straight up to the channel above the unit, over the collector tap. The stubs of the eight units end on a via2 and a metal 3 frame, E8, that runs in the channels around the three rows of units, with a spur to each unit of the middle row. The centre unit's stub ends inside that frame, so E1 leaves on metal 4 along the same channel. No wire but a unit's own stub crosses the emitter or base of a unit.

A dummy has the same stub, and metal 1 over its emitter joins the emitter to its base ring. Its emitter-base junction has no bias, so it carries no current, and its well stays on B with those of the units. A dummy ring therefore gives every outer unit of the grid a neighbour with the same well, the same collector tap and the same stub as the units inside.

### Ratio

`-ratio` accepts 8 alone. A ΔVBE core wants one unit in its first group, and in a 3x3 grid only the centre position puts that unit on the centroid of the rest. A larger ratio, such as 24, would need a 5x5 grid of units. The option is there so that a call states the ratio it relies on.

## Options

| option | allowed values | default |
|---|---|---|
| `-device` | pnp_05v5_W0p68L0p68 or pnp_05v5_W3p40L3p40, the two pnp sizes that Magic's generator draws | required |
| `-ratio` | 8 | 8 |
| `-dummy_ring` | rings of dummy devices around the grid, 1 to 3 | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

A value outside these ranges stops the call with an error that names the option and its range. The check comes before any drawing, so the cell is left as it was.

## What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing. Draw each array into a cell of its own and place that cell in your block.
- Magic's units, snap and box are left as you set them, also when the call fails.
- The body has a port C on metal 1, on the tap ring.

Magic's generator places the kit's fixed cell at the box, and `magic::gencell_makecell` leaves the box in the calling cell, where the placement fails. The procedure therefore makes the device cell the way that `magic::gencell_makecell` does, with the box set inside the new cell, and calls the generator's own draw procedure.

## Ports

| port | net | label |
|---|---|---|
| E1 | emitter of the centre unit | on metal 4 at the right edge |
| E8 | emitters of the eight units | on metal 3 at the left edge |
| B | bases of every unit and dummy, and the dummies' emitters | on metal 2 at the bottom edge |
| C | collectors, the substrate and the tap ring | on metal 1 of the ring's bottom side |

The schematic's subcircuit lists the ports in the order E1 E8 B C. In a PTAT core, put B and C on ground and feed E1 and E8 with equal currents.

## Library cells

The bias core needs the large device, as in pnparray_medium. At the core's 5 uA its ΔVBE lies within 1.7 % of the ideal at every corner. The small device comes within 5 % only at a current density as low, which is 0.2 uA (see the results below). pnparray_large adds a second dummy ring to the same device. pnparray_small is the least array that the procedure draws. The two corner cells hold three dummy rings, the top of that range, with each device.

The areas are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | options | grid | area (um2) |
|---|---|---|---|
| pnparray_small | `-device pnp_05v5_W0p68L0p68` | 5x5 | 394.0 |
| pnparray_medium | `-device pnp_05v5_W3p40L3p40` | 5x5 | 1118.9 |
| pnparray_large | `-device pnp_05v5_W3p40L3p40 -dummy_ring 2` | 7x7 | 2146.5 |
| pnparray_corner_many | `-device pnp_05v5_W0p68L0p68 -dummy_ring 3` | 9x9 | 1206.2 |
| pnparray_corner_largest | `-device pnp_05v5_W3p40L3p40 -dummy_ring 3` | 9x9 | 3505.8 |

## Building and checking

`make layouts` draws each cell from `cells/table.tsv` with `cells/build.tcl`, and `make schematics` writes its netlist with `cells/schematic.py`, one kit device a grid position, with every dummy's emitter on B. The grid comes from `crispcells::pnparray_grid` in the layout and from `pnparray_grid` in `cells/pattern.py` for the schematic and the geometry check. `signoff`'s LVS matches the kit's pnp devices by their count on each set of nets: one on E1, eight on E8 and the dummies on B.

`checks/geometry.py` reads each cell's extraction records and GDS. It tells the units and dummies apart by their emitter nets, never by position, and confirms the following.

- Every device is the table's kit device, with its base on B and its collector on C.
- One unit has its emitter on E1 and eight on E8. Every other device has its emitter on its base, so it carries no current.
- The centroid of the eight lies within 5 nm of the centre unit.
- The devices stand on one grid, and read row by row, every position holds what `pnparray_grid` gives, so every position of the dummy rings holds a dummy.
- A closed p-tap ring surrounds the grid outside the units' own collector rings.

Magic gives each pnp in its extraction records the lower-left corner of its well, which is where the check places it. Every device has the same well, so the centroids compare as well as centres would. Before these checks, each device must lie on a well that carries the pnp marker in the GDS. A missing or unreadable file, an empty device list or table options that can't be read fail, and the message names the cell.

## ΔVBE bench

`signoff` runs the bench `pnparray` on the extracted netlist of every pnp array cell at each corner. `make schematics` writes its deck, `build/benches/pnparray.sp`, from `cells/table.tsv` with `benches/pnparray_deck.py`, so a pnp array cell added to the table is measured with no other edit. The cell still needs its row `pnp_dvbe_CELL` in `signoff/crispcells.toml`, and `benches/test_pnparray.py` fails until it has one.

### Bias

Each cell has B and C on ground and an ideal source that draws a current out of E1 and another that draws the same current out of E8. The current is 5 uA for the large device and 0.2 uA for the small one, the same density in an emitter of 0.68 um against 3.40 um square. Each of the eight units then carries an eighth of the centre unit's current, at an eighth of its density, and

    ΔVBE = VEB(E1) - VEB(E8) = (kT/q) ln 8

for ideal devices. 5 uA is a branch current of the bias core, which sets it with ΔVBE across a res_high_po resistor of about 11 kOhm at tt.

The deck also prints the temperature that ngspice uses, from a behavioural source of `temper`. `benches/pnparray.py` requires it to equal the corner's temperature in `$SIGNOFF_TEMP` within 0.01 C, so a corner given in K, or a deck that lost its `.temp`, stops the script. It takes T in K as that temperature plus 273.15 and the ratio from the table.

### Figures

| printed value | what it is |
|---|---|
| `dvbe_mv_CELL` | ΔVBE in mV |
| `hand_mv_CELL` | (kT/q) ln 8 in mV at the corner's temperature |
| `error_signed_pct_CELL` | 100 (ΔVBE / hand - 1) |
| `error_pct_CELL` | its size, which the row `pnp_dvbe_CELL` holds to 5 % |
| `error_pct_worst` | the largest `error_pct` of all cells, whose name the script writes to standard error |

A missing output file, a missing cell or figure, a value that is no finite number, an emitter voltage that is not positive, a ΔVBE that is not the difference of the two printed voltages, or a temperature that disagrees stops the script with an error that names it, and no figure is printed.

### Results

The figures below come from `signoff run signoff/crispcells.toml` in the CI run of 23 December 2026 on a clean clone. ΔVBE is in mV.

| cell | ΔVBE at tt | error at tt (%) | ΔVBE at ss_hot | error at ss_hot (%) | ΔVBE at ff_cold | error at ff_cold (%) |
|---|---|---|---|---|---|---|
| (kT/q) ln 8, the hand figure | 53.785 | | 64.178 | | 39.987 | |
| pnparray_small | 56.013 | +4.14 | 66.733 | +3.98 | 41.404 | +3.54 |
| pnparray_medium | 54.594 | +1.50 | 65.268 | +1.70 | 40.502 | +1.29 |
| pnparray_large | 54.594 | +1.50 | 65.268 | +1.70 | 40.502 | +1.29 |
| pnparray_corner_many | 56.013 | +4.14 | 66.733 | +3.98 | 41.404 | +3.54 |
| pnparray_corner_largest | 54.594 | +1.50 | 65.268 | +1.70 | 40.502 | +1.29 |

The corners run at 27 C (tt), 85 C (ss_hot) and -50 C (ff_cold).

Each device gives the same figures with any number of dummy rings, since the extracted netlist at DC holds only the devices and the dummies carry no current.

The large device meets the row with room at every corner. The small device meets it with less, and its model card says why. Its emission coefficient nf of 1.028 scales ΔVBE by itself, 2.8 %. Its emitter resistance of 219 Ohm and its knee current ikf of 33 uA add more as the current rises. At the bias core's 5 uA the small device gave 10 to 13 % in an earlier run of this bench, so use the large device in a ΔVBE core. The large device has nf of 1.001, 5.4 Ohm and a knee at 386 uA.

The bench takes well under one CPU-second a corner. On the tt deck of that run, ngspice took 0.2 s for all five cells and the post script 0.05 s.
