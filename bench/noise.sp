* WIGSA output noise

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* amplifier awake with its bench sources and load
.include bench/awake_fixture.inc

* chopped reading: two samples one phase apart, input referred at the code's gain
.include build/seq_timing.inc
.param chop_phase={100n * (gain_code == 2 ? chop_phase_cycles_2 : gain_code == 1 ? chop_phase_cycles_1 : chop_phase_cycles_0)}
.param nominal_gain={gain_code == 2 ? 100 : gain_code == 1 ? 50 : 20}
.csparam chop_phase={chop_phase}
.csparam nominal_gain={nominal_gain}

.control
set wr_singlescale
set wr_vecnames

* integrate output noise 10 Hz to 100 kHz at Vcm 0.8 V
* point 40 of 20 a decade from 10 Hz is 1 kHz
noise v(out) vd dec 20 10 100k
setplot noise2
set vn_low = "$&onoise_total"
setplot noise1
let en_low = inoise_spectrum[40]
set en_low = "$&en_low"
wrdata noise_low.txt onoise_spectrum inoise_spectrum

* repeat at Vcm 1.4 V
alter vcm dc = 1.4
* each noise run adds two plots, so this run's are noise3 and noise4
noise v(out) vd dec 20 10 100k
setplot noise4
set vn_high = "$&onoise_total"
setplot noise3
let en_high = inoise_spectrum[40]
set en_high = "$&en_high"
wrdata noise_high.txt onoise_spectrum inoise_spectrum

* keep the worse end, full scale is 1 V peak at OUT
let vn = $vn_high
if $vn_low > $vn_high
  let vn = $vn_low
end
let en = $en_high
if $en_low > $en_high
  let en = $en_low
end
let dr = 20 * log10(0.7071 / vn)
let vn_uv = 1e6 * vn
let en_nv = 1e9 * en
echo "dr_db = $&dr"
echo "out_noise_uv = $&vn_uv"
echo "input_noise_1k_nv = $&en_nv"

* estimate the noise of one chopped reading at Vcm 1.1 V
* The reading (a - b) / 2 of two samples one phase apart weighs the output density
* by sin^2(pi f tau), which removes what lies below the chopping rate. Above ten
* times that rate the fine ripple of the weight is taken as its mean, 0.5.
alter vcm dc = 1.1
noise v(out) vd dec 200 10 100meg
setplot noise5
let phase_turns = frequency * chop_phase
let weight = (phase_turns lt 10) * sin(pi * phase_turns) ^ 2 + (phase_turns ge 10) * 0.5
let reading_power = integ(onoise_spectrum ^ 2 * weight)
let sample_power = integ(onoise_spectrum ^ 2)
let last = length(reading_power) - 1
let chop_noise_uv = 1e6 * sqrt(reading_power[last]) / nominal_gain
let sample_noise_uv = 1e6 * sqrt(sample_power[last]) / nominal_gain
echo "chop_noise_uv = $&chop_noise_uv"
echo "sample_noise_uv = $&sample_noise_uv"
.endc

.end
