# Resistor array

## The array

`crispcells::resarray` draws a string of equal res_high_po segments into the cell you are editing, centred on the origin. Every segment is one device from Magic's sky130 generator, all of one width and one length, and metal jumpers join them in series from the foot F to the head H. Taps come out at whole segments from the foot, so each tap divides the string in a ratio of whole segments. A tap at k of N segments sits at k/N of the string, and a non-inverting stage with its inverting input on that tap has a gain of N/k.

The segments stand side by side in one row, with dummy segments at both ends whose ends are tied to the body B, and a p-tap ring surrounds the array. The row runs up the cell and each segment lies across it, with its ends to the left and to the right.

The front end needs three such strings, and the three library sizes are drawn for them.

| cell | use | string |
|---|---|---|
| resarray_small | the preamplifier's x5 stage, its inverting input on the tap at 1/5 | 5 segments of 499 Ω, 2.49 kΩ, so the tap's source resistance is 399 Ω |
| resarray_medium | the x1/x8 stage, its x8 input pair on the tap at 1/8 and its x1 pair on the head | 8 segments of 500 Ω, 4.00 kΩ, so the tap's source resistance is 437 Ω |
| resarray_large | the degeneration of a filter gm cell, 6.8 kΩ between the two sources with the tail on the tap at the middle | 8 segments of 849 Ω, 6.79 kΩ |

These resistances are the kit's typical model at 27 C for the drawn sizes, without the wiring, as `hand_segment` in `benches/test_resarray.py` works them out. The extracted strings are a few percent higher, as the section on the bench shows.

## The placement pattern

The taps cut the string into parts: part 0 runs from the foot to T1, part 1 from T1 to T2, and the last part from the last tap to the head. A tap's lower part, everything from the foot to the tap, is the union of the parts below it. If every part is symmetric about the row's centre, then so is every tap's lower part, and so is its upper part. A linear gradient of sheet resistance along the row then moves no tap's ratio.

Each pair slot holds the two positions at the same distance from the row's centre, and a part that fills whole slots is symmetric. A part of odd count also needs the centre position. A row of odd count has one, so one part of odd count can take it, and a row of even count has none. The parts of odd count that are left over pair up in turn from the foot, and the two parts of such a couple share one slot, the lower part in the lower position. The taps between the two parts of a couple then have their lower part off the centre. Among the parts of odd count, the centre goes to the one that leaves the fewest taps between couples, and on a tie to the lowest part. The couples take the slots nearest the centre, which keeps the offset small. Then the part with the most slots takes its slots first, spread evenly over the free ones, and so on down to the part with the fewest.

Every string of 2 to 32 segments with any taps can be placed this way, so nothing is refused for its pattern. The rows of the library cells read as the table shows, from the bottom of the row up. Each number is the part of a segment, and the dummies are left out.

| cell | taps | row | taps whose lower part is off the centre |
|---|---|---|---|
| resarray_small | 1 of 5 | 1 1 0 1 1 | none |
| resarray_medium | 1 of 8 | 1 1 1 0 1 1 1 1 | T1, by half a pitch |
| resarray_large | 4 of 8 | 0 1 0 1 1 0 1 0 | none |
| resarray_corner_least | 1 of 2 | 0 1 | T1, by half a pitch |
| resarray_corner_long | 1 and 2 of 3 | 1 0 2 | T2, by half a pitch |
| resarray_corner_many | 1, 5, 16 and 31 of 32 | 3 2 3 1 3 2 3 2 3 2 3 1 3 2 3 0 2 4 2 3 1 3 2 3 2 3 2 3 1 3 2 3 | T1 by half a pitch, T2 by a tenth and T4 by a twentieth |
| resarray_corner_wide | 2 and 3 of 6 | 0 2 1 2 2 0 | T2, by a sixth of a pitch |

