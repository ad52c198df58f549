WIGSA first-stage common-mode step

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_refbuf.sp

* supplies
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* both inputs from 0.8 V to 1.4 V at 2 us, 20 ns edge, 100 Ohm source each
vinp inp_src 0 pwl(0 0.8 2u 0.8 2.02u 1.4)
vinn inn_src 0 pwl(0 0.8 2u 0.8 2.02u 1.4)
rinp inp_src inp 100
rinn inn_src inn 100

* REF through 1 kOhm
vref ref_src 0 1.65
rref ref_src ref 1k

* reference current from its own supply
vibias ibias_supply 0 {vdd}
ibias ibias_supply ibias 10u
ribias ibias_supply ibias 10Meg

* sequencer levels held awake at code 00
rbias_en dvdd bias_en 1k
rclamp clamp 0 1k
rgain_sel1 gain_sel1 0 1k
rgain_sel0 gain_sel0 0 1k
rchop chop 0 1k

* first stage strapped as in the macro, loaded by the difference stage
xstage1 vdda 0 inp inn v1 v2 v1 v2 ib1 ib2 bias_down bias_down_n tap_equal tap_differ tap25 tap26 tap_equal chop_d chop_x wigsa_stage1

xdiff vdda 0 v1 v2 refb o3 o3 out out ib3 hold_down hold_down_n follow follow_n connect connect_n wigsa_diffamp
xref vdda 0 ref refb refb ib4 hold_down hold_down_n wigsa_refbuf
xbias vdda 0 dvdd ibias bias_en clamp gain_sel1 gain_sel0 chop ref out ib1 ib2 ib3 ib4 bias_down bias_down_n hold_down hold_down_n follow follow_n connect connect_n vdda_ok
+ tap_equal tap_differ tap25 tap26 chop_d chop_x wigsa_bias

* wire loads of wigsa_amp
cwire_out out 0 100f
cwire_refb refb 0 80f
cwire_v1 v1 0 60f
cwire_v2 v2 0 60f
cwire_ib1 ib1 0 50f
cwire_ib2 ib2 0 50f
cwire_ib3 ib3 0 50f
cwire_ib4 ib4 0 50f
cwire_vdda_ok vdda_ok 0 50f

* load
cout out 0 5p

.control
save v(v1)
tran 2n 6u 0 2n

* levels before the step and at the end
meas tran v1_start avg v(v1) from=1.5u to=2u
meas tran v1_end avg v(v1) from=5.5u to=6u
meas tran v1_peak max v(v1) from=2u to=6u
let step = v1_end - v1_start
let overshoot = 100 * (v1_peak - v1_end) / abs(step)

* last sample outside the 0.5% band, from the start of the input edge
let outside = abs(v(v1) - v1_end) gt 0.005 * abs(step)
let settle = 1e9 * (vecmax(time * outside) - 2u)

echo "cm_step_v = $&step"
echo "cm_overshoot_pct = $&overshoot"
echo "cm_settle_ns = $&settle"
.endc

.end
