WIGSA bias distributor bench
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_bias.sp

* supplies
vdda vdda 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 {dvdd}

* sequencer levels: OFF, WAKE at 6 us, SETTLE at 9 us, ON with a crossed phase from 10 to 12 us, OFF again at 14 us
vbiasen bias_en 0 pwl(0 0 6u 0 6.005u {dvdd} 14u {dvdd} 14.005u 0)
vclamp clamp 0 pwl(0 {dvdd} 9u {dvdd} 9.005u 0 14u 0 14.005u {dvdd})

* gain code: 01 in WAKE, 10 in SETTLE and ON, 00 in OFF
vgain1 gain_sel1 0 pwl(0 0 9u 0 9.005u {dvdd} 14u {dvdd} 14.005u 0)
vgain0 gain_sel0 0 pwl(0 0 6u 0 6.005u {dvdd} 9u {dvdd} 9.005u 0)

* chopper phase: crossed from 10 to 12 us in ON
vchop chop 0 pwl(0 0 10u 0 10.002u {dvdd} 12u {dvdd} 12.002u 0)

* Return the reference current to ground, off in power-down, so VDDA carries only leakage.
iref 0 ibias pwl(0 0 6u 0 6.05u 10u 14u 10u 14.05u 0)
rref ibias 0 100meg

* Hold each sink at an op-amp bias diode's level when awake and at VDDA in power-down.
vib1 vdda ib1 pwl(0 0 6u 0 6.1u 1.2 14u 1.2 14.1u 0)
vib2 vdda ib2 pwl(0 0 6u 0 6.1u 1.2 14u 1.2 14.1u 0)
vib3 vdda ib3 pwl(0 0 6u 0 6.1u 1.2 14u 1.2 14.1u 0)
vib4 vdda ib4 pwl(0 0 6u 0 6.1u 1.2 14u 1.2 14.1u 0)

* REF, OUT pulled 1 V above it
vref ref 0 1.65
vdrive drive 0 2.65
rdrive drive out 100k
cout out 0 5p

* power-down switch gates of A1 and A2, and of A3 and A4
cbias_down bias_down 0 0.4p
cbias_down_n bias_down_n 0 0.4p
chold_down hold_down 0 0.4p
chold_down_n hold_down_n 0 0.4p

* follower and output switch gates of the difference stage
cfollow follow 0 0.1p
cfollow_n follow_n 0 0.1p
cconnect connect 0 0.15p
cconnect_n connect_n 0 0.25p

* tap switch gates of the first stage
ctap_equal tap_equal 0 0.1p
ctap_differ tap_differ 0 0.1p
ctap25 tap25 0 0.1p
ctap26 tap26 0 0.1p

* chopper switch gates, two 16 um switches and their wire each
cchop_d chop_d 0 0.15p
cchop_x chop_x 0 0.15p

xbias vdda 0 dvdd ibias bias_en clamp gain_sel1 gain_sel0 chop ref out ib1 ib2 ib3 ib4 bias_down bias_down_n hold_down hold_down_n follow follow_n connect connect_n vdda_ok
+ tap_equal tap_differ tap25 tap26 chop_d chop_x wigsa_bias

.tran 2n 18u

.control
run

* power-down current, the sinks included because their sources hang from VDDA
meas tran ipd_vdda avg i(vdda) from=5u to=6u
let pd_current_ua = -1e6 * ipd_vdda
echo "pd_current_ua = $&pd_current_ua"

* sink currents
meas tran isink1 avg i(vib1) from=12u to=13.9u
meas tran isink2 avg i(vib2) from=12u to=13.9u
meas tran isink3 avg i(vib3) from=12u to=13.9u
meas tran isink4 avg i(vib4) from=12u to=13.9u
let ib1_ua = 1e6 * isink1
let ib2_ua = 1e6 * isink2
let ib3_ua = 1e6 * isink3
let ib4_ua = 1e6 * isink4
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
echo "ib3_ua = $&ib3_ua"
echo "ib4_ua = $&ib4_ua"

* clamp on-resistance in WAKE
meas tran vout_wake find v(out) at=8.9u
let iclamp = (2.65 - vout_wake) / 100e3
let clamp_offset_mv = 1e3 * (vout_wake - 1.65)
let clamp_ron_ohm = (vout_wake - 1.65) / iclamp
echo "clamp_offset_mv = $&clamp_offset_mv"
echo "clamp_ron_ohm = $&clamp_ron_ohm"

* clamp leakage into REF with the clamp open
meas tran ileak avg i(vref) from=13u to=13.9u
let gate_leak_na = abs(1e9 * ileak)
echo "gate_leak_na = $&gate_leak_na"

