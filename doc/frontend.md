# CCD front end

The bias block `fe_bias` and the preamplifier `fe_preamp` are built at schematic level, and the other blocks are not built yet. This page holds the front end's design as planned, the rules that the design must keep, and the two blocks as built. The specification rows and every block stand open in `signoff/pending`.

## Signal chain

The CCD's source follower drives IN through an external 20 pF coupling capacitor. A DC-restore switch ties IN to VCM during the reset level. The chain is a preamplifier with gains of 5 and 40, a second-order gm-C low-pass filter and a switched-capacitor double sampler, which drives the differential input of a 7-bit ADC.

| block | cell | design |
|---|---|---|
| bias | fe_bias | PTAT current from a 1:8 pnp pair and a res_high_po resistor, with start-up, distributed by cascoded mirrors |
| preamplifier | fe_preamp | two non-inverting stages, x5 then x1 or x8, whose strings' feet a VCM buffer in the block drives; the x1/x8 stage's gain chosen by steering the tails of its two input pairs |
| low-pass filter | fe_lpf | fully differential gm-C filter with degenerated gm cells, set to 30 MHz with Q near 0.707 |
| double sampler | fe_cds | fully differential switched-capacitor stage with 1 pF MiM capacitors and a folded-cascode OTA |
| top | ccd_frontend | the four blocks with guard rings around the input pair and the OTAs |

## Ports

| port | direction | function |
|---|---|---|
| VDD | supply | 1.8 V, from 1.71 V to 1.89 V |
| VSS | supply | ground and substrate |
| IN | input | CCD output through the coupling capacitor; it falls with charge, so the signal level lies below the reset level |
| VCM | input | 0.9 V common-mode reference, fed through 1 kOhm with 10 pF to ground in the benches |
| G40 | input | gain select, low for x5 and high for x40 |
| PHI_RESTORE | input | DC restore of IN to VCM, high during the reset level |
| PHI_CLAMP | input | clamp phase of the double sampler, high during the reset level |
| PHI_SAMPLE | input | signal phase of the double sampler, high during the signal level |
| OUTP, OUTN | output | differential output to the ADC; OUTP - OUTN is zero for no charge and rises with charge |

## Rules for the design

### Output polarity

The ADC reads OUTP - OUTN from zero up to its full scale, so the output must rise with charge. The double sampler subtracts the signal sample from the reset sample to give that sign. The gain benches apply a falling step on IN, the way charge moves it, and compute the gain as (OUTP - OUTN) divided by the fall of IN. A negative gain fails the row by itself, whatever its size. The linearity benches still apply test pulses of both signs, because they test the front end's own range.

### Feedback string and VCM

The foot of the preamplifier's feedback string must not return to the VCM port itself. The 1 kOhm in series with that port carries the string current, so the pin moves with the signal and the gain falls. A 40 kOhm string then gives a gain of 20 at the x40 tap. A string long enough to hold the gain error within 5 % raises the tap's source resistance until its thermal noise alone breaks the noise row.

The string's foot is therefore driven by an on-chip VCM buffer in fe_preamp. Its output impedance must stay small against the x40 tap resistance up to the filter corner. Its noise and power belong in the budgets before the preamplifier is sized, and so does the thermal noise of the string's x40 tap, which the noise budget of the plan leaves out.

`benches/plan/feedback_string_vcm.sp` shows both effects with an ideal amplifier. The figures are in the design review.

## Bias block

`fe_bias` makes a PTAT reference current from a 1:8 pnp pair and a res_high_po resistor, and hands a cascoded copy of it to each block of the front end. It is drawn in xschem with the kit's symbols, and every device group in it is one crispcells primitive with the dummies that the primitive adds. It has no layout yet, so its benches run on the schematic.

### The circuit

The core has two branches, each fed by one side of a pfet_01v8_lvt pair. Branch A runs through a string of seven res_high_po segments into the single pnp. Branch B runs through a string of eight segments into the eight pnps, so it holds one segment more at its foot. An nfet_01v8_lvt loop amplifier compares the tap three segments above the single pnp (SENSE_A) with the tap four segments above the eight pnps (SENSE_B), and drives the gates of the core's pfet sources (VG). With the taps equal, the extra segment carries ΔVBE, and each branch carries (kT/q) ln 8 / R. This is the fix of finding 2 of the design review: no diode-connected pfet stands above a pnp, so the core works at 1.71 V.

