# Current mirror benches

`signoff` measures every mirror cell of `cells/table.tsv` on its extracted netlist at each corner with two benches. The bench `mirror` gives the systematic ratio error of each cell and the headroom of its devices. The bench `mirrorcap` gives the capacitance match of the units' inner nodes. `make schematics` writes the deck of `mirror`, `build/benches/mirror.sp`, from the table with `benches/mirror_deck.py`, and `benches/mirrorcap.py` reads the table when it runs, so a new mirror cell in the table is measured by both.

## The circuit

A mirror cell is a wide-swing cascoded mirror of ratio 1:N. The input unit's cascode takes the reference current at IN and passes it to the input mirror device, whose gate is IN too. Each of the N output units has the same two devices, with its mirror gate on IN and its cascode drain on OUT. A unit is the table's `-fingers` fingers of width `-w`, of length `-l` in the mirror devices and `-cascode_l` in the cascodes.

| port | function |
|---|---|
| IN | reference current in, drain of the input cascode, gates of every mirror device |
| OUT | output current, drains of the N output cascodes |
| VC | gates of every cascode |
| S | sources of every mirror device |
| B | body |

The cell also labels the inner node of each unit, which the benches probe.

| net | what it joins |
|---|---|
| X | the input cascode's source and the input mirror device's drain |
| Y1 to YN | for each output unit, its cascode's source and its mirror device's drain |

Every mirror cell is extracted with its wiring resistance as well as its capacitance (`parasitics = "rc"` in `signoff/crispcells.toml`). The resistance of S and of the drain wiring is the layout's main source of systematic ratio error, and a netlist of capacitors alone would show none.

## The ratio bench

### Bias

The deck puts each cell in the bias that a bias block would give it.

| node | bias |
|---|---|
| IN | an ideal current source feeds I_ref from the supply side: into IN from vdd for an nfet mirror, out of IN to ground for a pfet mirror |
| OUT | a voltage-controlled source copies V(IN) to OUT, so both branches see the same drain voltage |
| VC | a diode-connected copy of the cascode unit in kit devices carries I_ref with its source held 0.3 V from the rail, and its gate gives VC |
| S, B | the rail: ground for an nfet mirror, vdd for a pfet mirror |

I_ref follows the unit's size. It is a fixed current per square of the unit's longer device, chosen so that a device of 1 um length sits near gm/ID of 13 at tt, as in a bias block.

| device | current per square |
|---|---|
| nfet_01v8, nfet_01v8_lvt | 2.0 uA |
| pfet_01v8 | 0.5 uA |
| pfet_01v8_lvt | 0.25 uA |

The squares are fingers x w / max(l, cascode_l). Taking the longer device keeps the cascode out of strong inversion where it is longer than the mirror device.

The bias copy of the cascode unit sets VC. It has the cascode's size, its current and, with its source 0.3 V from the rail and its body on the rail, the cascode's body effect at that level. The cell's cascodes carry the same current from the same VC, so they put every unit's node at 0.3 V as well, at every corner and for every size. That level lies above the mirror devices' Vdsat and leaves the cascodes the rest of V(IN). A bias block for these cells needs the same thing, a VC of one cascode V_GS plus about 0.3 V from the rail, at the cascode's own current density.

The deck also holds a copy of the input unit in kit devices, with its mirror gate on the cell's IN, its cascode gate on VC and its cascode drain at V(IN). The extracted cell's devices are renumbered, so their Vdsat cannot be read. The copy sits at the same operating point and gives the Vdsat of both devices and the gm/ID of the mirror device.

### Figures

The deck prints these values of every cell at the operating point. Every voltage is taken from the rail, so that both kinds print positive values.

| printed value | what it is |
|---|---|
| `iref_ua_CELL` | the current into IN, read from a sense source |
| `iout_ua_CELL` | the current out of OUT, read from a sense source |
| `vin_v_CELL`, `vc_v_CELL` | V(IN) and VC |
| `vx_v_CELL`, `vy1_v_CELL` to `vyN_v_CELL` | X and Y1 to YN |
| `vdsat_mirror_v_CELL`, `vdsat_cascode_v_CELL` | Vdsat of the copy's mirror device and cascode |
| `gm_id_CELL` | gm/ID of the copy's mirror device |

`benches/mirror.py` reads them and prints the figures.

| figure | definition |
|---|---|
| `ratio_error_signed_pct_CELL` | 100 (I_OUT / (N I_ref) - 1) |
| `ratio_error_pct_CELL` | its magnitude, which the row `mirror_ratio_CELL` holds to 0.5 % |
| `margin_mirror_mv_CELL` | the lowest of X and Y1 to YN, less Vdsat of the mirror device |
| `margin_cascode_mv_CELL` | V(IN) less the highest of X and Y1 to YN and Vdsat of the cascode |
| `margin_mv_CELL` | the smaller of the two, which the row `mirror_margin_CELL` holds to at least 50 mV |