* shifter delays
meas tran delay_bias_off_n_rise trig v(bias_en) val=0.5 rise=1 targ v(xbias.bias_off_n) val=1.5 rise=1 td=2u
meas tran delay_bias_off_fall trig v(bias_en) val=0.5 rise=1 targ v(xbias.bias_off) val=1.5 fall=1 td=2u
meas tran delay_clamp_on_fall trig v(clamp) val=0.5 fall=1 targ v(xbias.clamp_on) val=1.5 fall=1 td=2u
meas tran delay_clamp_on_n_rise trig v(clamp) val=0.5 fall=1 targ v(xbias.clamp_on_n) val=1.5 rise=1 td=2u
meas tran delay_bias_down_n_fall trig v(bias_en) val=0.5 fall=1 targ v(bias_down_n) val=1.5 fall=1 td=2u
meas tran delay_bias_off_rise trig v(bias_en) val=0.5 fall=1 targ v(xbias.bias_off) val=1.5 rise=1 td=10u
meas tran delay_clamp_on_rise trig v(clamp) val=0.5 rise=1 targ v(xbias.clamp_on) val=1.5 rise=1 td=10u
meas tran delay_clamp_on_n_fall trig v(clamp) val=0.5 rise=1 targ v(xbias.clamp_on_n) val=1.5 fall=1 td=10u
let shift_delay_ns = 0
foreach delay delay_bias_off_n_rise delay_bias_off_fall delay_clamp_on_fall delay_clamp_on_n_rise delay_bias_off_rise delay_clamp_on_rise delay_clamp_on_n_fall
  let shift_delay_ns = (shift_delay_ns + 1e9 * $delay + abs(shift_delay_ns - 1e9 * $delay)) / 2
end
echo "shift_delay_ns = $&shift_delay_ns"

* order of the clamp, output and follower switches, at half VDDA
* On release the clamp opens, then the output switch closes, then the P and M
* switches open. On entry the P and M switches close at once, the output switch
* opens once A3 has walked OUT to REFB, then the clamp closes and the bias goes down.
let half = v(vdda) / 2
let clamp_gate = v(xbias.clamp_gate) - half
let connect_gate = v(connect) - half
let follow_gate = v(follow) - half
let down_gate = v(bias_down) - half
let hold_gate = v(hold_down) - half
meas tran release_clamp_off when clamp_gate=0 fall=1 td=9u
meas tran release_connect_on when connect_gate=0 rise=1 td=9u
meas tran release_follow_off when follow_gate=0 fall=1 td=9u
meas tran entry_follow_on when follow_gate=0 rise=1 td=14u
meas tran entry_connect_off when connect_gate=0 fall=1 td=14u
meas tran entry_clamp_on when clamp_gate=0 rise=1 td=14u
meas tran entry_down when down_gate=0 rise=1 td=14u
meas tran entry_hold when hold_gate=0 rise=1 td=14u
meas tran vtop find v(vdda) at=13.9u
let ramp_low = 0.1 * vtop
let ramp_high = 0.9 * vtop
meas tran follow_ramp_start when v(follow)=$&ramp_low rise=1 td=14u
meas tran follow_ramp_end when v(follow)=$&ramp_high rise=1 td=14u
let release_connect_gap_ns = 1e9 * (release_connect_on - release_clamp_off)
let release_follow_gap_ns = 1e9 * (release_follow_off - release_connect_on)
let entry_clamp_gap_ns = 1e9 * (entry_clamp_on - entry_connect_off)
let entry_down_gap_ns = 1e9 * (entry_down - entry_clamp_on)
let walk_us = 1e6 * (entry_connect_off - entry_follow_on)
let hold_us = 1e6 * (entry_hold - entry_down)
let entry_follow_ns = 1e9 * (entry_follow_on - 14u)
let gaps = vector(4)
let gaps[0] = release_connect_gap_ns
let gaps[1] = release_follow_gap_ns
let gaps[2] = entry_clamp_gap_ns
let gaps[3] = entry_down_gap_ns
let switch_gap_ns = vecmin(gaps)
echo "release_connect_gap_ns = $&release_connect_gap_ns"
echo "release_follow_gap_ns = $&release_follow_gap_ns"
echo "entry_follow_ns = $&entry_follow_ns"
echo "walk_us = $&walk_us"
echo "hold_us = $&hold_us"
let follow_ramp_ns = 1e9 * (follow_ramp_end - follow_ramp_start)
echo "follow_ramp_ns = $&follow_ramp_ns"
echo "entry_clamp_gap_ns = $&entry_clamp_gap_ns"
echo "entry_down_gap_ns = $&entry_down_gap_ns"
echo "switch_gap_ns = $&switch_gap_ns"