The three segments below each tap lift the amplifier's inputs, so its tail keeps its headroom at 85 C, where VBE falls. The four segments above each tap lift both branches to the same level near 1.05 V at tt, so the two core sources see the same Vds, and the start-up circuit has a level well above its inverter's threshold.

The start-up circuit is an inverter on BRANCH_A and an nfet injector on VG. While the core carries no current, BRANCH_A is low, the inverter's output START is high, and the injector pulls VG down until the core conducts. In operation START is at ground and the injector is off.

A third pfet_01v8_lvt source on VG feeds the nfet mirror line through seven segments, which lift its drain to the core branches' level. Without them its larger Vds copies the core current 2 to 4 % high. The nfet line's cascoded mirrors sink the pfet mirror line's input and one output, SAMPLER_SINK. The pfet line's cascoded mirrors source the other five outputs. Each line's cascode gate is set by a diode-connected copy of a cascode unit whose source sits a few segments from the rail at half the core current. The inner nodes of each mirror then sit that many segments' drop from its rail, which follows the mirror devices' Vdsat with temperature. On the nfet line the drop is ten segments, five times ΔVBE or about 270 mV at tt.

The pfet line takes a lower drop, for its outputs to fe_preamp. Each of that block's reference inputs is a diode stacked on a mirror unit's diode, which sits highest at -50 C, so at 1.71 V a pfet output keeps only about 290 mV for its mirror device and its cascode. The pfet mirror units therefore run near weak inversion, at gm/ID 16 in six fingers, and the pfet cascode diode's source sits seven segments below VDD, about 195 mV at tt. That splits the room between the two devices at -50 C, where it is least, and leaves the cascode more at 85 C. The block serves the stacked input as fe_preamp draws it, because a draft of the preamplifier with its inputs at one Vgs raised the x40 spike residue at ss_hot past its row.

### Ports

| port | direction | current at tt | use |
|---|---|---|---|
| VDD | supply | | 1.71 V to 1.89 V |
| VSS | supply | | ground and substrate |
| PREAMP_FIRST | sources | 10 uA | x5 stage of fe_preamp |
| PREAMP_SECOND | sources | 10 uA | x1 or x8 stage of fe_preamp |
| VCM_BUFFER | sources | 10 uA | VCM buffer of fe_preamp |
| FILTER | sources | 10 uA | fe_lpf |
| SAMPLER_SOURCE | sources | 10 uA | nfet tail of the fe_cds OTA |
| SAMPLER_SINK | sinks | 10 uA | pfet sources of the fe_cds OTA |

Each output is twice the core's branch current, so every output is PTAT too. Mirror it up in the receiving block with a diode of your own. The three outputs to fe_preamp hold their current at that block's reference inputs, whose voltage the results give at every corner and crossing. Keep the input of a new receiving block no higher than those.

### Devices

The groups and their sizes are in `frontend/sizing/bias.py`. `python3 -m frontend.sizing bias` sizes the devices from the gm/ID tables, as [sizing.md](sizing.md) describes, and fails if a group draws other fingers, widths or lengths than its sized device. Every segment is 1.41 um wide and 46 um long, 10.87 kOhm at tt.