The ratio row allows 0.5 %. With OUT held at V(IN) the two branches see the same voltages, so the finite output resistance adds nothing, and what remains is the layout: wiring resistance, and any difference of the units' drawn geometry. The front end's bias block sets each block's current through a chain of cascoded mirrors, and the systematic errors of a chain add. At 0.5 % a mirror, a chain of three stays within 1.5 %, well inside the margin that the power budget leaves between 4.0 mW nominal and 6 mW at the worst crossing.

The margin row holds every device 50 mV into saturation, as the front end's plan asks of the devices of its bias core. A ratio error measured with a device out of saturation would not be the mirror's.

An ideal current source can force a node past the supply when the cell cannot carry I_ref. If V(IN), VC or any unit's node of a cell lies beyond the supply, the script says so and prints that cell's figures as nan, which fails its rows. A missing output file, cell or value, a value that is not a positive number, a value printed twice, a missing supply line, or a deck whose I_ref differs from the table's stops the script with an error that names it, and no figure is printed.

## The capacitance bench

The bench `mirrorcap` is a command, `python3 benches/mirrorcap.py`, which signoff runs once a corner with the extracted netlists of every mirror cell in `$SIGNOFF_NETLIST`. For each cell it copies the subcircuit with X and Y1 to YN brought out as ports, and runs an AC deck of its own in `$SIGNOFF_DIR` with the corner's models from `$SIGNOFF_HEADER`.

The deck holds one copy of each cell, with every port and every unit's node on its own source. It runs one AC analysis for each node: the first drives X of every cell with AC 1, the next Y1, and so on up to the largest ratio, with every other source at AC 0. The current of the driving source is the node's whole capacitance, Im(I) / (2 pi f) at 1 MHz. Every device is off, with IN, OUT, VC, S and B on the rail, and every unit's node sits 0.3 V from the rail, where the ratio bench finds it. The input and output cascodes then all have their drains on the rail and their sources at 0.3 V, so every unit sees the same voltages.

Each node serves one unit, so the bench compares X with the node of each output unit in turn.

| figure | definition |
|---|---|
| `cap_ff_x_CELL`, `cap_ff_yk_CELL` | the whole capacitance of X and of Yk, devices and wiring, in fF |
| `mismatch_pct_yk_CELL` | 100 \|C_X - C_Yk\| / their mean |
| `mismatch_pct_CELL` | the largest of these over the output units, which the row `mirror_cap_CELL` holds to 1.0 % |
| `wiring_ff_x_CELL`, `wiring_ff_yk_CELL` | the sum of the extracted capacitors between the node, in all its resistor pieces, and any other net |
| `wiring_mismatch_pct_yk_CELL`, `wiring_mismatch_pct_CELL` | the same comparisons of the wiring alone |

Each node sets one unit's inner pole, and a unit whose pole differs from the input's gives the mirror a pole-zero doublet and a slow settling tail in its output current. The other nets have no partner per unit. IN carries the gates of all N + 1 units besides the input cascode's drain, VC carries the gates of all N + 1 cascodes, and only OUT has the N output drains, with no input drain of its own to compare.

A missing netlist, header or variable, a cell missing from the netlist or defined twice, a cell with other ports or without X or one of Y1 to YN, a capacitor value that is not a number, a failed ngspice run, or an output value that is not a positive number or is printed twice stops the script with an error that names it, and no figure is printed.

## Running the benches outside signoff

You can run both benches on any netlist that defines the cells. The tests do this with the stand-in cells of `tests/cases/mirror/standin.spice`, hand-written from kit transistors with a few wiring capacitors. A netlist of kit devices needs the kit's models, so the included file loads them.

    printf '.lib %s tt\n.temp 27\n.include %s\n' $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice $PWD/tests/cases/mirror/standin.spice > build/cells.spice
    python3 benches/mirror_deck.py build/mirror.sp --table tests/cases/mirror/table.tsv --include $PWD/build/cells.spice --vdd 1.8
    (cd build && ngspice -b mirror.sp > run.log)
    python3 benches/mirror.py --table tests/cases/mirror/table.tsv --log build/run.log

The capacitance script takes the same inputs as options.

    printf '.lib %s tt\n.temp 27\n.param vdd=1.8\n' $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice > build/header.spice
    python3 benches/mirrorcap.py --table tests/cases/mirror/table.tsv --netlist tests/cases/mirror/standin.spice --header build/header.spice --dir build --vdd 1.8

