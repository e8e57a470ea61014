# Analog switch

## The switch

`crispcells::switch` draws an analog switch from A to B into the cell you are editing, with its own clock inverter. The nfet switch is one nfet_01v8 driven by CLK. The CMOS switch adds a pfet_01v8 of the same width and length in parallel, driven by CLKB, the inverse of CLK. CLK high closes the switch.

Each switch device has two dummies of half its width and the same length, one on A and one on B. A dummy's source and drain are both on the net beside it, and its gate is on the opposite phase: CLKB for the nfet's dummies and CLK for the pfet's. When the switch opens, its channel charge leaves through both ends, about half through each, and the dummy on each end turns on and draws the same charge back. The two overlaps of a dummy match the one overlap of the switch on that end, so the clock's feedthrough cancels too.

The inverter that makes CLKB is drawn in the cell. Its nfet is half the switch's width and its pfet the switch's width, both 0.15 um long. The nfet's dummies, on CLKB, turn on one inverter delay after the nfet switch turns off, so they take their charge from A and B and none of it through the switch. The pfet's dummies, on CLK, turn on one inverter delay before the pfet switch turns off, while B is still joined to A, so part of the charge that they draw comes through the pfet switch.

Every device is a single finger from Magic's sky130 generator. The nfets sit in one row, left to right the A dummy, the switch, the B dummy and the inverter's nfet. The pfets sit in a row above, in an n-well with its own n-tap ring, in the same order for the CMOS switch and with the inverter's pfet alone for the nfet switch. A metal 1 strap across each dummy joins both of its diffusions to the switch's end beside it. CLK runs on metal 1 buses below the nfet row and above the pfet row, and CLKB on buses between the rows. Metal 2 links carry CLK and CLKB between the rows, to the right of the inverter. A p-tap ring surrounds the whole switch.

A clock wire beside A or B couples its whole swing onto that node, as a gate overlap does. So the metal 2 trunks of A and B cross every bus beside their rows, and each crosses as many CLK as CLKB buses. The wiring then couples each of them to both phases alike, and its feedthrough cancels as the dummies' does. The links keep at least 1 um from the trunks for the same reason.

### Options

| option | allowed values | default |
|---|---|---|
| `-kind` | nfet or cmos | required |
| `-w` | width of each switch device, 0.84 to 20 um on a 0.02 um grid | required |
| `-l` | length of the switch devices and their dummies, 0.15 to 2 um on a 0.01 um grid | required |
| `-dummies` | 1 draws the dummies, 0 leaves them out | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The width floor and grid keep each dummy's half width at the kit's 0.42 um or more and on the 0.01 um grid. `-dummies 0` exists only so that the bench can compare a switch with the same switch without dummies. Don't use it in a circuit.

A value outside these ranges stops the call with an error that names the option and its range, and nothing is drawn. The call keeps the rules of [the pair](pair.md): it draws into an empty cell that you have loaded, and leaves Magic's units, snap and box as they were.

### Ports

| port | net | where |
|---|---|---|
| A | one end of the switch | metal 2 trunk left of the A dummies |
| B | the other end | metal 2 trunk right of the B dummies |
| CLK | the clock, high for on | metal 2 link at the right |
| VDD | the n-well and the inverter's pfet source | metal 1, bottom side of the n-tap ring |
| VSS | the p-substrate and the inverter's nfet source | metal 1, bottom side of the p-tap ring |

CLKB has no port.

### Tcl's own switch

The procedure's name is also the name of Tcl's `switch` command, and inside the namespace `crispcells` it hides that command. A call whose first word is one of Tcl's options (`--`, `-exact`, `-glob`, `-regexp`, `-nocase`, `-matchvar`, `-indexvar`) or no option name at all goes on to Tcl's `switch`, with its `break`, `continue` and `return`, so the library's own procedures keep working. In new code inside the namespace, write `::switch`.

## Library cells

The library holds each kind at three sizes, all 0.15 um long, and five more cells for the bench and the ends of the option ranges.

| cell | options | area (um2) |
|---|---|---|
| switch_nfet_small | nfet, w 1 | 114.0 |
| switch_nfet_medium | nfet, w 4 | 188.8 |
| switch_nfet_large | nfet, w 20 | 587.8 |
| switch_cmos_small | cmos, w 1 | 114.0 |
| switch_cmos_medium | cmos, w 4 | 188.8 |
| switch_cmos_large | cmos, w 20 | 587.8 |
| switch_nfet_medium_bare | nfet, w 4, `-dummies 0` | 188.8 |
| switch_cmos_medium_bare | cmos, w 4, `-dummies 0` | 188.8 |
| switch_corner_least | nfet, w 0.84, l 0.15 | 110.0 |
| switch_corner_most | cmos, w 20, l 2 | 849.5 |
| switch_corner_long_bare | nfet, w 0.84, l 2, `-dummies 0` | 158.9 |

