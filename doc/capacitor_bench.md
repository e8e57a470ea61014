# Capacitor array bench

`signoff` runs the bench `caparray` on the extracted netlist of every capacitor array cell at each corner. It gives the ratio error and the DNL of the three binary-weighted arrays, which the locked rows hold, and the match and strays of the floating pairs. `make schematics` writes its deck, `build/benches/caparray.sp`, from `cells/table.tsv` with `benches/caparray_deck.py`, so every cell of the procedure `caparray` in the table is measured with no other edit.

## The deck

The deck holds one copy of a cell for each port that it drives. In each copy one port is driven with AC 1 and every other port, G included, sits on its own source with AC 0. The current in each source is then the capacitance between the driven port and that port, and the deck prints it as Im(I) / (2 pi f) in fF at 1 MHz.

A grounded array has its top plates T5 to T0 driven in turn. The figure `cap_ff_tK_CELL` is everything on the top plate of bit k, which is what the array switches. It holds the bit's units, their leads, and their coupling to G and to the other top plates.

A floating pair has T1, T0 and its bottom net driven in turn. The bottom net is the name that the table gives with `-bottom`, BOT in the library cells, and the figures below name it in lower case. Besides the total on each driven port, the deck splits it.

| printed figure | source read | what it is |
|---|---|---|
| `cap_ff_t1_g_CELL`, `cap_ff_t0_g_CELL` | G, with T1 or T0 driven | the top plate's stray capacitance to ground |
| `cap_ff_bot_g_CELL` | G, with BOT driven | the bottom plate's stray capacitance to ground, dummies and substrate |
| `cap_ff_bot_t1_CELL`, `cap_ff_bot_t0_CELL` | T1 and T0, with BOT driven | the two capacitors |

A pure capacitance gives the same figure at any frequency, so the frequency only has to lie far below the corner of the series resistance. The kit's MiM model puts the plate's sheet resistance and its vias, together under 0.1 ohm for a unit, in series with each capacitor, and at 1 MHz that moves Im(I) by less than a part in a million. 1 MHz is also inside the band of the double sampler that the front end builds from these capacitors, so the figures are those its signals see.

Every plate sits at vdd/2, the front end's common mode, and G at 0 V. The kit's MiM model has no voltage or temperature coefficient, so the DC levels leave the figures as they are, and only the corner's capacitance parameters move them. The plates still get the level that the front end gives them, so a model with a voltage coefficient would be measured where it matters, and `signoff` requires every deck to use the corner's supply. Every run uses one ngspice thread.

## The figures

`benches/caparray.py` reads the deck's output and prints these figures. The sizes map to cells as s to `caparray_binary_small`, m to `caparray_binary_medium` and l to `caparray_binary_large`.

| figure | definition |
|---|---|
| `ratio_error_pct_t1_S` to `ratio_error_pct_t5_S` | 100 \|(C_k / C_0) / 2^k - 1\| of bit k of size S |
| `ratio_error_pct_S` | the worst of bits 1 to 5, which the row `cap_ratio_S` holds to 1.0 % |
| `dnl_lsb_S` | the largest \|DNL\|, which the row `cap_dnl_S` holds to 0.5 LSB |
| `dnl_signed_lsb_S` | the same step's DNL with its sign |
| `dnl_code_S` | the code that the step leads into, the lowest of equal steps |
| `pair_cap_ff_t1_CELL`, `pair_cap_ff_t0_CELL` | the two capacitors of a floating pair |
| `pair_mismatch_pct_CELL` | 100 \|C_1 - C_0\| / their mean, which the row `cap_mismatch_CELL` holds to 1.0 % |
| `bottom_ground_ff_CELL` | BOT to G |
| `top_ground_ff_t1_CELL`, `top_ground_ff_t0_CELL` | T1 and T0 to G |

For the DNL, the six capacitances are scaled so that they sum to 63 LSB. The output of each code from 0 to 63 is the sum of the weights of its set bits, and the DNL of a step is its height less 1 LSB. The first prototype's ratios, 34.5:19:9.5:5.5:3:1.5, give a ratio error of 28.1 % at bit 5 and a DNL of -4.45 LSB into code 32. Both fail their rows.

The pair rows hold the two capacitors to 1.0 %. The double sampler's gain is C_s / C_f, so a mismatch of the pair moves the chain's gain by the same fraction. The gain rows allow 5 %, and 1 % leaves the rest to the amplifiers' finite gain and the feedback strings.

A missing output file, cell or bit, a value that is not a positive number, a figure printed twice, or a table that lacks one of the three arrays or gives it other weights stops the script with an error that names it, and no figure is printed.

## Running the deck outside signoff

You can run the deck on any netlist that defines the cells. The tests do this with the stand-in cells of `tests/cases/caparray/standin.spice`, which are capacitors only.

    python3 benches/caparray_deck.py build/caparray.sp --table tests/cases/caparray/table.tsv --include $PWD/tests/cases/caparray/standin.spice
    (cd build && ngspice -b caparray.sp > run.log)
    python3 benches/caparray.py --table tests/cases/caparray/table.tsv --log build/run.log

A deck for an extracted netlist also needs the kit's models, since the MiM units are subcircuits of the kit.

## Results

The figures of every bit at every corner are in the Measured arrays section of [caparray.md](caparray.md).

## Hand checks

`benches/test_caparray.py` compares the extracted caparray_pair_medium, from `signoff extract`, with the kit's values.

One unit is the capacitance between BOT and one top plate. Magic's defaults for cap_mim_m3_1 in the kit's `libs.tech/magic/sky130A.tcl` (the procedure `sky130::sky130_fd_pr__cap_mim_m3_1_defaults`) give 2.00 fF/um2 of area and 0.19 fF/um of perimeter. The 22.17 um unit then has 2.00 x 22.17^2 + 0.19 x 4 x 22.17 = 999.9 fF, and the extracted unit at tt has 1041.0 fF, 4.1 % more. The test allows 10 %. Most of the excess is Magic's overlap of metal 4 over metal 3 inside the capacitor, which [caparray.md](caparray.md) explains. The one-unit bits of the binary arrays also carry their leads to G, so C_0 lies above the same formula by 24 % (small, 9.52 fF), 10 % (medium, 53.8 fF) and 6.7 % (large, 207.6 fF).

BOT to G comes from BOT's metal 3 alone, since no other layer of G lies near it. The extract section of the kit's `libs.tech/magic/sky130A.tech` gives, among its nominal values, these lines.

| line | value |
|---|---|
| `defaultareacap allm3 metal3 12.37` | 12.37 aF/um2 from metal 3 to the substrate |
| `defaultperimeter allm3 metal3 40.99` | 40.99 aF/um of fringe from metal 3's edge to the substrate |
| `defaultsidewall allm3 metal3 74.0 0.40` | 74.0 aF/um x length / (gap + 0.40 um) to metal 3 beside it, within the side halo of 8 um |

BOT's metal 3 is one rectangle of 50.72 by 22.57 um, 1144.8 um2 with 146.58 um of edge, and the grounded metal 3 around it lies 1.2 um away on all four sides. Area gives 14.16 fF, the side coupling 6.78 fF and the fringe 6.01 fF. The neighbouring metal 3 shields part of the fringe, so the estimate spans 20.94 fF without the fringe to 26.95 fF with all of it. The extracted 24.83 fF lies inside. The test reads the geometry from the GDS and the values from the kit's files, and it requires the extracted figure within 10 % outside that span. Twice the stray gives 49.66 fF, and a dummy unit hung on BOT gives 1021.2 fF, and the test confirms that both fail.
