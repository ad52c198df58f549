* WIGSA chopped-reading fixture

* Tighten the tolerances, because the chopped offset is read in microvolts at the
* input, a hundred times smaller at OUT than the default reltol allows.
.option reltol=1e-5 vntol=1e-9

* sequencer timing
.include build/seq_timing.inc
.param t_clock=100n
.param t_swap=0.5u
.param t_edge=2n
.param ready_cycles={gain_code == 2 ? chop_settle_cycles_2 : gain_code == 1 ? chop_settle_cycles_1 : chop_settle_cycles_0}
.param phase_cycles={gain_code == 2 ? chop_phase_cycles_2 : gain_code == 1 ? chop_phase_cycles_1 : chop_phase_cycles_0}
.param t_phase={phase_cycles * t_clock}
.param t_stop={t_swap + 2 * t_phase}
.param full_scale={gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m}
.csparam t_clock={t_clock}
.csparam t_swap={t_swap}
.csparam ready_cycles={ready_cycles}
.csparam phase_cycles={phase_cycles}
.csparam t_stop={t_stop}
.csparam full_scale={full_scale}

* supplies
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sense inputs, 100 Ohm source each
vcm cm 0 1.1
vd vd 0 0
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 100
rinn inn_src inn 100

* REF through 1 kOhm
vref ref_src 0 1.65
rref ref_src ref 1k

* reference current from its own supply
vibias ibias_supply 0 {vdd}
ibias ibias_supply ibias 10u
ribias ibias_supply ibias 10Meg

* sequencer levels, awake at the gain code
* CHOP crosses the inputs for one phase and returns them for the next, with the
* sequencer's 2 ns edges through its 100 Ohm output.
vbias_en bias_en_src 0 {dvdd}
rbias_en bias_en_src bias_en 100
vclamp clamp_src 0 0
rclamp clamp_src clamp 100
vgain_sel1 gain_sel1_src 0 {gain_code == 2 ? dvdd : 0}
rgain_sel1 gain_sel1_src gain_sel1 100
vgain_sel0 gain_sel0_src 0 {gain_code == 1 ? dvdd : 0}
rgain_sel0 gain_sel0_src gain_sel0 100
vchop chop_src 0 pwl(0 0 {t_swap} 0 {t_swap + t_edge} {dvdd} {t_swap + t_phase} {dvdd} {t_swap + t_phase + t_edge} 0)
rchop chop_src chop 100

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 chop wigsa_amp

* Start the walk and hold ramps at their awake level, 0 V, because at reltol 1e-6
* the operating point of some mismatch samples otherwise stalls on those nodes.
.nodeset v(xamp.xbias.walk_ramp)=0 v(xamp.xbias.hold_ramp)=0

