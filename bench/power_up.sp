* WIGSA power-up with VDDA ahead of DVDD

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* timing
* VDDA ramps while DVDD is 0 V. DVDD follows, then the sequencer leaves reset and PD falls.
* Ramp VDDA in 1 us, because a fast ramp is the harder case: the DVDD detector's sense
* node lags it most, and a 10 us ramp left every latch ten times closer to its rail.
.param t_vdda=0.5u
.param t_ramp=1u
.param t_dvdd={t_vdda + t_ramp + 4.5u}
.param t_dvdd_ramp=1u
.param t_reset={t_dvdd + 1.5u}
.param t_release={t_dvdd + 2u}
.param t_stop={t_release + 11u}
.param t_clock=100n
.param vcm=0.8 vd=50m
.csparam t_vdda={t_vdda}
.csparam t_ramp={t_ramp}
.csparam t_dvdd={t_dvdd}
.csparam t_release={t_release}
.csparam t_stop={t_stop}
.csparam vd={vd}
.csparam dvdd_level={dvdd}
.csparam vdda_level={vdd}

* supplies
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + t_dvdd_ramp} {dvdd})

* sequencer inputs at DVDD, dead while DVDD is absent
vclk clk_src 0 pulse(0 {dvdd} {t_dvdd + t_dvdd_ramp} 1.5n 1.5n {t_clock / 2 - 1.5n} {t_clock})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {t_reset} 0 {t_reset + 2n} {dvdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + t_dvdd_ramp} {dvdd} {t_release} {dvdd} {t_release + 2n} 0)
rpd pd_src pd 50

* gain code bits at DVDD, from the code (0, 1 or 2), dead while DVDD is absent
.param gain_code=0
vgain1 gain1_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + t_dvdd_ramp} {dvdd * floor(gain_code / 2)})
vgain0 gain0_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + t_dvdd_ramp} {dvdd * (gain_code - 2 * floor(gain_code / 2))})
rgain1 gain1_src gain1 50
rgain0 gain0_src gain0 50

* chopping request at DVDD, off by default, dead while DVDD is absent
.param chop_en=0
vchop_en chop_en_src 0 pwl(0 0 {t_dvdd} 0 {t_dvdd + t_dvdd_ramp} {dvdd * chop_en})
rchop_en chop_en_src chop_en 50

* Start the reference current at PD release, so that VDDA carries only the macro's own
* current while DVDD is absent.
vibias ibias_supply 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
iibias ibias_supply ibias pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
ribias ibias_supply ibias 10Meg

* sense inputs, 100 Ohm source each
vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}
rinp inp_src inp 100
rinn inn_src inn 100

* REF through 1 kOhm, rising with VDDA
vref ref_src 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} 1.65)
rref ref_src ref 1k

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 phase wigsa_amp

* sequencer output stage on DVDD
* The logic's own drivers sit on DVDD, so BIAS_EN and CLAMP read 0 V while DVDD is
* absent, whatever the sequencer model holds.
.subckt logic_buffer IN OUT DVDD VSS
xinvp mid IN DVDD DVDD sg13_lv_pmos w=1u l=0.13u ng=1
xinvn mid IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
xbufp OUT mid DVDD DVDD sg13_lv_pmos w=2u l=0.13u ng=1
xbufn OUT mid VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends logic_buffer

* sequencer RTL in Icarus
.model seq_in adc_bridge in_low={dvdd / 2} in_high={dvdd / 2}
.model seq_out dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wigsa_seq.vvp"]
aseq_in [clk rst_n pd vdda_ok gain1 gain0 chop_en] [clk_d rst_n_d pd_d vdda_ok_d gain1_d gain0_d chop_en_d] seq_in
aseq [clk_d rst_n_d pd_d vdda_ok_d gain1_d gain0_d chop_en_d] [bias_en_d clamp_d ready_d gain_sel1_d gain_sel0_d phase_d] seq_logic
aseq_out [bias_en_d clamp_d ready_d gain_sel1_d gain_sel0_d phase_d] [bias_en_model clamp_model ready_model gain_sel1_model gain_sel0_model phase_model] seq_out
xbias_en bias_en_model bias_en_drv dvdd 0 logic_buffer
xclamp clamp_model clamp_drv dvdd 0 logic_buffer
xready ready_model ready_drv dvdd 0 logic_buffer
xgain_sel1 gain_sel1_model gain_sel1_drv dvdd 0 logic_buffer
xgain_sel0 gain_sel0_model gain_sel0_drv dvdd 0 logic_buffer
xphase phase_model phase_drv dvdd 0 logic_buffer
rbias_en bias_en_drv bias_en 100
rclamp clamp_drv clamp 100
rready ready_drv ready 100
rgain_sel1 gain_sel1_drv gain_sel1 100
rgain_sel0 gain_sel0_drv gain_sel0 100
rphase phase_drv phase 100
cready ready 0 50f

