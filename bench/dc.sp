* WIGSA dc transfer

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

* full scale of the gain code, 1 V at OUT
.param full_scale={gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m}
.csparam full_scale={full_scale}

.control
set wr_singlescale
set wr_vecnames

* report the code's full scale for tcl/dc.tcl
echo "setting full_scale $&full_scale"
let sweep_high = 1.2 * full_scale
let sweep_low = -sweep_high
let sweep_step = 0.1 * full_scale

* sweep the difference at Vcm 0.8 V
dc vd $&sweep_low $&sweep_high $&sweep_step
let vdin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vstage1 = v(xamp.v1) - v(xamp.v2)
wrdata dc_diff_low.txt vdin vout vstage1

* sweep the difference at Vcm 1.4 V
alter vcm dc = 1.4
dc vd $&sweep_low $&sweep_high $&sweep_step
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