In the x8 string the foot's one segment sits beside the centre, half a pitch of 3.33 um away, because a row of eight has no centre position. A gradient along the row then moves the tap's ratio by the gradient times that offset, 0.017 % for a gradient of 0.1 % per 10 um. Use an odd count, such as the x5 string, where you need the lower part exactly symmetric.

The segments of each part follow each other in the string from the bottom of the row up, or from the top down when the part's top end lies nearer the segment before it, which keeps the jumpers short. The same functions exist twice, as `crispcells::resarray_row` and `crispcells::resarray_string` for the layout and as `resarray_row` and `resarray_string` in `cells/pattern.py` for the schematic writer and the geometry check.

## The wiring

Segment i from the foot carries the current to the right when i is odd and to the left when it is even. So each jumper joins two ends on the same side of the row, the right ends after an odd segment and the left ends after an even one. Each side has a channel of metal 2 tracks, one track a jumper, and jumpers that don't overlap along the row share a track. F has a short track of its own at the left end of the first segment, and H one at the free end of the last.

Every segment, dummies included, has the same stub of metal 1 at each end. It runs from the generator's pad across the whole channel, so all stubs have one length, and a via1 joins it to its own jumper's track where the two cross. A track is as wide as a segment, but at least 0.5 um and at most 3 um, so that it keeps the narrow-metal spacing. A dummy's stubs run on across the channel to the ring, which ties both of its ends to B.

The row runs up the cell because Magic's resistance extraction, which signoff uses with `parasitics = "rc"`, does not count upright segments consistently. With the ends above and below the body, it left out the contacts of one head of every jumper between two lower ends, about 11 Ω in resarray_small. An upright row of resarray_small, drawn by a draft of this procedure, gave a ratio error of +0.71 % at tt in `signoff sim signoff/crispcells.toml resarray`. With the segments lying across the row, every jumper has the contacts of both its heads in the extracted netlist.

## Options

| option | allowed values | default |
|---|---|---|
| `-width` | width of every segment in um, one of 0.35, 0.69, 1.41, 2.85 and 5.73, the kit's res_high_po widths | required |
| `-length` | length of every segment, 0.51 to 100 um on a 0.01 um grid | required |
| `-segments` | segments in the string, 2 to 32 | required |
| `-taps` | the taps' places in whole segments from the foot, a list of whole numbers from 1 to one less than `-segments` in rising order, each once | required |
| `-dummies` | dummy segments at each end of the row, 1 to 4 | 1 |
| `-kit` | sky130A, which must be the tech loaded in Magic | the loaded tech |

The kit's shortest res_high_po, 0.5 um in Magic's device defaults, is refused. Magic's generator draws the body 0.16 um shorter than the length it is given, and at 0.5 um that leaves 0.34 um of body, which breaks rule poly.1a. The longest segment is the library's own limit. A value outside these ranges stops the call with an error that names the option and its range, and nothing is drawn.

Each segment has about 345.8 / (w + 0.155) Ω of head and 325 (l + 0.247) / (w - 0.001) Ω of body at 30 C, with w and l in um, in the kit's typical model. Below 0.69 um the width in both terms loses another 0.0672 (0.69 - w) um. The body rises by 0.514e-3 of its value per kelvin.

## Ports

| port | net | label |
|---|---|---|
| F | the foot, the first segment's free end | on the metal 2 track at the left end of the first segment |
| T1 to T*k* | the taps, from the foot up | on the tap's jumper, over the via of the segment below the tap |
| H | the head, the last segment's free end | on the metal 2 track at that end |
| B | the body, which holds the ring and both ends of every dummy | on metal 1 of the ring's bottom side |

The schematic's subcircuit lists the ports in the order F, T1 to T*k*, H, B.

## What every call keeps

- You draw into an empty cell that you have loaded. A call with no edit cell, or with an edit cell that already holds paint, labels or subcells, stops with an error and draws nothing.
- Magic's units, snap and box are left as you set them, also when the call fails.
- The body has a port B on metal 1, on the ring.