| group | primitive | options | role |
|---|---|---|---|
| pnp | pnparray | `-device pnp_05v5_W3p40L3p40` | the core's pnp pair, one unit in the centre and eight around it |
| core_resistor | resarray | `-width 1.41 -length 46 -segments 8 -taps 1 4` | one segment across ΔVBE over the eight pnps, then the level shift and the headroom segments |
| shift_resistor | resarray | `-width 1.41 -length 46 -segments 7 -taps 3` | the level shift and the headroom segments over the single pnp |
| core_sources | pair | `-device pfet_01v8_lvt -w 2 -l 2 -fingers 8 -pattern interdigitated` | the two core branches' current sources |
| amplifier_input | pair | `-device nfet_01v8_lvt -w 1.71 -l 2 -fingers 2 -pattern common_centroid` | input pair, SENSE_B on the mirror side |
| amplifier_load | pair | `-device pfet_01v8_lvt -w 2 -l 2 -fingers 4 -pattern interdigitated` | pfet mirror load, its output driving the core sources |
| amplifier_tail | mos | `-device nfet_01v8 -w 1.24 -l 2 -fingers 8` | tail current source, two nfet mirror units |
| mirror_feed | mos | `-device pfet_01v8_lvt -w 2 -l 2 -fingers 8` | feeds the nfet mirrors' input |
| feed_resistor | resarray | `-width 1.41 -length 46 -segments 7 -taps 1` | lifts the feed's drain to the core branches' level |
| ncascode_feed | mos | `-device pfet_01v8_lvt -w 2 -l 2 -fingers 4` | feeds the nfet cascode bias |
| ncascode_diode | mos | `-device nfet_01v8 -w 1.24 -l 1 -fingers 4` | copy of a cascode unit that sets NCASCODE |
| ncascode_resistor | resarray | `-width 1.41 -length 46 -segments 10 -taps 5` | lifts the diode's source by five times ΔVBE |
| sink_pmirror | mirror | `-device nfet_01v8 -w 1.24 -l 2 -cascode_l 1 -fingers 4 -ratio 5` | sinks the five pfet mirrors' inputs |
| sink_sampler | mirror | `-device nfet_01v8 -w 1.24 -l 2 -cascode_l 1 -fingers 4 -ratio 4` | sinks 10 uA from SAMPLER_SINK |
| pcascode_sink | mos | `-device nfet_01v8 -w 1.24 -l 2 -fingers 4` | draws the pfet cascode bias current |
| pcascode_diode | mos | `-device pfet_01v8 -w 2.23 -l 0.5 -fingers 6` | copy of a cascode unit that sets PCASCODE |
| pcascode_resistor | resarray | `-width 1.41 -length 46 -segments 7 -taps 3` | lowers the diode's source by 3.5 times ΔVBE |
| source_preamp_first | mirror | `-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6 -ratio 4` | sources 10 uA into PREAMP_FIRST |
| source_preamp_second | mirror | `-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6 -ratio 4` | sources 10 uA into PREAMP_SECOND |
| source_vcm_buffer | mirror | `-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6 -ratio 4` | sources 10 uA into VCM_BUFFER |
| source_filter | mirror | `-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6 -ratio 4` | sources 10 uA into FILTER |
| source_sampler | mirror | `-device pfet_01v8 -w 2.23 -l 1 -cascode_l 0.5 -fingers 6 -ratio 4` | sources 10 uA into SAMPLER_SOURCE |
| startup_pullup | mos | `-device pfet_01v8 -w 1.2 -l 4 -fingers 2` | inverter pfet, long and weak |
| startup_pulldown | mos | `-device nfet_01v8 -w 1.2 -l 2 -fingers 2` | inverter nfet |
| startup_injector | mos | `-device nfet_01v8 -w 1.2 -l 2 -fingers 2` | pulls VG down while START is high |

The five pfet output mirrors share one line of options. The inverter pfet and nfet and the injector are switches, on or off, so the headroom bench leaves them out.

### Making the schematic

`make schematics` draws `build/frontend/fe_bias.sch` afresh from the groups, has xschem write the netlist `build/frontend/fe_bias.spice` of the committed drawing `frontend/schematic/fe_bias.sch` in batch, and writes the two bench decks from that netlist. The committed drawing says that it is generated, and `signoff/frontend.toml` holds it equal to the fresh one. When you change a group, draw it again and commit it with the change.

    python3 -m frontend.schematic.draw
    make schematics

Each instance of the drawing is one kit device per part of a primitive, with one finger's W, nf 1 and mult set to its fingers, and the dummies the same way. The test `test_each_group_holds_the_library_schematics_devices` compares every group with the library's own schematic writer, finger by finger, and `signoff/frontend.toml` holds the committed drawing equal to a fresh one. `tests/tcl/bias_groups.tcl`, which `make test` runs, draws every group with its crispcells procedure in Magic and requires it to be clean in the full DRC, so each group is one that its primitive accepts.

### Benches

Both benches load each output as its receiving block does. PREAMP_FIRST, PREAMP_SECOND and VCM_BUFFER each feed a copy of the fe_preamp reference input that takes them: the mirror unit's diode and the diode stacked on it, every finger and dummy, through a 0 V source that gives the current. The deck writers take these devices from fe_preamp's netlist, `build/frontend/fe_preamp.spice`, so the load follows any change of the preamplifier, and it holds the input's own voltage at each corner's process, at each temperature and at the block's own output current. `signoff` notes the copies as kit devices that are in no layout. FILTER and SAMPLER_SOURCE feed a node at half the supply that sinks their current, and SAMPLER_SINK draws its current from one, because their blocks are not built yet.

The benches run at each of the three corners at every combination of -50 C, 27 C and 85 C with 1.71 V, 1.80 V and 1.89 V.

