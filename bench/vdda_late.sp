* WIGSA wake with VDDA after DVDD

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* timing
* DVDD is up, RST_N is released and PD is low from the start. VDDA arrives later.
.param t_vdda=20u
.param t_ramp=1u
.param t_stop=33u
.param t_clock=100n
.param vcm=0.8 vd=50m
.csparam t_vdda={t_vdda}
.csparam t_ramp={t_ramp}
.csparam t_stop={t_stop}
.csparam vd={vd}
.csparam dvdd_level={dvdd}

* supplies
vvdda vdda 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
vdvdd dvdd 0 {dvdd}

* sequencer inputs at DVDD
vclk clk_src 0 pulse(0 {dvdd} {t_clock / 2} 1.5n 1.5n {t_clock / 2 - 1.5n} {t_clock})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {dvdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50

* gain code bits at DVDD, from the code (0, 1 or 2)
.param gain_code=0
vgain1 gain1_src 0 {dvdd * floor(gain_code / 2)}
vgain0 gain0_src 0 {dvdd * (gain_code - 2 * floor(gain_code / 2))}
rgain1 gain1_src gain1 50
rgain0 gain0_src gain0 50

* chopping request at DVDD, off by default
.param chop_en=0
vchop_en chop_en_src 0 {dvdd * chop_en}
rchop_en chop_en_src chop_en 50

* reference current, REF and their supplies come up with VDDA
vibias ibias_supply 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} {vdd})
iibias ibias_supply ibias pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} 10u)
ribias ibias_supply ibias 10Meg
vref ref_src 0 pwl(0 0 {t_vdda} 0 {t_vdda + t_ramp} 1.65)
rref ref_src ref 1k

* sense inputs, 100 Ohm source each
vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}
rinp inp_src inp 100
rinn inn_src inn 100

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 phase wigsa_amp

* sequencer RTL in Icarus
.model seq_in adc_bridge in_low={dvdd / 2} in_high={dvdd / 2}
.model seq_out dac_bridge out_low=0 out_high={dvdd} t_rise=2n t_fall=2n
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wigsa_seq.vvp"]
aseq_in [clk rst_n pd vdda_ok gain1 gain0 chop_en] [clk_d rst_n_d pd_d vdda_ok_d gain1_d gain0_d chop_en_d] seq_in
aseq [clk_d rst_n_d pd_d vdda_ok_d gain1_d gain0_d chop_en_d] [bias_en_d clamp_d ready_d gain_sel1_d gain_sel0_d phase_d] seq_logic
aseq_out [bias_en_d clamp_d ready_d gain_sel1_d gain_sel0_d phase_d] [bias_en_drv clamp_drv ready_drv gain_sel1_drv gain_sel0_drv phase_drv] seq_out
rbias_en bias_en_drv bias_en 100
rclamp clamp_drv clamp 100
rready ready_drv ready 100
rgain_sel1 gain_sel1_drv gain_sel1 100
rgain_sel0 gain_sel0_drv gain_sel0 100
rphase phase_drv phase 100
cready ready 0 50f

.control
save v(vdda) v(out) v(ref) v(ready) v(vdda_ok)
tran 2n $&t_stop

* check READY before VDDA has reached its level
let half_dvdd = dvdd_level / 2
let vdda_up = t_vdda + t_ramp
meas tran ready_before max v(ready) from=0 to=$&vdda_up
let ready_early = ready_before gt half_dvdd
echo "ready_early = $&ready_early"

* find VDDA where VDDA_OK rises
meas tran vdda_ok_rise_v find v(vdda) when v(vdda_ok)=$&half_dvdd rise=1
echo "vdda_ok_rise_v = $&vdda_ok_rise_v"

* read READY's time after VDDA is up and OUT against REF + 20 (INP - INN) at its edge
meas tran t_ready when v(ready)=$&half_dvdd rise=1
meas tran out_ready find v(out) at=$&t_ready
meas tran ref_ready find v(ref) at=$&t_ready
let ready_us = 1e6 * (t_ready - vdda_up)
let wake_error_pct = 100 * (out_ready - ref_ready - 20 * vd) / (20 * vd)
echo "ready_us = $&ready_us"
echo "wake_error_pct = $&wake_error_pct"
.endc

.end