* gap between the chopper gates at 0.5 V, below which no switch conducts
meas tran direct_off when v(chop_d)=0.5 fall=1 td=9u
meas tran crossed_on when v(chop_x)=0.5 rise=1 td=9u
meas tran crossed_off when v(chop_x)=0.5 fall=1 td=11u
meas tran direct_on when v(chop_d)=0.5 rise=1 td=11u
let gap_to_crossed_ns = 1e9 * (crossed_on - direct_off)
let gap_to_direct_ns = 1e9 * (direct_on - crossed_off)
let chop_gap_ns = (gap_to_crossed_ns + gap_to_direct_ns - abs(gap_to_crossed_ns - gap_to_direct_ns)) / 2
echo "gap_to_crossed_ns = $&gap_to_crossed_ns"
echo "gap_to_direct_ns = $&gap_to_direct_ns"
echo "chop_gap_ns = $&chop_gap_ns"
meas tran chop_delay trig v(chop) val=0.5 rise=1 td=9u targ v(chop_x) val=1.5 rise=1 td=9u
let chop_delay_ns = 1e9 * chop_delay
echo "chop_delay_ns = $&chop_delay_ns"

* outputs and latches at their rails in OFF, WAKE, ON and OFF again
meas tran vsupply find v(vdda) at=17.9u
let rail_error_v = 0
foreach time 5.9u 8.9u 11.9u 13.9u 17.9u
  meas tran enable_now find v(bias_en) at=$time
  meas tran clamp_now find v(clamp) at=$time
  meas tran bias_down_n_now find v(bias_down_n) at=$time
  meas tran bias_down_now find v(bias_down) at=$time
  meas tran clamp_on_now find v(xbias.clamp_on) at=$time
  meas tran clamp_on_n_now find v(xbias.clamp_on_n) at=$time
  meas tran follow_now find v(follow) at=$time
  meas tran follow_n_now find v(follow_n) at=$time
  meas tran connect_now find v(connect) at=$time
  meas tran connect_n_now find v(connect_n) at=$time
  meas tran bias_lat_now find v(xbias.xshiftbias.lat) at=$time
  meas tran bias_lat_n_now find v(xbias.xshiftbias.lat_n) at=$time
  meas tran clamp_lat_now find v(xbias.xshiftclamp.lat) at=$time
  meas tran clamp_lat_n_now find v(xbias.xshiftclamp.lat_n) at=$time
  meas tran gain1_now find v(gain_sel1) at=$time
  meas tran gain0_now find v(gain_sel0) at=$time
  meas tran tap_equal_now find v(tap_equal) at=$time
  meas tran tap_differ_now find v(tap_differ) at=$time
  meas tran tap25_now find v(tap25) at=$time
  meas tran tap26_now find v(tap26) at=$time
  meas tran chop_now find v(chop) at=$time
  meas tran chop_lat_now find v(xbias.xshiftchop.lat) at=$time
  meas tran chop_lat_n_now find v(xbias.xshiftchop.lat_n) at=$time
  meas tran chop_d_now find v(chop_d) at=$time
  meas tran chop_x_now find v(chop_x) at=$time
  let high_bias = vsupply * (enable_now gt 0.5)
  let high_clamp = vsupply * (clamp_now gt 0.5)
  let code_one = (gain1_now lt 0.5) * (gain0_now gt 0.5)
  let code_two = (gain1_now gt 0.5) * (gain0_now lt 0.5)
  let high_chop = vsupply * (chop_now gt 0.5)
  let errors = vector(20)
  let errors[0] = abs(bias_down_n_now - high_bias)
  let errors[1] = abs(bias_down_now - vsupply + high_bias)
  let errors[2] = abs(bias_lat_now - high_bias)
  let errors[3] = abs(bias_lat_n_now - vsupply + high_bias)
  let errors[4] = abs(clamp_on_now - high_clamp)
  let errors[5] = abs(clamp_on_n_now - vsupply + high_clamp)
  let errors[6] = abs(clamp_lat_now - high_clamp)
  let errors[7] = abs(clamp_lat_n_now - vsupply + high_clamp)
  let errors[8] = abs(tap_equal_now - vsupply * (1 - code_one - code_two))
  let errors[9] = abs(tap_differ_now - vsupply * (code_one + code_two))
  let errors[10] = abs(tap25_now - vsupply * code_two)
  let errors[11] = abs(tap26_now - vsupply * code_one)
  let errors[12] = abs(chop_lat_now - high_chop)
  let errors[13] = abs(chop_lat_n_now - vsupply + high_chop)
  let errors[14] = abs(chop_x_now - high_chop)
  let errors[15] = abs(chop_d_now - vsupply + high_chop)
  let errors[16] = abs(follow_now - high_clamp)
  let errors[17] = abs(follow_n_now - vsupply + high_clamp)
  let errors[18] = abs(connect_now - vsupply + high_clamp)
  let errors[19] = abs(connect_n_now - high_clamp)
  let worst = vecmax(errors)
  let rail_error_v = (rail_error_v + worst + abs(rail_error_v - worst)) / 2
end
echo "rail_error_v = $&rail_error_v"
.endc
.end
