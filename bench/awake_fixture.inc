* WIGSA awake test fixture

* Tighten the tolerances, because a 100 mV common-mode step moves OUT by microvolts
* while the default reltol lets the first point of a sweep sit off by tens of them.
.option reltol=1e-6 vntol=1e-9

* supplies
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sense inputs, 100 Ohm source each
vcm cm 0 0.8 ac 0
vd vd 0 0 ac 1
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

* sequencer levels held awake at the gain code
.param gain_code=0
rbias_en dvdd bias_en 1k
rclamp clamp 0 1k
vgain_sel1 gain_sel1 0 {gain_code == 2 ? dvdd : 0}
vgain_sel0 gain_sel0 0 {gain_code == 1 ? dvdd : 0}
rchop chop 0 1k

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 chop wigsa_amp

* Start the walk and hold ramps at their awake level, 0 V, because at reltol 1e-6
* the operating point of some mismatch samples otherwise stalls on those nodes.
.nodeset v(xamp.xbias.walk_ramp)=0 v(xamp.xbias.hold_ramp)=0

