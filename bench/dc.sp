* WIGSA dc transfer

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_amp.sp

* amplifier awake with its bench sources and load
.include bench/awake_fixture.inc

.control
set wr_singlescale
set wr_vecnames

* sweep the difference at Vcm 0.8 V
dc vd -0.06 0.06 0.005
let vdin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vstage1 = v(xamp.v1) - v(xamp.v2)
wrdata dc_diff_low.txt vdin vout vstage1

* sweep the difference at Vcm 1.4 V
alter vcm dc = 1.4
dc vd -0.06 0.06 0.005
let vdin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vstage1 = v(xamp.v1) - v(xamp.v2)
wrdata dc_diff_high.txt vdin vout vstage1

* sweep the common mode at zero difference
alter vd dc = 0
dc vcm 0.8 1.4 0.01
let vcm = 0.5 * (v(inp) + v(inn))
let vout = v(out) - v(ref)
wrdata dc_cm.txt vcm vout
.endc

.end
