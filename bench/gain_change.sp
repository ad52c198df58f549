* WIGSA gain change with the sequencer

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* timing
* Every count comes from the sequencer's own parameters. The control block echoes
* the times into run.log, where tcl/gain_change.tcl reads them. Each plateau lasts
* 6 us past the SETTLE count so that OUT settles well after READY.
.include build/seq_timing.inc
.param t_clock=100n
.param t_release=1u
.param t_margin=6u
.param t_plateau={settle_cycles * t_clock + t_margin}

* changes
* The code steps up once the wake-up has settled and READY is high. CHOP_EN rises
* once the new code has its READY, and OUT stays direct through the SETTLE count and
* the first phase, so the up plateau ends inside them. CHOP_EN falls 5 cycles into
* READY of the crossed phase, while OUT sits settled at its crossed value.
.param t_up={t_release + (wake_cycles + settle_cycles + 10) * t_clock}
.param t_up_end={t_up + t_plateau}
.param t_chop_on={t_up + (settle_cycles + 10) * t_clock}
.param t_chop_off={t_chop_on + (settle_cycles + chop_phase_cycles_2 + chop_settle_cycles_2 + 5) * t_clock}
.param t_down={t_chop_off + t_plateau}
.param t_stop={t_down + t_plateau}
.param t_edge=20n
.csparam t_clock={t_clock}
.csparam settle_cycles={settle_cycles}
.csparam t_release={t_release}
.csparam t_up={t_up}
.csparam t_up_end={t_up_end}
.csparam t_chop_on={t_chop_on}
.csparam t_chop_off={t_chop_off}
.csparam t_down={t_down}
.csparam t_stop={t_stop}

* plateaus
* The macro wakes at code 00 with -90% of its full scale, so the change to code 10
* at +90% of that code's full scale swings OUT by 1.8 V, and so does the end of
* chopping from the crossed phase. The change back to code 00 comes with +90% of
* its full scale.
.param vcm=1.1
.param vd_wake=-45m vd_up=9m vd_down=45m

* supplies
vvdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sequencer inputs at DVDD
vclk clk_src 0 pulse(0 {dvdd} {t_clock / 2} 1.5n 1.5n {t_clock / 2 - 1.5n} {t_clock})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 0.2u 0 0.202u {dvdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 {dvdd} {t_release} {dvdd} {t_release + 2n} 0)
rpd pd_src pd 50
vgain1 gain1_src 0 pwl(0 0 {t_up} 0 {t_up + 2n} {dvdd} {t_down} {dvdd} {t_down + 2n} 0)
rgain1 gain1_src gain1 50
vgain0 gain0_src 0 0
rgain0 gain0_src gain0 50
vchop_en chop_en_src 0 pwl(0 0 {t_chop_on} 0 {t_chop_on + 2n} {dvdd} {t_chop_off} {dvdd} {t_chop_off + 2n} 0)
rchop_en chop_en_src chop_en 50

* Step the reference current and its own supply together at PD release, as the
* wake bench does.
vibias ibias_supply 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
iibias ibias_supply ibias pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
ribias ibias_supply ibias 10Meg

* sense inputs, 100 Ohm source each, stepped with the code
vinp inp_src 0 pwl(0 {vcm + vd_wake / 2} {t_up} {vcm + vd_wake / 2} {t_up + t_edge} {vcm + vd_up / 2}
+ {t_down} {vcm + vd_up / 2} {t_down + t_edge} {vcm + vd_down / 2})
vinn inn_src 0 pwl(0 {vcm - vd_wake / 2} {t_up} {vcm - vd_wake / 2} {t_up + t_edge} {vcm - vd_up / 2}
+ {t_down} {vcm - vd_up / 2} {t_down + t_edge} {vcm - vd_down / 2})
rinp inp_src inp 100
rinn inn_src inn 100

* REF through 1 kOhm
vref ref_src 0 1.65
rref ref_src ref 1k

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
save v(out) v(ref) v(inp) v(inn) v(ready) v(phase) v(dvdd)
* Cap the step at 10 ns, since the clock's edges already set most steps.
tran 10n $&t_stop

* report the bench timing
echo "timing t_clock $&t_clock"
echo "timing settle_cycles $&settle_cycles"
echo "timing t_release $&t_release"
echo "timing t_up $&t_up"
echo "timing t_up_end $&t_up_end"
echo "timing t_chop_on $&t_chop_on"
echo "timing t_chop_off $&t_chop_off"
echo "timing t_down $&t_down"
echo "timing t_stop $&t_stop"

* write waveforms for tcl/gain_change.tcl
let vout = v(out)
let vref = v(ref)
let vdiff = v(inp) - v(inn)
let ready = v(ready)
let phase = v(phase)
let dvdd = v(dvdd)
set wr_singlescale
set wr_vecnames
wrdata gain_change.txt vout vref vdiff ready phase dvdd
.endc

.end
