* WIGSA analog macro

.subckt wigsa_amp VDDA VSS DVDD INP INN REF OUT IBIAS BIAS_EN CLAMP VDDA_OK GAIN_SEL1 GAIN_SEL0 CHOP

* first stage, gain 10, 25 or 50, each buffer strapped to its string
xstage1 VDDA VSS INP INN V1 V2 V1 V2 IB1 IB2 BIAS_DOWN BIAS_DOWN_N
+ TAP_EQUAL TAP_DIFFER TAP25 TAP26 TAP_EQUAL CHOP_D CHOP_X wigsa_stage1

* difference stage, gain 2, its output switch strapped to R2
xdiff VDDA VSS V1 V2 REFB O3 O3 OUT OUT IB3 HOLD_DOWN HOLD_DOWN_N FOLLOW FOLLOW_N CONNECT CONNECT_N wigsa_diffamp

* REF buffer
xref VDDA VSS REF REFB REFB IB4 HOLD_DOWN HOLD_DOWN_N wigsa_refbuf

* bias, power-down, clamp gates, gain decoder, chopper drive and supply detectors
xbias VDDA VSS DVDD IBIAS BIAS_EN CLAMP GAIN_SEL1 GAIN_SEL0 CHOP REF OUT IB1 IB2 IB3 IB4
+ BIAS_DOWN BIAS_DOWN_N HOLD_DOWN HOLD_DOWN_N FOLLOW FOLLOW_N CONNECT CONNECT_N VDDA_OK TAP_EQUAL TAP_DIFFER TAP25 TAP26 CHOP_D CHOP_X wigsa_bias

* wire loads, estimates
cwire_out OUT VSS 100f
cwire_o3 O3 VSS 50f
cwire_refb REFB VSS 80f
cwire_v1 V1 VSS 60f
cwire_v2 V2 VSS 60f
cwire_ib1 IB1 VSS 50f
cwire_ib2 IB2 VSS 50f
cwire_ib3 IB3 VSS 50f
cwire_ib4 IB4 VSS 50f
cwire_vdda_ok VDDA_OK VSS 50f

.ends wigsa_amp
