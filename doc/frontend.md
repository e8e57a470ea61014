# CCD front end

The bias block `fe_bias` is built at schematic level, and the other blocks are not built yet. This page holds the front end's design as planned, the rules that the design must keep, and the bias block as built. The specification rows and every block stand open in `signoff/pending`.

## Signal chain

The CCD's source follower drives IN through an external 20 pF coupling capacitor. A DC-restore switch ties IN to VCM during the reset level. The chain is a preamplifier with gains of 5 and 40, a second-order gm-C low-pass filter and a switched-capacitor double sampler, which drives the differential input of a 7-bit ADC.

| block | cell | design |
|---|---|---|
| bias | fe_bias | PTAT current from a 1:8 pnp pair and a res_high_po resistor, with start-up, distributed by cascoded mirrors |
| preamplifier | fe_preamp | non-inverting amplifier at VCM, two nfet input pairs on the 1/5 and 1/40 taps of one res_high_po string, gain chosen by steering their tails |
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

A third pfet_01v8_lvt source on VG feeds the nfet mirror line through seven segments, which lift its drain to the core branches' level. Without them its larger Vds copies the core current 2 to 4 % high. The nfet line's cascoded mirrors sink the pfet mirror line's input and one output, SAMPLER_SINK. The pfet line's cascoded mirrors source the other five outputs. Each line's cascode gate is set by a diode-connected copy of a cascode unit whose source sits ten segments from the rail at half the core current. That places the inner nodes of every mirror five times ΔVBE from its rail, about 270 mV at tt, which follows the mirror devices' Vdsat with temperature.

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

Each output is twice the core's branch current, so every output is PTAT too. Mirror it up in the receiving block with a diode of your own.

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
| pcascode_diode | mos | `-device pfet_01v8 -w 1.86 -l 0.5 -fingers 2` | copy of a cascode unit that sets PCASCODE |
| pcascode_resistor | resarray | `-width 1.41 -length 46 -segments 10 -taps 5` | lowers the diode's source by five times ΔVBE |
| source_preamp_first | mirror | `-device pfet_01v8 -w 1.86 -l 1 -cascode_l 0.5 -fingers 2 -ratio 4` | sources 10 uA into PREAMP_FIRST |
| source_preamp_second | mirror | `-device pfet_01v8 -w 1.86 -l 1 -cascode_l 0.5 -fingers 2 -ratio 4` | sources 10 uA into PREAMP_SECOND |
| source_vcm_buffer | mirror | `-device pfet_01v8 -w 1.86 -l 1 -cascode_l 0.5 -fingers 2 -ratio 4` | sources 10 uA into VCM_BUFFER |
| source_filter | mirror | `-device pfet_01v8 -w 1.86 -l 1 -cascode_l 0.5 -fingers 2 -ratio 4` | sources 10 uA into FILTER |
| source_sampler | mirror | `-device pfet_01v8 -w 1.86 -l 1 -cascode_l 0.5 -fingers 2 -ratio 4` | sources 10 uA into SAMPLER_SOURCE |
| startup_pullup | mos | `-device pfet_01v8 -w 1.2 -l 4 -fingers 2` | inverter pfet, long and weak |
| startup_pulldown | mos | `-device nfet_01v8 -w 1.2 -l 2 -fingers 2` | inverter nfet |
| startup_injector | mos | `-device nfet_01v8 -w 1.2 -l 2 -fingers 2` | pulls VG down while START is high |

The five pfet output mirrors share one line of options. The inverter pfet and nfet and the injector are switches, on or off, so the headroom bench leaves them out.

### Making the schematic

`make schematics` draws `build/frontend/fe_bias.sch` from the groups, has xschem write its netlist `build/frontend/fe_bias.spice` in batch, and writes the two bench decks from that netlist. The drawing is committed as `frontend/schematic/fe_bias.sch`, and says that it is generated. When you change a group, draw it again and commit it with the change.

    python3 -m frontend.schematic.draw
    make schematics

Each instance of the drawing is one kit device per part of a primitive, with one finger's W, nf 1 and mult set to its fingers, and the dummies the same way. The test `test_each_group_holds_the_library_schematics_devices` compares every group with the library's own schematic writer, finger by finger, and `signoff/frontend.toml` holds the committed drawing equal to a fresh one. `tests/tcl/bias_groups.tcl`, which `make test` runs, draws every group with its crispcells procedure in Magic and requires it to be clean in the full DRC, so each group is one that its primitive accepts.

### Benches

Both benches load every output at half the supply, a source output into a node that sinks its current and the sink output out of one. They run at each of the three corners at every combination of -50 C, 27 C and 85 C with 1.71 V, 1.80 V and 1.89 V.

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

Every row holds on the schematic at every corner and crossing. They stand open in `signoff/pending` only because fe_bias has no layout yet. The figures below come from `signoff run signoff/frontend.toml`, whose runs are in `build/signoff/frontend/spec/bias/` and `build/signoff/frontend/spec/bias_startup/`, one folder for each corner and crossing.