The areas are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources. The nfet switch leaves the pfet row to the inverter's pfet, which is as wide as the switch, so both kinds of one size have the same outline.

### Sizes for the front end

The restore switch ties IN, on the 20 pF coupling capacitor, to its level for the 65 ns of PHI_RESTORE. The double sampler's clamp and sample switches each load 1 pF for 65 ns or more. Use switch_nfet_large for the restore switch and switch_nfet_medium for the double sampler's switches, on nodes near a third of the supply. The on-resistances below give time constants of at most 2.3 ns for the restore switch and 0.6 ns for the double sampler's, at every corner and at the slow and cold crossing.

At the common mode a CMOS switch conducts far less at the slow and cold crossing. There switch_cmos_large on 20 pF has a time constant of 49 ns, and switch_cmos_medium on 1 pF one of 18 ns, which leaves 2.8 % of a step after 65 ns. A switch node at 0.9 V, such as the VCM buffer's output that the plan returns IN to, needs devices of a lower threshold, which this procedure does not draw. Use the small cells where the load is a few hundred femtofarads or less.

The on-resistance is `ron_ohm_CELL` of the bench below, at the cell's level in the bench. The corners are those of `signoff run signoff/crispcells.toml`, and the crossing (ss, 1.71 V, -50 C) is `signoff sim signoff/crispcells.toml switchinj --corner ss_hot --at temp=-50`, both run on the committed sources.

| cell | level | tt (ohm) | ss_hot (ohm) | ff_cold (ohm) | ss, 1.71 V, -50 C (ohm) |
|---|---|---|---|---|---|
| switch_nfet_small | vdd/3 | 1843 | 3010 | 1049 | 2389 |
| switch_nfet_medium | vdd/3 | 398 | 593 | 215 | 478 |
| switch_nfet_large | vdd/3 | 75 | 113 | 39 | 88 |
| switch_cmos_small | vdd/2 | 11023 | 19384 | 5748 | 171940 |
| switch_cmos_medium | vdd/2 | 1977 | 3674 | 953 | 18094 |
| switch_cmos_large | vdd/2 | 347 | 591 | 169 | 2460 |

## Charge injection

`signoff` runs the bench `switchinj` on the extracted netlist of every switch cell at each corner. `make schematics` writes its deck, `build/benches/switchinj.sp`, from `cells/table.tsv` with `benches/switchinj_deck.py`, so a switch cell added to the table is measured with no other edit.

### The deck

Each cell has A on an ideal source and B on an ideal 1 pF to ground, the double sampler's capacitor. An nfet switch sits at a third of the supply, where it conducts at every corner, and a CMOS switch at half the supply, the front end's common mode. The switch starts on, with CLK at the supply and B at A's level. CLK then falls to 0 V in 100 ps, starting at 1 ns. The charge that the switch leaves on B is 1 pF times the change of B from 0.9 ns to 11 ns, by which time the inverter and B have settled.

A second copy of each cell, held on, has B on a source 1 mV below A, and its on-resistance is 1 mV over the current. Every run uses one ngspice thread.

`benches/switchinj.py` reads the deck's output and prints the ratio for every cell whose twin with `-dummies 0` is in the table.

| figure | printed by | what it is |
|---|---|---|
| `charge_fc_CELL` | the deck | the charge left on B in fC, negative for electrons |
| `ron_ohm_CELL` | the deck | the on-resistance |
| `ratio_CELL` | the post script | \|charge of CELL\| / \|charge of its twin without dummies\| |

The ratio counts a charge of either sign, so dummies that overshoot and leave charge of the other sign count as much as those that fall short. A missing output file, cell or figure, a value that is not a finite number, an on-resistance that is not positive, a figure printed twice, a twin that leaves no charge or a table with no twins stops the script with an error that names it, and no figure is printed.

### The rows

The double sampler's LSB is 2 mV on 1 pF, 2 fC. Each of its clamp and sample switches may leave a quarter of that, 0.5 fC, so that the two together stay within half an LSB. The rows hold the ratio of each medium cell to that budget over the largest charge its bare twin leaves at any corner.

| row | figure | max | bare twin's largest charge |
|---|---|---|---|
| `switch_inj_switch_nfet_medium` | `switchinj.ratio_switch_nfet_medium` | 0.16 | 3.1 fC |
| `switch_inj_switch_cmos_medium` | `switchinj.ratio_switch_cmos_medium` | 0.36 | 1.4 fC |