## Results

The figures in this section come from the whole run `signoff run signoff/crispcells.toml` of 23 December 2026 on branch mirrorfix, at commit 6bf175d, which ended SIGNOFF OPEN with every mirror row met. They are read from `build/signoff/crispcells/spec/mirror/CORNER/` and `build/signoff/crispcells/spec/mirrorcap/CORNER/`.

### Reference currents

| cell | device | ratio | I_ref |
|---|---|---|---|
| mirror_nfet_small | nfet_01v8 | 1:4 | 8 uA |
| mirror_nfet_medium | nfet_01v8 | 1:4 | 8 uA |
| mirror_nfet_large | nfet_01v8 | 1:4 | 10 uA |
| mirror_pfet_medium | pfet_01v8 | 1:4 | 2 uA |
| mirror_corner_least | nfet_01v8_lvt | 1:1 | 38.4 uA |
| mirror_corner_long | pfet_01v8_lvt | 1:2 | 0.5 uA |
| mirror_corner_many | pfet_01v8 | 1:16 | 4.8 uA |
| mirror_corner_wide | nfet_01v8 | 1:3 | 1280 uA |

### Ratio error

The signed ratio error, 100 (I_OUT / (N I_ref) - 1), in %. The row holds its magnitude to 0.5 %.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | -0.0070 | -0.0062 | -0.0085 |
| mirror_nfet_medium | -0.00002 | -0.00002 | -0.00001 |
| mirror_nfet_large | +0.0028 | +0.0025 | +0.0034 |
| mirror_pfet_medium | -0.0013 | -0.0011 | -0.0016 |
| mirror_corner_least | -0.0402 | -0.0352 | -0.0486 |
| mirror_corner_long | +0.0002 | +0.0002 | +0.0002 |
| mirror_corner_many | -0.0008 | -0.0007 | -0.0011 |
| mirror_corner_wide | +0.1954 | +0.1698 | +0.2377 |

Every cell holds the row at every corner. The largest error is that of mirror_corner_wide, with 1.28 mA into IN and 3.84 mA out of OUT, which still leaves more than half the row's allowance. The S planes of metal 3 and metal 4 give the sources of all its units the same low-resistance path to the S trunks.

### Operating point

V(IN) from the rail, in V.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | 0.709 | 0.705 | 0.728 |
| mirror_nfet_medium | 0.682 | 0.671 | 0.706 |
| mirror_nfet_large | 0.664 | 0.653 | 0.688 |
| mirror_pfet_medium | 1.117 | 1.041 | 1.219 |
| mirror_corner_least | 0.698 | 0.714 | 0.696 |
| mirror_corner_long | 0.553 | 0.532 | 0.610 |
| mirror_corner_many | 0.957 | 0.892 | 1.052 |
| mirror_corner_wide | 0.766 | 0.750 | 0.799 |

VC from the rail, in V.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | 1.059 | 1.050 | 1.086 |
| mirror_nfet_medium | 1.020 | 1.009 | 1.048 |
| mirror_nfet_large | 0.983 | 0.966 | 1.017 |
| mirror_pfet_medium | 1.419 | 1.342 | 1.527 |
| mirror_corner_least | 1.031 | 1.046 | 1.030 |
| mirror_corner_long | 0.922 | 0.903 | 0.976 |
| mirror_corner_many | 1.297 | 1.238 | 1.384 |
| mirror_corner_wide | 1.087 | 1.082 | 1.107 |

X and every output unit's node lie between 0.291 and 0.300 V from the rail in every cell at every corner.

The least Vds - Vdsat, in mV. It is the mirror device's everywhere except in mirror_corner_long at tt and ss_hot, where it is the cascode's. The row asks for 50 mV.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | 169 | 146 | 200 |
| mirror_nfet_medium | 173 | 151 | 203 |
| mirror_nfet_large | 174 | 152 | 204 |
| mirror_pfet_medium | 178 | 163 | 199 |
| mirror_corner_least | 174 | 148 | 206 |
| mirror_corner_long | 150 | 118 | 210 |
| mirror_corner_many | 148 | 132 | 171 |
| mirror_corner_wide | 190 | 171 | 216 |

gm/ID of the mirror device, in 1/V.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | 13.3 | 11.8 | 16.3 |
| mirror_nfet_medium | 14.2 | 12.5 | 17.2 |
| mirror_nfet_large | 14.1 | 12.5 | 17.0 |
| mirror_pfet_medium | 13.1 | 11.4 | 16.2 |
| mirror_corner_least | 13.4 | 11.7 | 16.3 |
| mirror_corner_long | 13.2 | 12.3 | 15.7 |
| mirror_corner_many | 11.7 | 10.3 | 14.3 |
| mirror_corner_wide | 14.7 | 13.2 | 17.3 |

