* WIGSA closed-loop response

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

.control
set wr_singlescale
set wr_vecnames

* differential response at Vcm 0.8 V
ac dec 20 100 10Meg
let ad = mag((v(out) - v(ref)) / (v(inp) - v(inn)))
meas ac ad_dc find ad at=100
let level = 0.7071 * ad_dc
meas ac bw when ad=level fall=1
meas ac ad_100k find ad at=100e3
set bw_low = "$&bw"
set ad_low = "$&ad_100k"
wrdata ac_diff_low.txt ad

* differential response at Vcm 1.4 V
alter vcm dc = 1.4
ac dec 20 100 10Meg
let ad = mag((v(out) - v(ref)) / (v(inp) - v(inn)))
meas ac ad_dc find ad at=100
let level = 0.7071 * ad_dc
meas ac bw when ad=level fall=1
meas ac ad_100k find ad at=100e3
set bw_high = "$&bw"
set ad_high = "$&ad_100k"
wrdata ac_diff_high.txt ad

* common-mode response at Vcm 1.4 V
alter vd ac = 0
alter vcm ac = 1
ac dec 20 100 10Meg
let acm = mag((v(out) - v(ref)) / (0.5 * (v(inp) + v(inn))))
meas ac acm_100k find acm at=100e3
set cmrr_high = "$&acm_100k"
wrdata ac_cm_high.txt acm

* common-mode response at Vcm 0.8 V
alter vcm dc = 0.8
ac dec 20 100 10Meg
let acm = mag((v(out) - v(ref)) / (0.5 * (v(inp) + v(inn))))
meas ac acm_100k find acm at=100e3
wrdata ac_cm_low.txt acm

* report the worse end
let bw_khz = $bw_low / 1e3
if $bw_high < $bw_low
  let bw_khz = $bw_high / 1e3
end
let cmrr = 20 * log10($ad_low / acm_100k)
let cmrr_other = 20 * log10($ad_high / $cmrr_high)
if cmrr_other < cmrr
  let cmrr = cmrr_other
end
echo "bw_khz = $&bw_khz"
echo "cmrr_100k_db = $&cmrr"
.endc

.end