| bench | what it does | rows |
|---|---|---|
| `bias` | an operating point, then a sweep of the temperature from -50 C to 85 C | bias_headroom, bias_reference, bias_startup_off, bias_outputs, bias_power, bias_power_nominal |
| `bias_startup` | three instances of the block: the supply ramped from 0 V in 1 us, in 100 us, and a run with the supply up and the block in its zero-current state, every pfet gate and START at the supply | bias_startup |

The hand figure is (kT/q) ln 8 / R at the run's temperature. R is the simulated resistance of a replica of the ΔVBE segment whose foot follows the core's segment, so it sits at the same voltage. The start-up delay is the time after the supply arrives until the reference current stays within 1 % of its final value. A run whose final current lies more than 5 % from the hand figure never started, and fails.

| row | figure | limit | why |
|---|---|---|---|
| bias_headroom | least Vds - Vdsat of every device but the dummies and the three start-up switches | at least 50 mV | the floor that finding 2 set |
| bias_reference | reference current against the hand figure | at most 5 % | the pnp array's own ΔVBE row |
| bias_startup_off | injector current against the reference current | at most 1 % | an injector that stays on moves the reference |
| bias_outputs | largest output error against twice the reference current | at most 3 % | inside the 4.7 % that the plan keeps between 5.73 mW at the worst crossing and 6 mW |
| bias_power | supply power | at most 0.286 mW | the plan's 0.2 mW scaled by 1.364 and 1.05, as the plan scales the whole front end |
| bias_power_nominal | supply power at tt | at most 0.2 mW | the plan's budget |
| bias_startup | slowest start-up delay of the three runs | at most 5 us | the bias block's start-up requirement |

To run the benches while you work, or the whole configuration:

    signoff sim signoff/frontend.toml bias --schematic
    signoff sim signoff/frontend.toml bias_startup --schematic
    signoff run signoff/frontend.toml

### Results

Every row holds on the schematic at every corner and crossing. They stand open in `signoff/pending` only because fe_bias has no layout yet. The figures below come from the signoff run of 23 December 2026 on branch biasload, whose runs are in `build/signoff/frontend/spec/bias/` and `build/signoff/frontend/spec/bias_startup/`, one folder for each corner and crossing. The preamplifier inputs' column is the voltage of the three copies of fe_preamp's reference input, which is the same at all three and does not depend on the supply.

