* WIGSA chopped readings over the common mode

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

.param gain_code=0
.param share=0.9
.param vd_case={share * (gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m)}
.csparam vd_case={vd_case}

* awake amplifier, one crossed and one direct phase
.include bench/chop_fixture.inc

.control
save v(out) v(ref) v(chop) v(inp) v(inn)
set wr_singlescale
set wr_vecnames

* report the timing for tcl/chop.tcl
echo "timing t_clock $&t_clock"
echo "timing t_swap $&t_swap"
echo "timing settle_cycles $&ready_cycles"
echo "timing phase_cycles $&phase_cycles"
echo "timing t_stop $&t_stop"

* run +90% of full scale at Vcm 0.8 V
echo "case low vd $&vd_case"
echo "case low vcm 0.8"
alter vd dc = $&vd_case
alter vcm dc = 0.8
tran 20n $&t_stop
let vout = v(out)
let vref = v(ref)
let chop = v(chop)
let vinp = v(inp)
let vinn = v(inn)
wrdata chop_low.txt vout vref chop vinp vinn

* run it at Vcm 1.4 V
echo "case high vd $&vd_case"
echo "case high vcm 1.4"
alter vcm dc = 1.4
tran 20n $&t_stop
let vout = v(out)
let vref = v(ref)
let chop = v(chop)
let vinp = v(inp)
let vinn = v(inn)
wrdata chop_high.txt vout vref chop vinp vinn
.endc

.end
