WIGSA loop stability

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp

* Tian probe, voltage source towards the load side, current into it
.subckt tian_probe AMP LOAD VSS params: vinj=0 iinj=0
vz LOAD AMP dc 0 ac {vinj}
iz VSS LOAD dc 0 ac {iinj}
.ends tian_probe

* The macro of wigsa_amp with a probe in place of each strap. The weights s1 to s5
* set which probes inject, and with which sign. walk holds the follower's switches
* closed with the clamp open, as while A3 walks OUT back to REFB on entry.
.subckt opened_amp VDDA VSS DVDD params: vinj=0 iinj=0 s1=0 s2=0 s3=0 s4=0 s5=0 walk=0

* sense inputs at Vcm 1.1 V, 100 Ohm source each
vinp inp_src VSS 1.1
vinn inn_src VSS 1.1
rinp inp_src INP 100
rinn inn_src INN 100

* REF through 1 kOhm
vref ref_src VSS 1.65
rref ref_src REF 1k

* reference current from its own supply
vibias ibias_supply VSS {vdd}
iibias ibias_supply IBIAS 10u
ribias ibias_supply IBIAS 10Meg

* sequencer levels held awake at the gain code
rbias_en DVDD BIAS_EN 1k
rclamp CLAMP VSS 1k
vgain_sel1 GAIN_SEL1 VSS {gain_code == 2 ? dvdd : 0}
vgain_sel0 GAIN_SEL0 VSS {gain_code == 1 ? dvdd : 0}
rchop CHOP VSS 1k

* blocks
xstage1 VDDA VSS INP INN O1 O2 V1 V2 IB1 IB2 BIAS_DOWN BIAS_DOWN_N
+ TAP_EQUAL TAP_DIFFER TAP25 TAP26 TAP_EQUAL CHOP_D CHOP_X wigsa_stage1
xdiff VDDA VSS V1 V2 REFB O3 O3S OUT RTOP IB3 HOLD_DOWN HOLD_DOWN_N FOLLOW_D FOLLOW_N_D CONNECT CONNECT_N wigsa_diffamp
xref VDDA VSS REF O4 REFB IB4 HOLD_DOWN HOLD_DOWN_N wigsa_refbuf
xbias VDDA VSS DVDD IBIAS BIAS_EN CLAMP GAIN_SEL1 GAIN_SEL0 CHOP REF OUT IB1 IB2 IB3 IB4
+ BIAS_DOWN BIAS_DOWN_N HOLD_DOWN HOLD_DOWN_N FOLLOW FOLLOW_N CONNECT CONNECT_N VDDA_OK TAP_EQUAL TAP_DIFFER TAP25 TAP26 CHOP_D CHOP_X wigsa_bias

* follower switch gates, from the bias cell or held closed for the walk
rfollow FOLLOW FOLLOW_D {walk ? 1e12 : 1}
rfollow_n FOLLOW_N FOLLOW_N_D {walk ? 1e12 : 1}
vwalk_high walk_high VSS {vdd}
rwalk_follow walk_high FOLLOW_D {walk ? 1 : 1e12}
rwalk_follow_n FOLLOW_N_D VSS {walk ? 1 : 1e12}

* probes in the straps
xp1 O1 V1 VSS tian_probe vinj={s1*vinj} iinj={s1*iinj}
xp2 O2 V2 VSS tian_probe vinj={s2*vinj} iinj={s2*iinj}
xp3 OUT RTOP VSS tian_probe vinj={s3*vinj} iinj={s3*iinj}
xp4 O4 REFB VSS tian_probe vinj={s4*vinj} iinj={s4*iinj}
xp5 O3 O3S VSS tian_probe vinj={s5*vinj} iinj={s5*iinj}

* wire loads of wigsa_amp
cwire_out OUT VSS 100f
cwire_o3 O3 VSS 50f
cwire_refb REFB VSS 80f
cwire_v1 V1 VSS 60f
cwire_v2 V2 VSS 60f
cwire_ib1 IB1 VSS 50f
cwire_ib2 IB2 VSS 50f
cwire_ib3 IB3 VSS 50f
cwire_ib4 IB4 VSS 50f

* load
cout OUT VSS 5p

.ends opened_amp

* gain code, 0 to 2
.param gain_code=0

* supplies
vdda vdda 0 {vdd}
vdvdd dvdd 0 {dvdd}

* one circuit per loop and injection, so one AC run serves every loop
xcm_v vdda 0 dvdd opened_amp vinj=1 s1=1 s2=1
xcm_i vdda 0 dvdd opened_amp iinj=1 s1=1 s2=1
xdm_v vdda 0 dvdd opened_amp vinj=1 s1=1 s2=-1
xdm_i vdda 0 dvdd opened_amp iinj=1 s1=1 s2=-1
xdiff_v vdda 0 dvdd opened_amp vinj=1 s3=1
xdiff_i vdda 0 dvdd opened_amp iinj=1 s3=1
xref_v vdda 0 dvdd opened_amp vinj=1 s4=1
xref_i vdda 0 dvdd opened_amp iinj=1 s4=1
xwalk_v vdda 0 dvdd opened_amp vinj=1 s5=1 walk=1
xwalk_i vdda 0 dvdd opened_amp iinj=1 s5=1 walk=1

.control
ac dec 40 1k 1g

* Tian's combination of the voltage ratio and the current ratio
* A probe that injects -1 (the second buffer in differential mode) takes s = -1.
define tian(tv, ti) (tv*ti - 1)/(tv + ti + 2)
define current_ratio(iz, s) iz/(s - iz)

* loop gain of each probe
let t_cm1 = tian(-v(xcm_v.o1)/v(xcm_v.v1), current_ratio(i(v.xcm_i.xp1.vz), 1))
let t_cm2 = tian(-v(xcm_v.o2)/v(xcm_v.v2), current_ratio(i(v.xcm_i.xp2.vz), 1))
let t_dm1 = tian(-v(xdm_v.o1)/v(xdm_v.v1), current_ratio(i(v.xdm_i.xp1.vz), 1))
let t_dm2 = tian(-v(xdm_v.o2)/v(xdm_v.v2), current_ratio(i(v.xdm_i.xp2.vz), -1))
let t_diff = tian(-v(xdiff_v.out)/v(xdiff_v.rtop), current_ratio(i(v.xdiff_i.xp3.vz), 1))
let t_ref = tian(-v(xref_v.o4)/v(xref_v.refb), current_ratio(i(v.xref_i.xp4.vz), 1))
let t_walk = tian(-v(xwalk_v.o3)/v(xwalk_v.o3s), current_ratio(i(v.xwalk_i.xp5.vz), 1))

* read each phase margin at the unity crossing
foreach loop t_cm1 t_cm2 t_dm1 t_dm2 t_diff t_ref t_walk
  let mag_$loop = db($loop)
  let phase_$loop = 180 + 180/pi*cph($loop)
  meas ac pm_$loop find phase_$loop when mag_$loop=0
end

* report the worse buffer mode
let pm_each = vector(4)
let pm_each[0] = pm_t_cm1
let pm_each[1] = pm_t_cm2
let pm_each[2] = pm_t_dm1
let pm_each[3] = pm_t_dm2
let pm_buffer = vecmin(pm_each)
let pm_diff = pm_t_diff
let pm_ref = pm_t_ref
let pm_follower = pm_t_walk
echo "pm_buffer_deg = $&pm_buffer"
echo "pm_diff_deg = $&pm_diff"
echo "pm_ref_deg = $&pm_ref"
echo "pm_follower_deg = $&pm_follower"
.endc

.end