## Library cells

The three sizes are those of the front end, described above. Four more cells hold the ends of the option ranges, so that `signoff` runs DRC, LVS and extraction on them as well. The areas are the `area_um2` figures of `signoff run signoff/crispcells.toml`, run on the committed sources.

| cell | options | area (um2) |
|---|---|---|
| resarray_small | `-width 1.41 -length 0.96 -segments 5 -taps 1` | 204.5 |
| resarray_medium | `-width 2.85 -length 3.13 -segments 8 -taps 1` | 754.0 |
| resarray_large | `-width 5.73 -length 13.7 -segments 8 -taps 4` | 2087 |
| resarray_corner_least | `-width 0.35 -length 0.51 -segments 2 -taps 1`, the narrowest and shortest segments and the fewest | 42.0 |
| resarray_corner_long | `-width 5.73 -length 100 -segments 3 -taps {1 2} -dummies 4`, the widest and longest segments and the most dummies | 8337 |
| resarray_corner_many | `-width 0.69 -length 2 -segments 32 -taps {1 5 16 31}`, the most segments and four taps | 627.8 |
| resarray_corner_wide | `-width 5.73 -length 0.51 -segments 6 -taps {2 3} -dummies 2`, the lowest resistance a segment | 1244 |

The DRC sweep in the tests draws 27 more calls across the ranges, and each is clean in Magic's full rules.

## Building and checking

`make layouts` draws each cell from `cells/table.tsv`, and `make schematics` writes its netlist with `cells/schematic.py`, one device a segment and a dummy in row order. Both use the same pattern, so `signoff`'s LVS matches them.

`checks/geometry.py` reads each cell's extraction records and GDS. It tells dummies from the string's segments by their ends, a dummy having both ends on B, and follows the string from F through each segment's other end to H, counting the taps on the way. It confirms the following.

- Every segment and dummy is a res_high_po of the table's width and length, to half a step of the extraction grid.
- The string holds the table's number of segments, and the row holds two runs of the table's dummies.
- The row is straight and on one pitch, and it begins and ends in a dummy with both ends on B.
- The string passes T1, T2 and so on in turn, and the row, read from the bottom up with the part of each segment, is the row that the table's pattern gives.
- The segments below each tap are symmetric about the row's centre, each with a mirror image among them and their centroid within 5 nm of the centre, wherever the pattern makes them symmetric. The taps between the parts of a couple give their offset as the figure `coupled_offset_nm`.
- A closed p-tap ring surrounds every segment.

A missing or unreadable file, an empty device list or table options that can't be read fail, and the message names the cell.

## Tap ratio and total resistance

`signoff` runs the bench `resarray` on the extracted netlist of every resistor array at each corner, with the wiring's resistance, since every cell has `parasitics = "rc"`. `make schematics` writes its deck, `build/benches/resarray.sp`, from `cells/table.tsv` with `benches/resarray_deck.py`. The deck holds the foot at vdd/2 and the head 0.5 V above, with the body on ground and the taps open. Each tap's level then gives the ratio of the string below it to the whole, and the head's current the total resistance.

`benches/resarray.py` reads the deck's output and prints three kinds of figure for each cell.

| figure | what it is |
|---|---|
| `tapN_error_pct_CELL` | the signed ratio error of tap N, 100 ((V(TN) - V(F)) / (V(H) - V(F)) / (k / N) - 1) |
| `ratio_error_pct_CELL` | the largest magnitude over the cell's taps, which the row `res_ratio_CELL` holds to 0.5 % |
| `total_ohm_CELL` | (V(H) - V(F)) / I(H), the string's total resistance in Ω |

A missing output file, a missing cell or tap, a value that is not a positive number, a head not above the foot, or a tap's fraction that differs from the table's stops the script with an error that names it, and no figure is printed.

