# crispcells

crispcells is a library of matched layout primitives for the SKY130 process, written as Magic Tcl procedures. Each procedure draws its devices with Magic's own sky130 device generators and adds what they do not know: dummies, placement patterns, symmetric routing and guard rings. A low-noise CCD output front end will be laid out from these primitives alone and signed off after extraction.

The library exists because stray capacitance on weighted MiM capacitors broke the first readout ASIC of a fine-pixel CCD vertex detector. Every primitive is drawn so that such strays either scale with the unit or sit on a grounded node. The front end's plan, with the rules it must keep, is in [doc/frontend.md](doc/frontend.md), and the project's design review is in [doc/design_review.rst](doc/design_review.rst).

## What is built

| procedure | what it draws | page |
|---|---|---|
| `crispcells::pair` | two matched nfet_01v8 or pfet_01v8 transistors (lvt variants too), interdigitated in one row or common-centroid in two rows, with dummies, symmetric routing and a ring | [doc/pair.md](doc/pair.md) |
| `crispcells::ring` | a continuous psub or n-well tap ring with local interconnect and metal 1 strapping around a box | [doc/pair.md](doc/pair.md) |
| `crispcells::mos` | one multi-finger nfet_01v8 or pfet_01v8 (lvt variants too), its fingers one island between end dummies that touch its source, with routing on both sides and a ring | [doc/mos.md](doc/mos.md) |
| `crispcells::mirror` | a cascoded 1:N current mirror of the same devices, mirror and cascode devices in two rows, each unit an island between dummies with an inner node of its own, the outputs in mirror image about the input, with a ring | [doc/mirror.md](doc/mirror.md) |
| `crispcells::caparray` | weighted MiM capacitor units in one symmetric row, each with its own lead of equal length, inside a ring of dummy units and a tap ring, with grounded or floating bottom plates | [doc/caparray.md](doc/caparray.md) |
| `crispcells::switch` | an nfet or CMOS switch with a half-width dummy on each side, driven by the opposite phase to cancel charge injection, and its own clock inverter, inside tap rings | [doc/switch.md](doc/switch.md) |
| `crispcells::pnparray` | the pnp pair of a ΔVBE bias core: nine pnp_05v5 devices from the kit's fixed cells in a 3x3 common-centroid grid, one at the centre and eight around it, inside rings of dummy devices and a tap ring | [doc/pnparray.md](doc/pnparray.md) |
| `crispcells::resarray` | a string of equal res_high_po segments in one row with taps at whole segments, each tap's lower and upper parts symmetric about the row's centre where the counts allow, with dummy segments at both ends and a ring | [doc/resarray.md](doc/resarray.md) |

The library cells are listed in `cells/table.tsv`, one line a cell: the three sizes of each procedure and cells at the ends of its option ranges. The capacitor array is built as the 32:16:8:4:2:1 array and as a floating pair, each at three sizes, and the mirror at 1:4 in three nfet sizes and one pfet size. The pair, the single device and the mirror draw their rows of fingers with the same procedures, in `crispcells/rows.tcl`. The front end's bias block `fe_bias` and its preamplifier `fe_preamp` are built at schematic level, and its other blocks are not built yet. `signoff/pending` lists each part that is still open, with its reason.

Every procedure keeps these rules.

- It draws a DRC-clean cell for every value that its options accept. A DRC sweep in the tests draws each procedure across its ranges, and `signoff` checks the library cells.
- It checks every option before it draws, and refuses a missing edit cell or one that already holds geometry.
- It leaves Magic's units, snap and box as it found them.
- It gives the body a port on metal 1, which the capacitor array calls G and the pnp array C.
- Matched nets have the same diffusion and the same neighbours. The extracted capacitance of each matched net agrees with its partner's within 1 %, which the bench `paircap` holds for every pair cell.

The bench `switchinj` measures the charge that each extracted switch leaves on 1 pF when it opens, with and without its dummies. [doc/switch.md](doc/switch.md) describes it.

The bench `caparray` measures the extracted capacitor arrays: the ratio error and DNL of the three binary-weighted arrays and the match and strays of the floating pairs. [doc/capacitor_bench.md](doc/capacitor_bench.md) describes it.

The benches `mirror` and `mirrorcap` measure the extracted mirror cells: the systematic ratio error and the devices' headroom, and the capacitance match of the input unit's inner node against each output unit's. [doc/mirror_bench.md](doc/mirror_bench.md) describes them.

The bench `resarray` measures the extracted resistor arrays: the ratio error of each tap and the total resistance of the string. [doc/resarray.md](doc/resarray.md) describes it.

The benches `bias` and `bias_startup` of `signoff/frontend.toml` measure the bias block's schematic at every corner and crossing: the headroom of every device, the reference current against (kT/q) ln 8 / R, the output currents, the power and the start-up. [doc/frontend.md](doc/frontend.md) describes the block and its results.

