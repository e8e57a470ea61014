# gm/ID sizing

You size the front end's transistors by hand from gm/ID tables of the kit's four core devices at the three corners of the specification. The tables are committed in `frontend/tables/`, and the Python package `frontend.sizing` reads them, sizes a device for a drain current and a gm/ID, gm or Vdsat, and gives its operating point at every corner. The bias block's starting devices are sized with it below.

## The tables

Each table holds one device at one corner. An ngspice sweep runs the device as a single finger of fixed width, with its body on its source, and steps the gate from 0 to the corner's supply with the drain at half the supply.

| setting | value |
|---|---|
| devices | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt |
| lengths | 0.15, 0.25, 0.5, 1 and 2 um; pfet_01v8_lvt, whose kit minimum is 0.35 um, at 0.35, 0.5, 1 and 2 um |
| width | 2 um, one finger (nf 1), in the middle of the kit's 1 to 3 um width bin |
| Vgs | 0 to the supply in 10 mV steps |
| Vds | half the supply, 0.900 V at tt, 0.855 V at ss_hot and 0.945 V at ff_cold |
| corners | tt (tt, 1.80 V, 27 C), ss_hot (ss, 1.71 V, 85 C), ff_cold (ff, 1.89 V, -50 C) |
| models | `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt, ss or ff |
| numbers | 4 significant digits |

The resistor and capacitor corners of ss_hot and ff_cold do not touch a transistor, so the sweep loads only the process section. For a pfet the table gives Vsg, Vsd and Vdsat as positive values.

A file is named after its device and corner, such as `frontend/tables/nfet_01v8_tt.csv`. Its first line says that it is generated and by which command, and its second line names the device, the corner and the sweep's bias. The rows follow, one for each length and Vgs.

| column | what it is | unit |
|---|---|---|
| `l_um` | gate length | um |
| `vgs_v` | gate-source voltage | V |
| `gm_id_per_v` | gm / ID | 1/V |
| `id_per_w_ua_per_um` | ID / W | uA/um |
| `gm_gds` | gm / gds, the intrinsic gain | |
| `ft_ghz` | gm / (2 pi Cgg) | GHz |
| `cgg_per_w_ff_per_um` | Cgg / W | fF/um |
| `vdsat_v` | the model's vdsat | V |

ID, gm, gds and vdsat are the model's operating-point values. Cgg is the derivative of the model's gate charge with Vgs, taken as a central difference over the two neighbouring steps, plus the three overlap capacitances. That sum is what an AC run measures at the gate. The model's own `cgg` parameter falls short of it by up to 15 % at L 0.5 um and a |Vgs| of 0.9 V for three of the four devices, so the tables do not use it. gm and gds are taken at the model's inner nodes. The kit puts a source resistance of `nrs` (0.14 / w squares) times the model's sheet resistance in series, 34 Ohm in a 2 um nfet finger and 117 Ohm in a pfet finger. It lowers the terminal gm by about 1 % at 0.3 mS in an nfet finger or 0.1 mS in a pfet finger.

## Rebuilding the tables

`make tables` writes the decks and their output to `build/tables/sweep/` and the tables to `build/tables/`. It runs one ngspice a corner, two at a time, each on one thread, and reports the CPU time it used. A build from a clean folder takes less than half a CPU-minute. `make schematics`, and so `make` and CI, build the tables too.

    make tables
    cp build/tables/*.csv frontend/tables/

A fresh build is byte for byte the same as the committed tables. The test `test_fresh_build_equals_the_committed_tables` holds them equal, and so does this entry of `signoff/frontend.toml`.

    [[rebuilt]]
    committed = "frontend/tables/*.csv"
    built = "build/tables/*.csv"

When you change the sweep in `frontend/sizing/sweep.py` or its settings in `frontend/sizing/kit.py`, rebuild the tables, copy them and commit them with the change.

## Sizing a device

You give the device, its drain current, its length and one budget of gm/ID, gm or Vdsat. The sizing code chooses W at tt and then evaluates ss_hot and ff_cold with the same W, L and drain current.

    from frontend.sizing import Tables, size
    tables = Tables("frontend/tables")
    sized = size(tables, "nfet_01v8_lvt", 2.5e-6, 2.0, gm_id=15)
    sized.width, sized.fingers, sized.finger_width      # 3.42, 2, 1.71
    sized.points["ss_hot"].gm_id                         # 13.4

Currents are in A, lengths and widths in um, and every value of a `Point` in SI units. The same sizing is on the command line.

    python3 -m frontend.sizing device nfet_01v8_lvt --current 2.5e-6 --length 2 --gm-id 15

It prints W, L and the fingers, then ID, gm/ID, gm, gds, Cgg, fT, Vdsat and Vgs at each corner.

### How the size is found

1. At tt, the code finds the Vgs at which the table meets the budget. gm/ID of pfet_01v8 has a local rise in moderate inversion, so a gm/ID can be met at up to three Vgs. The code takes the highest, which is the smallest device.
2. W is the drain current over ID/W at that Vgs. The code splits W into an even number of fingers, or a multiple of four if you give `step=4`, on a 0.01 um grid, whose width lies nearest the tables' 2 um. A finger is at least 1.2 um and at most the finger width limit, 4 um unless you give another, and a device has at most 32 fingers, the limits of `crispcells::mos`.
3. At each corner, the code finds the Vgs at which the table gives the drawn device's ID/W, and reads every other column there.

A length between two of the tables' is interpolated in log L between the lengths on either side, at equal ID/W times L. Both lengths are then at nearly the same inversion level, which follows the threshold's shift with length far better than equal Vgs does.

### When sizing stops

Every stop raises `SizingError` with a message that names the device, the corner and the length, and the table file where one is involved.

| case | message |
|---|---|
| gm/ID above the weak-inversion limit | `gm/ID ... is above the weak-inversion limit at tt` |
| gm/ID below the strong-inversion end, or Vdsat outside the table | `... is below the strong-inversion end`, `... is above the largest` |
| a length outside the tables | `length ... um is outside the table of ...` |
| W under two (or four) 1.2 um fingers, or over 32 fingers at the limit | `narrower than two 1.2 um fingers`, `needs more than 32 fingers` |
| a finger step other than 2 or 4 | `finger step ... is not 2 or 4` |
| a drawn ID/W outside another corner's table | `ID/W ... at ss_hot ... is outside the table's ...` |
| a missing, garbled or out-of-order table | the file, its line and what is wrong |