A stage's gain is N/k, so a tap's ratio error is the stage's gain error with the opposite sign. The gain rows allow the x5 and the x40 chain 5 % each, and the plan's benches hold each stage to 2 %. The finite loop gain of the stage's amplifier takes most of those 2 %, so each string gets a quarter, 0.5 %. The x40 chain passes through two strings, which then take up to 1 % of its 5 %.

The figures below come from `signoff run signoff/crispcells.toml`, run on the committed sources, and every row passes at every corner.

| cell | ratio error at tt (%) | at ss_hot (%) | at ff_cold (%) | total at tt (Ω) | at ss_hot (Ω) | at ff_cold (Ω) |
|---|---|---|---|---|---|---|
| resarray_small | 0.0499 | 0.0438 | 0.0580 | 2607 | 2969 | 2241 |
| resarray_medium | 0.0195 | 0.0168 | 0.0231 | 4086 | 4727 | 3446 |
| resarray_large | 0.0018 | 0.0015 | 0.0021 | 6837 | 7997 | 5684 |
| resarray_corner_least | 0.0069 | 0.0061 | 0.0078 | 3029 | 3380 | 2659 |
| resarray_corner_long | 0.0037 | 0.0032 | 0.0045 | 17228 | 20220 | 14255 |
| resarray_corner_many | 0.0647 | 0.0567 | 0.0756 | 48475 | 55279 | 41521 |
| resarray_corner_wide | 0.160 | 0.141 | 0.186 | 645.7 | 733.9 | 557.6 |

The taps of resarray_small and resarray_medium read low, and that of resarray_large high. What is left comes from the metal of the jumpers, which differ in length, and from the tap's label at one end of its jumper. It grows with the jumpers' length against a segment's resistance. resarray_corner_wide, with 102 Ω a segment, has the largest error, and resarray_corner_many, whose string jumps across its 32 segments, the next.

The extracted totals lie above the kit's model of the segments alone, by 0.69 % in resarray_large and 4.5 % in resarray_small at tt. Besides the jumpers' metal, Magic's extraction gives the contacts of each head a resistance of its own, 152 Ω a contact in its sky130A tech file, although the kit's head resistance already covers them. The share is larger for narrow segments with few contacts. Every segment carries the same share, so the ratios keep, but a circuit that needs the absolute value, such as the bias core's PTAT resistor, should take it into account.

### Hand check

`benches/test_resarray.py` extracts resarray_large with `signoff extract`, runs the bench's deck on it with the kit's typical models at 27 C, and compares the total with the kit's model worked by hand. It reads each number from the kit's files under `$PDK_ROOT/sky130A/libs.tech/combined/continuous`.

| quantity | value | file and line |
|---|---|---|
| sheet resistance of the body | 325.0 Ω | `parameters_res_nom.spice`, line 17 |
| sheet resistance of the head | 345.8312 Ω | `models_resistors.spice`, line 218 |
| effective width, w - 0.001 um, less 0.0672 (0.69 - w) below 0.69 um | 5.729 um | `models_resistors.spice`, lines 217 and 221 |
| effective length of the body, l + 0.247 um | 13.947 um | `models_resistors.spice`, line 222 |
| width of the head, the effective width plus 0.1558 um, over a length of 1 | 5.885 um | `models_resistors.spice`, line 224 |
| temperature coefficients of the body from 30 C | 0.514e-3 /K and 0.122e-5 /K2 | `models_resistors.spice`, lines 79, 80 and 235 |

A 5.73 by 13.7 um segment then has 789.99 Ω of body and 58.77 Ω of head at 27 C, and eight of them 6790.0 Ω. The extracted string has 6836.9 Ω, 1.0069 times as much. The test accepts 1 to 1.03 times the hand figure, since the extraction only adds to it. The same netlist with every segment twice as long gives 13044.8 Ω and with every segment half as long 3732.9 Ω, and the test fails both.

The bench takes under one CPU-second a corner: about 0.5 s for ngspice and 0.2 s for the post script.