The nine `preamp_*` benches of `signoff/frontend.toml` measure the preamplifier's schematic at every corner with the plan's source: gain and its sign, loop bandwidth and overshoot, input noise through the double sampler's band, the spike residue, the DC restore, the VCM buffer's output impedance, the output offset over 40 mismatch samples, G40 switching, headroom and power. [doc/frontend.md](doc/frontend.md) describes them.

The bench `pnparray` measures ΔVBE of each extracted pnp array with equal emitter currents in both groups, against (kT/q) ln 8 at each corner's temperature. [doc/pnparray.md](doc/pnparray.md) describes it.

## Set-up

You need a machine with the tools below on PATH and the sky130A kit under `$PDK_ROOT`. From a fresh clone, two commands do everything.

    make         # build every cell and netlist, then run sign-off
    make test    # run the tests

`make` ends with the verdict of `signoff`. `make test` is what CI runs, through `.ci/run`, which also installs the Debian and Python packages it uses.

## Tools

| tool | what the project uses it for |
|---|---|
| Magic 8.3 with the sky130A tech | draws every cell, writes GDS and the extraction records |
| Netgen | layout-versus-schematic matching, called by `signoff` |
| KLayout Python module (PyPI package `klayout`) | reads GDS in the geometry check and the capacitor bench's tests, and draws the capacitor array's plan view |
| Python 3.11 with pytest | the schematic and deck writers, the geometry check, the benches' post scripts and their tests |
| ngspice 45 | simulation, in the pair capacitance, capacitor array, switch injection, current mirror, resistor array, pnp array, bias and preamplifier benches that `signoff` runs and in the study decks in `benches/plan/` |
| xschem 3.4 with the kit's symbols | the bias block's and the preamplifier's schematics, netlisted in batch by `make schematics` |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification table and the planted faults |

`signoff` is the sign-off of this project. It is run whole as `signoff run signoff/crispcells.toml` for the library and `signoff run signoff/frontend.toml` for the front end, and its last line is the verdict. `make` runs both. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list, which is the state of the library today.

The schematic netlists of the library cells are SPICE, written by `cells/schematic.py` from the same cell table that the layout scripts read. The bias block's and the preamplifier's schematics are xschem drawings, generated by `frontend/schematic/draw.py` and `frontend/schematic/fe_preamp.py` from their groups and netlisted by xschem.

## Using the library in Magic

Start Magic with the sky130A tech, put the repository on Tcl's package path and call a procedure in an empty cell. The pair is drawn centred on the origin.

    magic -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc
    % lappend auto_path /path/to/crispcells
    % package require crispcells
    % load my_pair
    % crispcells::pair -device nfet_01v8 -w 2 -l 1 -fingers 4 -pattern common_centroid

A bad option value stops the call with an error that names the option and its allowed range, and nothing is drawn. Draw each primitive into a cell of its own and place that cell in your block, because a call into a cell that already holds geometry is refused.

## Layout of the repository

| path | contents |
|---|---|
| `crispcells/` | the Tcl package |
| `cells/` | the cell table, the build script and the schematic writer |
| `checks/` | the geometry check and its tests |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `benches/` | the pair capacitance, capacitor array, switch injection, current mirror, resistor array, pnp array, bias and preamplifier benches, their deck writers and tests, and the study decks |
| `frontend/` | the gm/ID tables, the sizing package, and the bias block's and the preamplifier's schematic generators with their committed drawings |
| `tests/` | the test runner, Tcl tests, test cases and deliberate-bug patches |
| `doc/` | user guide pages, the design review, and the capacitor array's plan view with its generator `doc/plot_caparray.py` |

Built files go to `build/` and are never committed.

## gm/ID sizing

The front end's transistors are sized from gm/ID tables of nfet_01v8, pfet_01v8 and their lvt variants at the three corners, committed in `frontend/tables/` with their generator. `make tables` rebuilds them from the kit's models, and `make schematics` builds them too. The package `frontend.sizing` sizes a device from them, and `python3 -m frontend.sizing bias` prints the bias block's starting devices at every corner. [doc/sizing.md](doc/sizing.md) describes the tables, the sizing code and the bias devices.

## Preamplifier

The preamplifier `fe_preamp` is an xschem schematic of kit symbols, written by `python3 -m frontend.schematic.fe_preamp` from its sizing in `frontend/sizing/preamp.py` and committed as `frontend/schematic/fe_preamp.sch`. `make schematics` netlists it in batch and writes its benches, which `signoff run signoff/frontend.toml` runs on the schematic until the layout exists. `python3 -m frontend.sizing preamp` prints its groups and the figures that its sizing predicts. [doc/frontend.md](doc/frontend.md) describes the circuit and its results.