.control
save v(vdda) v(dvdd) v(out) v(ref) v(xamp.refb) v(ready) i(vvdda)
save v(xamp.bias_down) v(xamp.bias_down_n) v(xamp.xbias.clamp_on) v(xamp.xbias.clamp_on_n)
save v(xamp.follow) v(xamp.follow_n) v(xamp.connect) v(xamp.connect_n)
save v(xamp.xbias.xshiftbias.lat) v(xamp.xbias.xshiftbias.lat_n)
save v(xamp.xbias.xshiftclamp.lat) v(xamp.xbias.xshiftclamp.lat_n)
save v(xamp.xbias.xshiftgain1.lat) v(xamp.xbias.xshiftgain1.lat_n)
save v(xamp.xbias.xshiftgain0.lat) v(xamp.xbias.xshiftgain0.lat_n)
save v(xamp.xbias.xshiftchop.lat) v(xamp.xbias.xshiftchop.lat_n) v(xamp.chop_d) v(xamp.chop_x)
save v(xamp.xbias.dvdd_down) v(xamp.tap_equal)
tran 2n $&t_stop

* average VDDA's current over the last microsecond without DVDD
let absent_from = t_dvdd - 1u
meas tran ivdda_absent avg i(vvdda) from=$&absent_from to=$&t_dvdd
let dvdd_absent_ua = 1e6 * abs(ivdda_absent)
echo "dvdd_absent_ua = $&dvdd_absent_ua"

* measure the shifters against their OFF rails once VDDA has settled
* The bias, gain and chopper shifters hold lat low, the clamp shifter holds lat_n low,
* the decoder selects code 00, the chopper's direct switches are on, the follower
* switches of the difference stage are closed and its output switch is open.
let up_from = t_vdda + t_ramp + 0.5u
let bias_lat = v(xamp.xbias.xshiftbias.lat)
let bias_lat_n = v(vdda) - v(xamp.xbias.xshiftbias.lat_n)
let clamp_lat = v(vdda) - v(xamp.xbias.xshiftclamp.lat)
let clamp_lat_n = v(xamp.xbias.xshiftclamp.lat_n)
let bias_down = v(vdda) - v(xamp.bias_down)
let bias_down_n = v(xamp.bias_down_n)
let clamp_on = v(vdda) - v(xamp.xbias.clamp_on)
let clamp_on_n = v(xamp.xbias.clamp_on_n)
let follow = v(vdda) - v(xamp.follow)
let follow_n = v(xamp.follow_n)
let connect = v(xamp.connect)
let connect_n = v(vdda) - v(xamp.connect_n)
let gain1_lat = v(xamp.xbias.xshiftgain1.lat)
let gain1_lat_n = v(vdda) - v(xamp.xbias.xshiftgain1.lat_n)
let gain0_lat = v(xamp.xbias.xshiftgain0.lat)
let gain0_lat_n = v(vdda) - v(xamp.xbias.xshiftgain0.lat_n)
let tap_equal = v(vdda) - v(xamp.tap_equal)
let chop_lat = v(xamp.xbias.xshiftchop.lat)
let chop_lat_n = v(vdda) - v(xamp.xbias.xshiftchop.lat_n)
let chop_d = v(vdda) - v(xamp.chop_d)
let chop_x = v(xamp.chop_x)
let rail_absent_v = 0
foreach node bias_lat bias_lat_n clamp_lat clamp_lat_n bias_down bias_down_n clamp_on clamp_on_n follow follow_n connect connect_n gain1_lat gain1_lat_n gain0_lat gain0_lat_n tap_equal chop_lat chop_lat_n chop_d chop_x
  let gap = abs($node)
  meas tran gap_max max gap from=$&up_from to=$&t_dvdd
  let rail_absent_v = (rail_absent_v + gap_max + abs(rail_absent_v - gap_max)) / 2
end
echo "rail_absent_v = $&rail_absent_v"

* compare OUT and REFB with the REF pin without DVDD
let out_gap = abs(v(out) - v(ref))
let refb_gap = abs(v(xamp.refb) - v(ref))
meas tran out_gap_max max out_gap from=$&up_from to=$&t_dvdd
meas tran refb_gap_max max refb_gap from=$&up_from to=$&t_dvdd
let clamp_absent_mv = 1e3 * (out_gap_max + refb_gap_max + abs(out_gap_max - refb_gap_max)) / 2
echo "clamp_absent_mv = $&clamp_absent_mv"

* find DVDD where the forcing pull-downs let go on its ramp
let half_vdda = vdda_level / 2
meas tran dvdd_release_v find v(dvdd) when v(xamp.xbias.dvdd_down)=$&half_vdda fall=1
echo "dvdd_release_v = $&dvdd_release_v"

* read READY's time and OUT against REF + 20 (INP - INN) at its edge
let half_dvdd = dvdd_level / 2
meas tran t_ready when v(ready)=$&half_dvdd rise=1
meas tran out_ready find v(out) at=$&t_ready
meas tran ref_ready find v(ref) at=$&t_ready
let ready_us = 1e6 * (t_ready - t_release)
let wake_error_pct = 100 * (out_ready - ref_ready - 20 * vd) / (20 * vd)
echo "ready_us = $&ready_us"
echo "wake_error_pct = $&wake_error_pct"
.endc

.end
