* WIGSA input pins without VDDA

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_input_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

* VDDA absent, DVDD up and the sequencer held in OFF by VDDA_OK
vvdda vdda 0 0
vdvdd dvdd 0 {dvdd}
vbias_en bias_en_src 0 0
rbias_en bias_en_src bias_en 100
vclamp clamp_src 0 {dvdd}
rclamp clamp_src clamp 100
vgain_sel1 gain_sel1_src 0 0
rgain_sel1 gain_sel1_src gain_sel1 100
vgain_sel0 gain_sel0_src 0 0
rgain_sel0 gain_sel0_src gain_sel0 100
vchop chop_src 0 0
rchop chop_src chop 100

* a live sense line at the top of its range, 100 Ohm source each
vinp inp_src 0 1.4
vinn inn_src 0 1.4
rinp inp_src inp 100
rinn inn_src inn 100

* REF held off, so that only the sense pins feed the dead supply
vref ref_src 0 0
rref ref_src ref 1k

* reference current off
vibias ibias_supply 0 0
ibias ibias_supply ibias 0
ribias ibias_supply ibias 10Meg

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp vdda_ok gain_sel1 gain_sel0 chop wigsa_amp

.control
op

* current into each sense pin from its source
let inp_ua = -1e6 * i(vinp)
let inn_ua = -1e6 * i(vinn)
let inputs_off_ua = (abs(inp_ua) + abs(inn_ua) + abs(abs(inp_ua) - abs(inn_ua))) / 2
echo "inp_ua = $&inp_ua"
echo "inn_ua = $&inn_ua"
echo "inputs_off_ua = $&inputs_off_ua"
.endc

.end
