* WIGSA wake-up with the sequencer

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* timing
* The control block echoes these times into run.log, where tcl/wake.tcl reads them.
* READY rises about 11.3 us after PD release with a SETTLE count of 80 cycles, so the
* first plateau runs to 18 us.
.param t_clock=100n
.param t_release=4u
.param t_move=18u
.param t_stop=24u
.param t_edge=20n
.csparam t_clock={t_clock}
.csparam t_release={t_release}
.csparam t_move={t_move}
.csparam t_stop={t_stop}

* gain code, 0 to 2, and its full scale at the input
.param gain_code=0
.param full_scale={gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m}
.csparam gain_code={gain_code}

* plateaus at full scale
* The first plateau puts V2 at the bottom of its range, so the REF pin carries its
* largest string current while CLAMP is high.
.param vcm1=0.8 vd1={full_scale}
.param vcm2=1.4 vd2={-full_scale}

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

* gain code bits at DVDD
vgain1 gain1_src 0 {dvdd * floor(gain_code / 2)}
vgain0 gain0_src 0 {dvdd * (gain_code - 2 * floor(gain_code / 2))}
rgain1 gain1_src gain1 50
rgain0 gain0_src gain0 50

* chopping request at DVDD, off by default
.param chop_en=0
vchop_en chop_en_src 0 {dvdd * chop_en}
rchop_en chop_en_src chop_en 50

* Step the reference current and its own supply together at PD release, so that
* nothing flows into IBIAS while the power-down current is read.
vibias ibias_supply 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
iibias ibias_supply ibias pwl(0 0 {t_release} 0 {t_release + 10n} 10u)
ribias ibias_supply ibias 10Meg

* sense inputs, 100 Ohm source each
vinp inp_src 0 pwl(0 {vcm1 + vd1 / 2} {t_move} {vcm1 + vd1 / 2} {t_move + t_edge} {vcm2 + vd2 / 2})
vinn inn_src 0 pwl(0 {vcm1 - vd1 / 2} {t_move} {vcm1 - vd1 / 2} {t_move + t_edge} {vcm2 - vd2 / 2})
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
save v(out) v(ref) v(inp) v(inn) v(ready) v(clamp) v(vdda) v(dvdd) i(vvdda) i(vdvdd) i(vref)
tran 2n $&t_stop

* report the bench timing
echo "timing t_clock $&t_clock"
echo "timing t_release $&t_release"
echo "timing t_move $&t_move"
echo "timing t_stop $&t_stop"
echo "timing gain_code $&gain_code"

* write waveforms for tcl/wake.tcl
let vout = v(out)
let vref = v(ref)
let vdiff = v(inp) - v(inn)
let ready = v(ready)
let clamp = v(clamp)
let vdda = v(vdda)
let dvdd = v(dvdd)
let ivdda = -i(vvdda)
let idvdd = -i(vdvdd)
let iref = -i(vref)
set wr_singlescale
set wr_vecnames
wrdata wake.txt vout vref vdiff ready clamp vdda dvdd ivdda idvdd iref
.endc

.end
