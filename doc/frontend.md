# CCD front end

The front end is not built yet. This page holds its design as planned and the rules that the design must keep, so that each block starts from them. The specification rows and every block stand open in `signoff/pending`.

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
