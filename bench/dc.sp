* WIGSA dc transfer

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_amp.sp

* Shunt every node with 1 TOhm, because the rppd model leaves its internal nodes
* singular at -40 C in some mismatch samples and the operating point fails.
.option rshunt=1e12

* supplies
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* sense inputs, 100 Ohm source each
vcm cm 0 0.8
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

* sequencer levels held awake
rbias_en dvdd bias_en 1k
rclamp clamp 0 1k

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp wigsa_amp

.control
set wr_singlescale
set wr_vecnames

* sweep the difference at Vcm 0.8 V
dc vd -0.06 0.06 0.005
let vdin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vstage1 = v(xamp.v1) - v(xamp.v2)
wrdata dc_diff_low.txt vdin vout vstage1

* sweep the difference at Vcm 1.4 V
alter vcm dc = 1.4
dc vd -0.06 0.06 0.005
let vdin = v(inp) - v(inn)
let vout = v(out) - v(ref)
let vstage1 = v(xamp.v1) - v(xamp.v2)
wrdata dc_diff_high.txt vdin vout vstage1

* sweep the common mode at zero difference
alter vd dc = 0
dc vcm 0.8 1.4 0.01
let vcm = 0.5 * (v(inp) + v(inn))
let vout = v(out) - v(ref)
wrdata dc_cm.txt vcm vout
.endc

.end