| corner | temperature (C) | VDD (V) | reference (uA) | against the hand figure | largest output error | preamplifier inputs (V) | least Vds - Vdsat (mV) | least at | power (mW) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | -50 | 1.71 | 3.846 | +1.31 % | +1.56 % | 1.396 | 77 | pfet output mirror devices | 0.117 | 0.24 |
| tt | -50 | 1.80 | 3.847 | +1.33 % | +1.49 % | 1.396 | 80 | pfet output mirror devices | 0.123 | 0.24 |
| tt | -50 | 1.89 | 3.848 | +1.35 % | +1.45 % | 1.396 | 83 | pfet output mirror devices | 0.129 | 0.22 |
| tt | 27 | 1.71 | 5.023 | +1.53 % | +0.61 % | 1.303 | 105 | pfet output mirror devices | 0.151 | 0.28 |
| tt | 27 | 1.80 | 5.024 | +1.55 % | +0.57 % | 1.303 | 109 | pfet output mirror devices | 0.159 | 0.28 |
| tt | 27 | 1.89 | 5.024 | +1.56 % | +0.55 % | 1.303 | 111 | pfet output mirror devices | 0.167 | 0.28 |
| tt | 85 | 1.71 | 5.816 | +1.76 % | +0.04 % | 1.240 | 124 | amplifier tail | 0.174 | 0.30 |
| tt | 85 | 1.80 | 5.817 | +1.77 % | +0.05 % | 1.240 | 124 | amplifier tail | 0.183 | 0.30 |
| tt | 85 | 1.89 | 5.818 | +1.79 % | +0.05 % | 1.240 | 125 | amplifier tail | 0.193 | 0.30 |
| ss_hot | -50 | 1.71 | 3.405 | +1.30 % | +1.55 % | 1.421 | 79 | pfet output mirror devices | 0.103 | 0.24 |
| ss_hot | -50 | 1.80 | 3.406 | +1.32 % | +1.48 % | 1.421 | 82 | pfet output mirror devices | 0.109 | 0.24 |
| ss_hot | -50 | 1.89 | 3.407 | +1.34 % | +1.45 % | 1.421 | 85 | pfet output mirror devices | 0.114 | 0.24 |
| ss_hot | 27 | 1.71 | 4.445 | +1.48 % | +0.54 % | 1.325 | 107 | pfet output mirror devices | 0.134 | 0.28 |
| ss_hot | 27 | 1.80 | 4.446 | +1.50 % | +0.51 % | 1.325 | 110 | pfet output mirror devices | 0.141 | 0.30 |
| ss_hot | 27 | 1.89 | 4.447 | +1.52 % | +0.49 % | 1.325 | 113 | pfet output mirror devices | 0.148 | 0.28 |
| ss_hot | 85 | 1.71 | 5.146 | +1.68 % | -0.11 % | 1.259 | 115 | amplifier tail | 0.154 | 0.34 |
| ss_hot | 85 | 1.80 | 5.146 | +1.70 % | -0.08 % | 1.259 | 115 | amplifier tail | 0.162 | 0.32 |
| ss_hot | 85 | 1.89 | 5.147 | +1.72 % | -0.06 % | 1.260 | 116 | amplifier tail | 0.170 | 0.32 |
| ff_cold | -50 | 1.71 | 4.477 | +1.35 % | +1.54 % | 1.375 | 75 | pfet output mirror devices | 0.136 | 0.24 |
| ff_cold | -50 | 1.80 | 4.477 | +1.37 % | +1.46 % | 1.375 | 78 | pfet output mirror devices | 0.143 | 0.22 |
| ff_cold | -50 | 1.89 | 4.478 | +1.39 % | +1.41 % | 1.375 | 80 | pfet output mirror devices | 0.150 | 0.22 |
| ff_cold | 27 | 1.71 | 5.849 | +1.61 % | +0.66 % | 1.285 | 103 | pfet output mirror devices | 0.176 | 0.26 |
| ff_cold | 27 | 1.80 | 5.850 | +1.63 % | +0.61 % | 1.285 | 106 | pfet output mirror devices | 0.185 | 0.24 |
| ff_cold | 27 | 1.89 | 5.851 | +1.64 % | +0.58 % | 1.285 | 108 | pfet output mirror devices | 0.195 | 0.24 |
| ff_cold | 85 | 1.71 | 6.774 | +1.87 % | +0.11 % | 1.224 | 125 | pfet output mirror devices | 0.203 | 0.28 |
| ff_cold | 85 | 1.80 | 6.776 | +1.90 % | +0.11 % | 1.224 | 128 | pfet output mirror devices | 0.214 | 0.28 |
| ff_cold | 85 | 1.89 | 6.777 | +1.92 % | +0.11 % | 1.224 | 130 | amplifier tail | 0.225 | 0.28 |

The reference current runs 1.3 % to 1.9 % above the hand figure at every point. That is the large pnp device's own ΔVBE error at 5 uA, which the pnp array bench measures. The output errors are largest at -50 C. The least Vds - Vdsat falls on the mirror devices of the pfet outputs to fe_preamp, except at 85 C on tt and ss_hot and at 85 C with 1.89 V on ff_cold, where it falls on the amplifier's tail. It is least at -50 C and 1.71 V, where the preamplifier's inputs sit highest. Each run's temperature sweep prints the reference current from -50 C to 85 C as `curve_ua_*` in its `run.log`, and it rises steadily in every run.

The power at the worst crossing, ff_cold's low resistors at 85 C and 1.89 V, is 1.41 times the power at tt. The plan's factor is 1.364 times 1.05, 1.43.

The benches do not cover mismatch, the loop's phase margin beyond the start-up runs settling within 1 %, or the supply's ripple.

## Preamplifier

The preamplifier `fe_preamp` amplifies IN against the VCM buffer's output by 5 or 40. It is an xschem schematic of the kit's symbols, drawn as crispcells primitives with their dummies, and its rows are judged on the schematic until its layout exists.

### Circuit

The block has three Miller amplifiers of one design. Each has an nfet input pair, an nfet cascode on the pair's output side, a pfet mirror load, and a second stage of an nfet common source with a pfet current source. The Miller capacitor, a floating MiM array, has its bottom plate on the output and a res_high_po nulling resistor in series.