### Capacitance match

The worst mismatch of X against an output unit's node, in %. The row holds it to 1 %, and every cell holds it at every corner.

| cell | tt | ss_hot | ff_cold |
|---|---|---|---|
| mirror_nfet_small | 0.0069 | 0.0066 | 0.0074 |
| mirror_nfet_medium | 0.0042 | 0.0039 | 0.0044 |
| mirror_nfet_large | 0.0037 | 0.0035 | 0.0039 |
| mirror_pfet_medium | 0.0055 | 0.0053 | 0.0057 |
| mirror_corner_least | 0.0231 | 0.0223 | 0.0241 |
| mirror_corner_long | 0.0013 | 0.0012 | 0.0013 |
| mirror_corner_many | 0.0095 | 0.0092 | 0.0099 |
| mirror_corner_wide | 0.0134 | 0.0126 | 0.0143 |

The capacitances at tt, in fF, for X and for the output unit's node that differs most from it. The wiring figures are the same at every corner, since the extraction does not vary with the corner.

| cell | C_X | worst C_Yk | wiring of X | wiring of that Yk |
|---|---|---|---|---|
| mirror_nfet_small | 11.244 | 11.243 (Y2) | 3.910 | 3.909 |
| mirror_nfet_medium | 22.050 | 22.049 (Y2) | 7.439 | 7.438 |
| mirror_nfet_large | 48.500 | 48.498 (Y1) | 18.068 | 18.066 |
| mirror_pfet_medium | 16.816 | 16.815 (Y2) | 7.881 | 7.881 |
| mirror_corner_least | 16.362 | 16.358 (Y1) | 8.632 | 8.628 |
| mirror_corner_long | 91.651 | 91.650 (Y1) | 53.112 | 53.110 |
| mirror_corner_many | 5.466 | 5.465 (Y10) | 2.676 | 2.676 |
| mirror_corner_wide | 590.509 | 590.430 (Y1) | 153.994 | 153.915 |

Magic extracts the coupling of each edge to the wiring up to 8 um away (`sidehalo 8` in the kit's tech file), so a node's capacitance depends on what lies around it well beyond its nearest neighbour. Without the shields of S beside the links, the outer links look out on the row ends, and the two halves of X in an odd ratio face each other, which adds nothing to X. mirror_corner_least, whose links are long against its small devices, then misses the row at 1.22 to 1.32 % over the corners, which the planted fault `mirror_shields_deleted` in `signoff/crispcells.toml` repeats on every whole run.

## Checks against a hand calculation and the schematic

`benches/test_mirror.py` checks each kind of figure at one point against a second source, tightly enough to catch a factor of 2 or a swapped sign. The figures below are from its run of 23 December 2026 on branch mirrorfix, at commit 6bf175d.

| check | result |
|---|---|
| mirror_nfet_medium at tt, extracted against its schematic `build/schematic/mirror_nfet_medium.spice`, both with the kit's models | I_OUT / I_ref is 3.999999 extracted and 4.000000 on the schematic, the ratio errors -0.00002 % and 0.0000 %, V(IN) 0.6816 V and 0.6814 V. The test requires the gain within 0.5 % of N, the errors within 0.1 % of each other and V(IN) within 2 mV. |
| the stand-in `mirror_nfet_wider`, whose output fingers are 1 % wider than its input fingers | +1.13 % against the hand figure of +1 %, where the test allows 0.2 %. The kit's model gives a single 5.05 um finger 1.15 % more current than a 5 um one at the same bias, as an ngspice run of the two fingers alone at tt shows. |
| X of mirror_nfet_medium, extracted, against the hand sum of its 20 capacitors | 7.4391 fF by hand, 7.4391 fF from the AC deck on the netlist without its devices, and 22.0501 fF with them. The test requires 1 %. |

`signoff sim signoff/crispcells.toml mirror --schematic --corner tt` runs the same deck on every schematic. Every ratio error is within 2e-9 % of zero there, since the schematic's units are equal and have no wiring.

The post scripts' own tests use the logs in `tests/cases/mirror/`: values just past and just inside each row, the worst unit's node and device in both orders, an operating point beyond the supply and one just inside it, and missing, garbled, non-positive, repeated and stale values. The capacitance script's tests run it on `tests/cases/mirror/capacitors.spice`, cells of capacitors alone in which one output unit's node lies just past or just inside 1 % from X, with either net the larger and the worst unit early or late in the cell.