The weak-inversion limit is the largest gm/ID at tt whose ID/W every corner's table holds. At Vgs 0 the hot corner carries more subthreshold current than the typical one, so its table begins at a higher ID/W. For nfet_01v8 at L 0.5 um, ss_hot's table begins at 1.42e-6 uA/um against tt's 7.6e-8 uA/um, and the limit is 26.55 against the tt table's own largest value of 26.57.

## Accuracy

A table point agrees with a direct operating point and AC run of the same device at the same bias within the rounding to 4 digits. The test `test_table_point_matches_a_direct_operating_point` runs both points below and fails past 0.2 %, or 1 % for Cgg and fT.

| point | ID/W (uA/um) | gm/ID (1/V) | gm/gds | Cgg/W (fF/um) | fT (GHz) | Vdsat (V) |
|---|---|---|---|---|---|---|
| nfet_01v8, tt, L 0.5 um, Vgs 0.6 V, table | 0.3225 | 21.31 | 145.6 | 2.722 | 0.4017 | 0.05471 |
| the same, direct run | 0.3225 | 21.31 | 145.6 | 2.723 | 0.4017 | 0.05471 |
| pfet_01v8_lvt, ss_hot, L 1 um, Vsg 0.8 V, table | 3.393 | 5.182 | 60.06 | 5.456 | 0.5129 | 0.3438 |
| the same, direct run | 3.393 | 5.182 | 60.06 | 5.456 | 0.5129 | 0.3438 |

A sized device drawn as its fingers keeps its budget. The test `test_sized_devices_meet_their_budget_in_a_direct_run` forces each device's drain current at tt, lets a high-gain loop hold its drain at the tables' Vds, and compares the Vgs and gm/ID that result with the sizing's. It fails past 15 mV or 3 %.