- The x5 stage takes IN on its non-inverting input and the tap at 1/5 of its string on the inverting input. The string is `resarray_small`'s shape, five segments of 499 Ohm from the buffer's output to the stage's output.
- The x1/x8 stage has two input pairs on one load, both with the x5 stage's output on their non-inverting inputs. The x8 pair takes the tap at 1/8 of its string, eight segments of 2008 Ohm, and the x1 pair takes the output. G40 steers each pair's tail current either to its pair or to VDD through a steering pair, so no switch sits in a loop. The x1 pair's tail is a quarter of the x8 pair's, which keeps its unity-gain loop stable.
- The VCM buffer is the third amplifier in unity gain. Its input comes from VCM through an on-chip low-pass of 810 kOhm of res_high_po and 10.9 pF of MiM, with its corner at 18 kHz. Its output drives both strings' feet and is the block's port VCM_OUT.
- The DC restore ties IN to VCM_OUT while PHI_RESTORE is high, through two pairs of an nfet_01v8_lvt and a pfet_01v8_lvt of 20 um each, with PHI_RESTORE's inverter.

Each output sources only its pfet source's current and sinks through its common source. When the reset spike rails the x5 stage high, the stage pushes at most that current through its string into the buffer's output, which the buffer sinks.

Each reference current enters a diode stacked on a mirror unit's diode. The mirror unit's gate line sets the tails and the feeds of the pfet sources, and the port itself, one diode higher, biases the cascodes. The stacked diode and the cascode are sized so that the pair's two drains sit within a few mV of each other at tt, which keeps the stage's systematic offset small.

### Ports