In the bare CMOS switch the pfet's holes cancel part of the nfet's electrons, so it leaves less than half the bare nfet's charge and its row allows a larger fraction.

### Results

The charges below, in fC, are from `signoff run signoff/crispcells.toml`, run on the committed sources, and the crossing's from the `signoff sim` run above.

| cell | tt | ss_hot | ff_cold | ss, 1.71 V, -50 C |
|---|---|---|---|---|
| switch_nfet_small | +0.044 | +0.038 | +0.041 | +0.036 |
| switch_nfet_medium | +0.192 | +0.164 | +0.224 | +0.167 |
| switch_nfet_large | +1.303 | +1.107 | +1.689 | +1.056 |
| switch_cmos_small | +0.078 | +0.085 | +0.056 | +0.083 |
| switch_cmos_medium | +0.220 | +0.192 | +0.241 | +0.220 |
| switch_cmos_large | +1.126 | +1.082 | +1.143 | +1.003 |
| switch_nfet_medium_bare | -2.905 | -2.670 | -3.138 | -2.490 |
| switch_cmos_medium_bare | -1.112 | -0.939 | -1.373 | -1.068 |
| switch_corner_least | +0.024 | +0.008 | +0.030 | +0.009 |
| switch_corner_most | +0.800 | +0.699 | +0.911 | +0.766 |
| switch_corner_long_bare | -4.438 | -4.236 | -4.574 | -3.577 |

| ratio | tt | ss_hot | ff_cold | ss, 1.71 V, -50 C |
|---|---|---|---|---|
| `ratio_switch_nfet_medium` | 0.066 | 0.061 | 0.071 | 0.067 |
| `ratio_switch_cmos_medium` | 0.197 | 0.204 | 0.176 | 0.206 |

With its dummies a medium switch leaves at most 0.24 fC, an eighth of an LSB. What remains is positive, because the dummies' gates and contacts add wiring capacitance from B to CLKB, and CLKB rises as CLK falls. In signoff's extracted switch_nfet_medium, B couples to CLKB with 0.43 fF and to CLK with 0.30 fF, where the bare twin has 0.24 fF and 0.30 fF. On 20 pF the large switches leave less than 0.1 mV.

### Hand check

`benches/test_switchinj.py` compares the extracted switch_corner_long_bare, from `signoff extract`, with half its channel charge, W L Cox (Vgs - Vth) / 2. Its 2 um gate makes the channel the main part of the charge. The test reads toxe, 4.148 nm, and epsrox, 3.9, from the kit's model card `libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__tt.pm3.spice`, which give Cox = 8.325 fF/um2. It reads Vth from a `.op` of the kit's device at the bench's point, with source and drain at 0.6 V, the gate at 1.8 V and the body at 0 V, which gives 0.7018 V. Half the channel charge is then 0.84 x 2 um x 8.325 fF/um2 x (1.2 - 0.7018 V) / 2 = 3.484 fC.

The bench's deck on the extracted cell at tt gives -4.438 fC, 1.27 times the estimate in size. CLK's edge also reaches B through the gate's overlap and fringe capacitance, which the estimate leaves out, so the test accepts 0.9 to 1.5 times the estimate. The same netlist with a second switch device in parallel gives 8.709 fC, and with the switch at half its width 2.393 fC, and the test confirms that both fail.

## Geometry check

`checks/geometry.py` reads each switch cell's extraction records and GDS, and tells the devices apart by their nets.

- The inverter is an nfet from VSS and a pfet from VDD, both gated by CLK, whose drains share one inner net, CLKB. The nfet is half the table's w and the pfet the table's w, both 0.15 um long.
- The nfet switch runs from A to B with its gate on CLK, and for the CMOS kind a pfet switch runs from A to B with its gate on CLKB. Each has the table's w and l.
- Beside each switch device lies one dummy of its kind on A and one on B, with source and drain on that net and the gate on the opposite phase, half the table's w and the table's l. Each sits in its switch's row, on the side of the switch where its own port is. A cell with `-dummies 0` must have no dummy.
- A closed p-tap ring surrounds the nfets and a closed n-tap ring in n-well the pfets.
- No device belongs to none of these parts.

Sizes are compared to half a step of the extraction grid, 2.5 nm. A shorted device with its gate on the wrong phase, a missing or extra dummy, or a missing or garbled file fails, and the message names the cell and the device.

The planted fault `switch_dummy_deleted` of `signoff/crispcells.toml` deletes the B dummy of switch_nfet_medium after it is drawn, and `signoff` requires the check to report it.
