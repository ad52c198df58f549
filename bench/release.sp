* WIGSA clamp release and power-down entry

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* timing
* The supplies ramp up in OFF and the macro rests there for 4 us, which brings the
* REF pin current to about 1 uA. BIAS_EN then rises, CLAMP falls WAKE cycles later,
* and power-down entry drops BIAS_EN and raises CLAMP on the same edge, as the
* sequencer does. OUT gets 4 us in ON because code 10 needs up to 2.5 us after the
* release. The control block echoes the times into run.log, where tcl/release.tcl
* reads them.
.include build/seq_timing.inc
.param t_clock=100n
.param t_ramp=0.5u
.param t_wake={t_ramp + 4u}
.param t_release={t_wake + wake_cycles * t_clock}
.param t_on=4u
.param t_entry={t_release + t_on}
.param t_stop={t_entry + 1.5u}
.param t_edge=2n
.csparam t_clock={t_clock}
.csparam t_wake={t_wake}
.csparam t_release={t_release}
.csparam t_entry={t_entry}
.csparam t_stop={t_stop}
.csparam dvdd={dvdd}

* gain code, common mode and input as a share of full scale
.param gain_code=0
.param vcm=1.1
.param share=0
.param full_scale={gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m}
.param vd={share * full_scale}
.csparam gain_code={gain_code}
.csparam vcm={vcm}
.csparam share={share}
.csparam vd={vd}

* Ramp both supplies from zero, because in OFF every amplifier is down, many of
* their nodes are held only by leakage, and the DC operating point of OFF failed
* gmin, source and transient stepping in some cases.
vvdda vdda 0 pwl(0 0 {t_ramp} {vdd})
vdvdd dvdd 0 pwl(0 0 {t_ramp} {dvdd})

* reference current from its own supply, present from the start
vibias ibias_supply 0 {vdd}
iibias ibias_supply ibias 10u
ribias ibias_supply ibias 10Meg

* sequencer outputs at DVDD through 100 Ohm
vbias_en bias_en_src 0 pwl(0 0 {t_wake} 0 {t_wake + t_edge} {dvdd} {t_entry} {dvdd} {t_entry + t_edge} 0)
rbias_en bias_en_src bias_en 100
vclamp clamp_src 0 pwl(0 {dvdd} {t_release} {dvdd} {t_release + t_edge} 0 {t_entry} 0 {t_entry + t_edge} {dvdd})
rclamp clamp_src clamp 100

* gain code bits, chopper direct
vgain_sel1 gain_sel1_src 0 {dvdd * floor(gain_code / 2)}
rgain_sel1 gain_sel1_src gain_sel1 100
vgain_sel0 gain_sel0_src 0 {dvdd * (gain_code - 2 * floor(gain_code / 2))}
rgain_sel0 gain_sel0_src gain_sel0 100
vchop chop_src 0 0
rchop chop_src chop 100

* sense inputs, 100 Ohm source each
vinp inp_src 0 {vcm + vd / 2}
vinn inn_src 0 {vcm - vd / 2}
rinp inp_src inp 100
rinn inn_src inn 100

* REF through 1 kOhm
vref ref_src 0 1.65
rref ref_src ref 1k

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 chop wigsa_amp

.control
save v(out) v(ref) i(vref) v(bias_en) v(clamp)

* Keep the step at 3 ns, because the REF pulse at the clamp opening ramps for about
* 20 ns and a 10 ns step reads its peak 15% low.
tran 3n $&t_stop

* report the bench timing, DVDD and case
echo "timing t_clock $&t_clock"
echo "timing t_wake $&t_wake"
echo "timing t_release $&t_release"
echo "timing t_entry $&t_entry"
echo "timing t_stop $&t_stop"
echo "supply dvdd $&dvdd"
echo "case gain_code $&gain_code"
echo "case vcm $&vcm"
echo "case share $&share"
echo "case vd $&vd"

* write waveforms for tcl/release.tcl
let vout = v(out)
let vref = v(ref)
let iref = -i(vref)
let bias_en = v(bias_en)
let clamp = v(clamp)
set wr_singlescale
set wr_vecnames
wrdata release.txt vout vref iref bias_en clamp
.endc

.end
