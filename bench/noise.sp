* WIGSA output noise

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_amp.sp

* amplifier awake with its bench sources and load
.include bench/awake_fixture.inc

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
.endc

.end