| device | fingers x width (um) | L (um) | ID (uA) | Vgs error (mV) | gm/ID error |
|---|---|---|---|---|---|
| core_source, pfet_01v8_lvt | 8 x 2 | 2 | 5 | 0 | 0.0 % |
| amplifier_input, nfet_01v8_lvt | 2 x 1.71 | 2 | 2.5 | +1 | -0.4 % |
| nfet_mirror, nfet_01v8 | 4 x 1.24 | 2 | 2.5 | +2 | -2.6 % |
| pfet_mirror, pfet_01v8 | 6 x 2.23 | 1 | 2.5 | +4 | +0.2 % |
| pfet_01v8, sized by Vdsat 0.15 V | 10 x 1.86 | 0.7 | 20 | +3 | +0.1 % |
| nfet_01v8, sized by gm 600 uS | 4 x 1.61 | 0.35 | 50 | -9 | -1.0 % |

The pfet_01v8_lvt devices at 2 um fingers agree exactly, because their fingers are the tables' own width and length.

The largest errors come from fingers narrower than the tables' 2 um and from Vgs between two of the tables' lengths. The sweep runs at half the supply, so gm/gds and ID at your own Vds differ from the tables' where the device's Vds is far from it.

## Bias block devices

The devices of `fe_bias` are listed in `frontend/sizing/bias.py`, with the primitive groups that draw them. Each gives its kit device, drain current, length, gm/ID at tt and finger step. [frontend.md](frontend.md) describes the circuit.

| device | role |
|---|---|
| core_source | the pfet_01v8_lvt current source of each core branch, and the feeds of the mirror lines at its current density |
| amplifier_input | one side of the loop amplifier's nfet_01v8_lvt input pair, half of a 5 uA tail |
| amplifier_load | one side of the amplifier's pfet mirror load |
| mirror_feed, cascode_feed | copies of a core source that feed the nfet mirror line and its cascode bias |
| nfet_mirror | one unit of the nfet mirrors' lower row, also the amplifier's tail and the pfet cascode bias sink |
| pfet_mirror | one unit of the pfet mirrors' upper row |

The nfet mirror units run at gm/ID 17 and a step of four fingers, which puts their 2.5 uA in four fingers of 1.24 um. The pfet mirror units run at gm/ID 16, which puts their 2.5 uA in six fingers of 2.23 um. They sit near weak inversion because fe_preamp's reference inputs leave each pfet output only about 290 mV for its mirror device and its cascode at 1.71 V. Every mirror on one input line has the same unit, so the input current splits evenly. The cascode rows use the units' fingers at their own length, 1 um for the nfet and 0.5 um for the pfet.

`python3 -m frontend.sizing bias` sizes them from the committed tables and prints W, L, fingers, ID, gm/ID, Vgs and Vdsat at each corner, and the largest Vdsat of each device with its corner. It then checks each group of the block against its sized device: the finger width must be the sized one, the fingers a whole multiple of the sized count, and the length the budget's. It names every group that differs and exits with 1. The headroom itself is the operating-point bench's, which measures Vds at every corner and crossing.

## Preamplifier devices

The preamplifier's devices are listed in `frontend/sizing/preamp.py`, with its budgets, its primitive groups and the figures that its sizing predicts. `python3 -m frontend.sizing preamp` prints them, and `frontend/test_preamp.py` holds the pair's gm, the x5 stage's gain-bandwidth and its front's noise density within 10 % of a simulation of the schematic. [frontend.md](frontend.md) describes the circuit, its sizes and its results.

## Tests

`tests/run` runs the tests in `frontend/` with pytest. They cover the sweep's deck and the reading of its output, with a missing kit and garbled output, and the table reader on the cases in `tests/cases/gmid/`, each a table with one fault. They also size devices at each limit, from just inside to just outside, and compare the tables and sized devices with direct ngspice runs as above. `frontend/test_bias.py` tests the four-finger step and the check of the bias block's groups, with each kind of difference.
