* WIGSA chopped readings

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

* awake amplifier, one crossed and one direct phase at each input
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

* run +90% of full scale at Vcm 1.1 V
echo "case pos vd $&vd_case"
echo "case pos vcm 1.1"
alter vd dc = $&vd_case
tran 20n $&t_stop
let vout = v(out)
let vref = v(ref)
let chop = v(chop)
let vinp = v(inp)
let vinn = v(inn)
wrdata chop_pos.txt vout vref chop vinp vinn

* run -90% of full scale
let vd_neg = -vd_case
echo "case neg vd $&vd_neg"
echo "case neg vcm 1.1"
alter vd dc = $&vd_neg
tran 20n $&t_stop
let vout = v(out)
let vref = v(ref)
let chop = v(chop)
let vinp = v(inp)
let vinn = v(inn)
wrdata chop_neg.txt vout vref chop vinp vinn

* run zero input, where OUT moves by the offset alone and a kick would show
echo "case zero vd 0"
echo "case zero vcm 1.1"
alter vd dc = 0
tran 20n $&t_stop
let vout = v(out)
let vref = v(ref)
let chop = v(chop)
let vinp = v(inp)
let vinn = v(inn)
wrdata chop_zero.txt vout vref chop vinp vinn
.endc

.end