| port | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 V to 1.89 V, and ground |
| IN | input | CCD output through the external 20 pF coupling capacitor |
| VCM | input | 0.9 V reference, the buffer's input through the on-chip filter |
| G40 | input | low for x5, high for x40 |
| PHI_RESTORE | input | ties IN to VCM_OUT while high, and after a long time low see [What is open](#what-is-open) |
| PREAMP_FIRST, PREAMP_SECOND, VCM_BUFFER | input | 10 uA at 300.15 K, proportional to T, sourced by fe_bias into the x5 stage's, the x1/x8 stage's and the buffer's reference; each port sits at 1.30 V at tt, 1.28 V at ss_hot and 1.36 V at ff_cold, and at 1.43 V at ss with -50 C, the highest of the crossings |
| OUT | output | the preamplifier's output, which the filter takes against VCM_OUT |
| VCM_OUT | output | the buffer's output, the strings' feet and the restore's reference |

### Sizes

`frontend/sizing/preamp.py` sizes the devices from the gm/ID tables, and `python3 -m frontend.sizing preamp` prints every group with its options and the figures below. The sizing takes the channel noise of the kit's devices as 1.6 times 4kT gm for nfet_01v8 and 0.97 times for pfet_01v8, from a .noise run of one device, because the kit's nfet gives 2.5 times the long-channel value.

| stage | input pair | load | second stage | tail, output source (uA at tt) | Miller capacitor | gm of the pair | pair and load noise at IN | gain-bandwidth |
|---|---|---|---|---|---|---|---|---|
| x5 | nfet_01v8, 32 x 10.94 / 1 um a side | pfet_01v8, 18 x 1.9 / 1 um | nfet_01v8, 28 x 2.03 / 0.5 um | 240, 200 | 1.64 pF | 2.4 mS | 5.11 nV/rtHz | 200 MHz |
| x1/x8, x8 pair | nfet_01v8, 22 x 1.94 / 0.5 um | pfet_01v8, 6 x 1.9 / 1 um | nfet_01v8, 14 x 2.03 / 0.5 um | 80, 100 | 0.36 pF | 0.76 mS | 9.12 nV/rtHz | 320 MHz |
| buffer | nfet_01v8, 32 x 10.94 / 1 um | pfet_01v8, 18 x 1.9 / 1 um | nfet_01v8, 32 x 2.13 / 0.5 um | 240, 240 | 1.64 pF | 2.4 mS | 5.11 nV/rtHz | 200 MHz |

The x1 pair is 6 x 1.78 / 0.5 um a side on a tail of 20 uA. The nulling resistors are two res_high_po segments 1.41 um wide, 1718 Ohm in the x1/x8 stage and 791 Ohm, the shortest segments, in the x5 stage and the buffer. Drawn at the x5 stage's sized (1 + CL/Cc)/gm2 of 411 Ohm in wider segments, the x5 stage rang with 44 % overshoot at ff_cold. The Miller capacitor is sized for its gain-bandwidth with the second stage's gain as its string loads it, 6.6 in the x5 stage and 6.9 in the buffer.

Each restore pair is an nfet_01v8_lvt of 8 x 2.5 / 0.25 um and a pfet_01v8_lvt of 8 x 2.5 / 0.35 um, which measure 502 Ohm together at ss, -50 C and 1.71 V at a 0.9 V node. A switch_cmos cell of 20 um measures 7.86 kOhm there in its schematic, so the restore does not use crispcells::switch, which draws no lvt device. Two pairs take IN from 20 mV off to within 0.1 mV in the 65 ns of PHI_RESTORE, with the time constant that one pair showed in the block.

The plan's 4 nV/rtHz for the x5 pair and for the buffer's would take 392 uA a tail with the kit's channel noise, 1.6 times the 240 uA drawn. The drawn tails keep the block's power near the plan's, and each pair gives 5.11 nV/rtHz with its load.

The sizing's figures agree with the schematic at tt within 10 %, which `frontend/test_preamp.py` holds: the x5 pair's gm (2.40 mS sized, 2.42 mS simulated), the x5 stage's gain-bandwidth from its loop at 2 MHz (200 MHz against 209 MHz) and the channel noise of the x5 pair and its load at IN at 10 MHz (5.11 nV/rtHz against 5.35 nV/rtHz).

### Working with the schematic

You change a size in `frontend/sizing/preamp.py`, then draw the schematic again and commit both.

    python3 -m frontend.schematic.fe_preamp
    make schematics

The generator takes each group's devices from the primitive's own netlist writer in `cells/schematic.py`, so every finger and dummy is there, and merges equal devices in parallel into one kit instance with `mult`. A test fails when the committed `fe_preamp.sch` differs from a fresh drawing. `make schematics` netlists the schematic with xschem in batch to `build/frontend/fe_preamp.spice` and writes the benches to `build/benches/`.

### Benches

Every bench feeds the three reference inputs from bench sources of 10 uA times T/300.15, drives IN from the CCD stimulus through 20 pF and VCM through 1 kOhm with 10 pF to ground. Each transient bench starts with the coupling capacitor at its steady-state charge, from `.ic` on IN and the block's outputs. The AC and noise benches hold IN with 10 MOhm to VCM_OUT for the operating point, and `.nodeset` keeps them off the block's second operating point. `benches/preamp.py` computes the figures from each run.

| bench | what it runs | figures |
|---|---|---|
| preamp_gain | a falling step in the second pixel, 40 mV at x5 and 5 mV at x40, and the same pixels without signal | gain error: the change of OUT against VCM_OUT from the reset sample at 95 ns to the signal sample at 195 ns, over the fall of IN, less the change without signal; each output's overshoot |
| preamp_loop | AC of each stage's output against VCM_OUT over its input against VCM_OUT | -3 dB bandwidth and peaking of the x5 stage and of the x1/x8 stage at each gain |
| preamp_noise | .noise of OUT against VCM_OUT, restore open | density at IN, its floor from 1 to 20 MHz and its 1/f corner; the integral from 1 kHz to 1 GHz through a 30 MHz second-order low-pass and 4 sin^2(pi f 100 ns), referred to IN by the gain at 100 kHz |
| preamp_spike | two standard pixels with and without the spike through a behavioural 30 MHz low-pass | the difference at the second reset sample |
| preamp_restore | one pixel with the coupling capacitor 20 mV off its steady-state charge | IN against VCM_OUT as PHI_RESTORE falls |
| preamp_buffer | an AC current into VCM_OUT at 1 kHz | the buffer's output impedance |
| preamp_operating | one pixel at each gain | the least Vds - Vdsat of every device that must saturate, read at 80 ns; the block's supply power over the pixel |
| preamp_offset | one pixel without signal at x40, 40 mismatch samples | OUT against VCM_OUT at 195 ns |
| preamp_g40 | G40 switched at 197.5 ns, against the same pixels at a fixed gain | the second pixel's reset sample less its signal sample, against the fixed gain |

### Results

These figures come from `signoff run signoff/frontend.toml` on the schematic netlist, and the crossings from the same run's rows with `at`.

| figure | row's limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| gain error at x5 | -2 % to 2 % | -0.23 % | +0.18 % | -0.37 % |
| gain error at x40, VCM through 1 kOhm | -2 % to 2 % | -0.40 % | +0.58 % | -0.41 % |
| x5 stage's bandwidth | 30 MHz, 40 MHz at tt | 49.3 MHz | 43.7 MHz | 52.2 MHz |
| x1/x8 stage's bandwidth at x8 | 30 MHz, 40 MHz at tt | 48.6 MHz | 41.8 MHz | 51.5 MHz |
| x1/x8 stage's bandwidth at x1 | 30 MHz, 40 MHz at tt | 124 MHz | 111 MHz | 132 MHz |
| overshoot of the x5 stage's output at x5 | 10 % | 0 % | 0 % | 0.56 % |
| overshoot of OUT at x5 | 10 % | 0 % | 0 % | 0.34 % |
| overshoot of OUT at x40 | 10 % | 0 % | 0 % | 0 % |
| noise integral at x5 | 150 uV, plan 100 uV | 73.6 uV | 79.3 uV | 64.9 uV |
| noise integral at x40 | 150 uV, plan 50 uV | 60.0 uV | 64.4 uV | 52.2 uV |
| density floor at x40 | plan 6.2 nV/rtHz | 8.85 nV/rtHz | 9.75 nV/rtHz | 7.64 nV/rtHz |
| density floor at x5 | | 9.72 nV/rtHz | 10.7 nV/rtHz | 8.43 nV/rtHz |
| 1/f corner at x40 | target 20 kHz | 200 kHz | 168 kHz | 266 kHz |
| spike residue at x40 | -0.3 to 0.3 mV | -0.08 mV | +0.27 mV | -0.16 mV |
| spike residue at x5 | -0.3 to 0.3 mV | -0.02 mV | 0.00 mV | -0.02 mV |
| restore error | 100 uV | 3.1 uV | 3.6 uV | 4.1 uV |
| buffer's output impedance | 4.99 Ohm | 0.43 Ohm | 0.59 Ohm | 0.33 Ohm |
| least Vds - Vdsat | 50 mV | 96 mV | 75 mV | 99 mV |
| supply power | 2.85 mW, plan 1.9 mW at tt | 2.09 mW | 2.38 mW | 1.61 mW |
| error after G40 rises | -1 to 1 mV | +0.03 mV | +0.03 mV | +0.04 mV |
| error after G40 falls | -1 to 1 mV | -0.01 mV | -0.01 mV | 0.00 mV |

At the slow and cold crossing (ss, -50 C, 1.71 V) the restore leaves 0.3 uV. Over every corner's process with -50 C or 85 C and 1.71 V or 1.89 V, the least Vds - Vdsat is 63.8 mV, at ss with 85 C and 1.89 V, and the supply power reaches 2.61 mW, at ff with 85 C and 1.89 V.

The output offset at x40 over 40 mismatch samples at tt is -23.4 mV mean with a 3 sigma of 65.8 mV, so the row's mean +/- 3 sigma spans -89.1 mV to 42.4 mV against +/-100 mV. The mean holds the charge that the restore leaves on IN when it opens, times 40.

The noise integral refers the output's noise to IN by the gain at 100 kHz, because the chain samples a settled signal. Above the stages' bandwidth the input-referred density rises, since the output's own noise no longer falls with the gain. The floor is about 1.4 times the plan's, from the kit's channel noise. The 1/f corner lies near 200 kHz: at 100 kHz the input pairs' flicker noise and the VCM filter's 810 kOhm, which its capacitor rolls off only above 18 kHz, each give about 18 nV/rtHz at IN. The double sampler removes most of both, and the integral includes what is left.

### What is open

`signoff/pending` lists every row, because no layout exists, and the power budget, which the schematic misses. The supply power is 2.09 mW at tt against the plan's 1.9 mW. The x5 pair and the buffer's take 240 uA of tail each for their noise, and the class A outputs source 200 uA, 100 uA and 240 uA. The buffer's source must stay well above the 116 uA of the strings at full scale at x5, which it sources, and the x5 stage's above the 100 uA of its own string.

With PHI_RESTORE high the block has a second operating point, in which the railed x5 stage overdrives the buffer through its string and the restore closes the loop.

With PHI_RESTORE low, IN floats on the coupling capacitor and leaks away from VCM. At ss_hot, and at ff with 85 C and 1.89 V, the block's operating point is then the railed state, with the x5 stage's output and OUT at the low rail and VCM_OUT pulled below VCM. At tt and ff_cold it stays out of that state. When the restore starts again, the first pixels fail the gain rows, with the wrong sign at ss_hot, until the restore brings the block out. VCM_OUT then returns to VCM only as fast as the buffer's input filter allows, and until it does, the reset and signal samples of a dark pixel differ at x40. Don't use the pixels that you read in that time.

The benches start near the common mode and never see either state. No bench powers the block up yet, and none measures how long the block takes to recover after an idle.
