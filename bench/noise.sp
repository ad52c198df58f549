* WIGSA output noise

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

* sequencer levels held awake
rbias_en dvdd bias_en 1k
rclamp clamp 0 1k

* load
cout out 0 5p

xamp vdda 0 dvdd inp inn ref out ibias bias_en clamp wigsa_amp

.control
* integrate output noise 10 Hz to 100 kHz at Vcm 0.8 V
* point 40 of 20 a decade from 10 Hz is 1 kHz
noise v(out) vd dec 20 10 100k
setplot noise2
set vn_low = "$&onoise_total"
setplot noise1
let en_low = inoise_spectrum[40]
set en_low = "$&en_low"

* repeat at Vcm 1.4 V
alter vcm dc = 1.4
noise v(out) vd dec 20 10 100k
setplot noise2
set vn_high = "$&onoise_total"
setplot noise1
let en_high = inoise_spectrum[40]
set en_high = "$&en_high"

* keep the worse end, full scale is 1 V peak at OUT
let vn = $vn_high
if $vn_low > $vn_high
  let vn = $vn_low
end
let en = $en_high
if $en_low > $en_high
  let en = $en_low
end
let dr = 20 * log10(0.7071 / vn)
let vn_uv = 1e6 * vn
let en_nv = 1e9 * en
echo "dr_db = $&dr"
echo "out_noise_uv = $&vn_uv"
echo "input_noise_1k_nv = $&en_nv"
.endc

.end