| corner | temperature (C) | VDD (V) | reference (uA) | against the hand figure | largest output error | least Vds - Vdsat (mV) | least at | power (mW) | start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| tt | -50 | 1.71 | 3.846 | +1.31 % | +1.56 % | 96 | pfet output mirrors | 0.117 | 0.24 |
| tt | -50 | 1.80 | 3.847 | +1.33 % | +1.49 % | 100 | pfet output mirrors | 0.123 | 0.24 |
| tt | -50 | 1.89 | 3.848 | +1.35 % | +1.45 % | 103 | pfet output mirrors | 0.129 | 0.24 |
| tt | 27 | 1.71 | 5.023 | +1.53 % | +0.61 % | 129 | pfet output mirrors | 0.151 | 0.28 |
| tt | 27 | 1.80 | 5.024 | +1.55 % | +0.57 % | 133 | pfet output mirrors | 0.159 | 0.28 |
| tt | 27 | 1.89 | 5.024 | +1.56 % | +0.55 % | 137 | pfet output mirrors | 0.167 | 0.28 |
| tt | 85 | 1.71 | 5.816 | +1.76 % | +0.04 % | 124 | amplifier tail | 0.174 | 0.30 |
| tt | 85 | 1.80 | 5.817 | +1.77 % | +0.05 % | 124 | amplifier tail | 0.183 | 0.30 |
| tt | 85 | 1.89 | 5.818 | +1.79 % | +0.05 % | 125 | amplifier tail | 0.193 | 0.30 |
| ss_hot | -50 | 1.71 | 3.405 | +1.30 % | +1.55 % | 100 | pfet output mirrors | 0.103 | 0.26 |
| ss_hot | -50 | 1.80 | 3.406 | +1.32 % | +1.48 % | 103 | pfet output mirrors | 0.109 | 0.24 |
| ss_hot | -50 | 1.89 | 3.407 | +1.34 % | +1.45 % | 107 | pfet output mirrors | 0.114 | 0.24 |
| ss_hot | 27 | 1.71 | 4.445 | +1.48 % | +0.54 % | 134 | pfet output mirrors | 0.134 | 0.28 |
| ss_hot | 27 | 1.80 | 4.446 | +1.50 % | +0.51 % | 138 | pfet output mirrors | 0.141 | 0.28 |
| ss_hot | 27 | 1.89 | 4.447 | +1.52 % | +0.49 % | 141 | pfet output mirrors | 0.148 | 0.28 |
| ss_hot | 85 | 1.71 | 5.146 | +1.68 % | -0.08 % | 115 | amplifier tail | 0.154 | 0.34 |
| ss_hot | 85 | 1.80 | 5.146 | +1.70 % | -0.06 % | 115 | amplifier tail | 0.162 | 0.32 |
| ss_hot | 85 | 1.89 | 5.147 | +1.72 % | -0.04 % | 116 | amplifier tail | 0.170 | 0.32 |
| ff_cold | -50 | 1.71 | 4.477 | +1.35 % | +1.54 % | 91 | pfet output mirrors | 0.136 | 0.22 |
| ff_cold | -50 | 1.80 | 4.477 | +1.37 % | +1.46 % | 94 | pfet output mirrors | 0.143 | 0.22 |
| ff_cold | -50 | 1.89 | 4.478 | +1.39 % | +1.41 % | 97 | pfet output mirrors | 0.150 | 0.22 |
| ff_cold | 27 | 1.71 | 5.849 | +1.61 % | +0.66 % | 123 | pfet output mirrors | 0.176 | 0.26 |
| ff_cold | 27 | 1.80 | 5.850 | +1.63 % | +0.61 % | 127 | pfet output mirrors | 0.185 | 0.24 |
| ff_cold | 27 | 1.89 | 5.851 | +1.64 % | +0.58 % | 130 | pfet output mirrors | 0.195 | 0.24 |
| ff_cold | 85 | 1.71 | 6.774 | +1.87 % | +0.11 % | 129 | amplifier tail | 0.203 | 0.28 |
| ff_cold | 85 | 1.80 | 6.776 | +1.90 % | +0.11 % | 129 | amplifier tail | 0.214 | 0.28 |
| ff_cold | 85 | 1.89 | 6.777 | +1.92 % | +0.10 % | 130 | amplifier tail | 0.224 | 0.26 |

The reference current runs 1.3 % to 1.9 % above the hand figure at every point. That is the large pnp device's own ΔVBE error at 5 uA, which the pnp array bench measures. The output errors are largest at -50 C. The least Vds - Vdsat falls on the pfet output mirrors' lower devices at -50 C and 27 C, and on the amplifier's tail at 85 C. Each run's temperature sweep prints the reference current from -50 C to 85 C as `curve_ua_*` in its `run.log`, and it rises steadily in every run.

The power at the worst crossing, ff_cold's low resistors at 85 C and 1.89 V, is 1.41 times the power at tt. The plan's factor is 1.364 times 1.05, 1.43.

The benches do not cover mismatch, the loop's phase margin beyond the start-up runs settling within 1 %, or the supply's ripple.
