Feedback string returned to the VCM port

* This is a study deck of the plan, not a signed-off block. Each preamplifier
* is an ideal VCVS with a gain of 1e6, so only the string and the VCM port
* model set the gain and the noise.

.param rstring=40k

* Set 300 K so the resistor noise is 4kT*R at T = 300 K
.options temp=26.85 tnom=26.85

* Split the string at the 1/5 and 1/40 taps
.subckt feedback_string out tap5 tap40 foot
Rtop out tap5 {rstring*4/5}
Rmiddle tap5 tap40 {rstring*7/40}
Rbottom tap40 foot {rstring/40}
.ends

* Model the VCM port as the benches do
.subckt vcm_port pin
Vreference reference 0 dc 0.9
Rsource reference pin 1k
Cpin pin 0 10p
.ends

* Build the x40 configuration
Vin40 in40 0 dc 0.9 ac 1
Eamp40 out40 0 in40 tap40_40 1e6
Xstring40 out40 tap5_40 tap40_40 vcm40 feedback_string
Xport40 vcm40 vcm_port

* Build the x5 configuration
Vin5 in5 0 dc 0.9 ac 1
Eamp5 out5 0 in5 tap5_5 1e6
Xstring5 out5 tap5_5 tap40_5 vcm5 feedback_string
Xport5 vcm5 vcm_port

.control
set num_threads=1
set noaskquit

* Define the hand formula constants
let boltzmann = 1.380649e-23
let kelvin = 300
let bandwidth = 45e6
let sampler_factor = 2

foreach label 40k 95k 200k 760k 800k 4meg
  echo "running rstring = $label"
  alterparam rstring = $label
  reset
  setplot const
  let rstring_ohm_$label = $label

  * Apply the hand formula to each tap's Thevenin resistance
  let tap_x40_kohm_$label = $label * (1/40) * (39/40) / 1e3
  let tap_x5_kohm_$label = $label * (1/5) * (4/5) / 1e3
  let hand_density_x40_nv_$label = sqrt(4 * boltzmann * kelvin * tap_x40_kohm_$label * 1e3) * 1e9
  let hand_density_x5_nv_$label = sqrt(4 * boltzmann * kelvin * tap_x5_kohm_$label * 1e3) * 1e9
  let hand_rms_x40_uv_$label = hand_density_x40_nv_$label * 1e-9 * sqrt(bandwidth * sampler_factor) * 1e6
  let hand_rms_x5_uv_$label = hand_density_x5_nv_$label * 1e-9 * sqrt(bandwidth * sampler_factor) * 1e6
  let claim_x40_$label = $label / ($label / 40 + 1e3)

  * Measure the settled gains at 1 kHz against the VCM pin
  ac lin 1 1k 1k
  setplot const
  let gain_x40_$label = real(ac1.v(out40) - ac1.v(vcm40))
  let gain_x5_$label = real(ac1.v(out5) - ac1.v(vcm5))
  let error_x40_pct_$label = (gain_x40_$label / 40 - 1) * 100
  let error_x5_pct_$label = (gain_x5_$label / 5 - 1) * 100
  print rstring_ohm_$label claim_x40_$label gain_x40_$label gain_x5_$label
  print error_x40_pct_$label error_x5_pct_$label
  destroy all

  * Integrate the input-referred noise of each tap to 45 MHz
  noise v(out40, vcm40) vin40 dec 50 1k 45meg
  setplot const
  let density_x40_nv_$label = noise1.inoise_spectrum[0] * 1e9
  let rms_x40_uv_$label = noise2.inoise_total * sqrt(sampler_factor) * 1e6
  print tap_x40_kohm_$label density_x40_nv_$label hand_density_x40_nv_$label
  print rms_x40_uv_$label hand_rms_x40_uv_$label
  destroy all
  noise v(out5, vcm5) vin5 dec 50 1k 45meg
  setplot const
  let density_x5_nv_$label = noise1.inoise_spectrum[0] * 1e9
  let rms_x5_uv_$label = noise2.inoise_total * sqrt(sampler_factor) * 1e6
  print tap_x5_kohm_$label density_x5_nv_$label hand_density_x5_nv_$label
  print rms_x5_uv_$label hand_rms_x5_uv_$label
  destroy all
end

quit
.endc

.end
