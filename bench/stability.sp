WIGSA loop stability

.include spice/wigsa_opamp.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp

* bias sink with finite output resistance
.subckt bias_sink IB VSS
iib IB VSS dc 10u
rib IB VSS 10meg
.ends bias_sink

* sense inputs and reference
.subckt sources VSS INP INN REF
vinp inps VSS dc 1.1
rinp inps INP 100
vinn inns VSS dc 1.1
rinn inns INN 100
vref refs VSS dc 1.65
rref refs REF 1k
.ends sources

* Tian probe, voltage source towards the load side, current into it
.subckt tian_probe AMP LOAD VSS params: vinj=0 iinj=0
vz LOAD AMP dc 0 ac {vinj}
iz VSS LOAD dc 0 ac {iinj}
.ends tian_probe

* stage 1 with both buffer loops broken at the outputs
* The loops are rebuilt here from the cell's own network, because a loop inside wigsa_stage1 cannot be broken.
.subckt buffer_loop VDD VSS PD PDB params: vinj=0 iinj=0 sign=1
xsrc VSS INP INN REF sources
xa1 VDD VSS INP N1 A1 IB1 PD PDB wigsa_opamp
xa2 VDD VSS INN N2 A2 IB2 PD PDB wigsa_opamp
xp1 A1 V1 VSS tian_probe vinj={vinj} iinj={iinj}
xp2 A2 V2 VSS tian_probe vinj={vinj*sign} iinj={iinj*sign}

xnet V1 N1 N2 V2 VSS wigsa_stage1_net

xdiff VDD VSS V1 V2 REFB OUT IB3 PD PDB wigsa_diffamp
xa4 VDD VSS REF REFB REFB IB4 PD PDB wigsa_opamp
cout OUT VSS 5p
xib1 IB1 VSS bias_sink
xib2 IB2 VSS bias_sink
xib3 IB3 VSS bias_sink
xib4 IB4 VSS bias_sink
.ends buffer_loop

* difference stage with the A3 loop broken at its output
.subckt diff_loop VDD VSS PD PDB params: vinj=0 iinj=0
xsrc VSS INP INN REF sources
xstage1 VDD VSS INP INN V1 V2 IB1 IB2 PD PDB wigsa_stage1
xa4 VDD VSS REF REFB REFB IB4 PD PDB wigsa_opamp
xa3 VDD VSS P M A3 IB3 PD PDB wigsa_opamp
xp3 A3 OUT VSS tian_probe vinj={vinj} iinj={iinj}

xnet V1 V2 P M REFB OUT VSS wigsa_diffamp_net
cout OUT VSS 5p
xib1 IB1 VSS bias_sink
xib2 IB2 VSS bias_sink
xib3 IB3 VSS bias_sink
xib4 IB4 VSS bias_sink
.ends diff_loop

* REF buffer broken at its output, loaded by the difference stage
.subckt ref_loop VDD VSS PD PDB params: vinj=0 iinj=0
xsrc VSS INP INN REF sources
xstage1 VDD VSS INP INN V1 V2 IB1 IB2 PD PDB wigsa_stage1
xdiff VDD VSS V1 V2 REFB OUT IB3 PD PDB wigsa_diffamp
xa4 VDD VSS REF REFB A4 IB4 PD PDB wigsa_opamp
xp4 A4 REFB VSS tian_probe vinj={vinj} iinj={iinj}
cout OUT VSS 5p
xib1 IB1 VSS bias_sink
xib2 IB2 VSS bias_sink
xib3 IB3 VSS bias_sink
xib4 IB4 VSS bias_sink
.ends ref_loop

* supplies, all amplifiers awake
vdda vdda 0 dc {vdd}
vpd pd 0 dc 0
vpdb pdb 0 dc {vdd}

* one circuit per injection, so a single AC run serves every loop
xbuffer_cm_voltage vdda 0 pd pdb buffer_loop vinj=1 iinj=0 sign=1
xbuffer_cm_current vdda 0 pd pdb buffer_loop vinj=0 iinj=1 sign=1
xbuffer_dm_voltage vdda 0 pd pdb buffer_loop vinj=1 iinj=0 sign=-1
xbuffer_dm_current vdda 0 pd pdb buffer_loop vinj=0 iinj=1 sign=-1
xdiff_voltage vdda 0 pd pdb diff_loop vinj=1 iinj=0
xdiff_current vdda 0 pd pdb diff_loop vinj=0 iinj=1
xref_voltage vdda 0 pd pdb ref_loop vinj=1 iinj=0
xref_current vdda 0 pd pdb ref_loop vinj=0 iinj=1

.control
ac dec 40 1k 1g

* combine the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2)
* Probe 2 of the differential circuits injects -1, so its current ratio uses -1.
let tv = -v(xbuffer_cm_voltage.a1)/v(xbuffer_cm_voltage.v1)
let iz = i(v.xbuffer_cm_current.xp1.vz)
let ti = iz/(1 - iz)
let t_cm1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xbuffer_cm_voltage.a2)/v(xbuffer_cm_voltage.v2)
let iz = i(v.xbuffer_cm_current.xp2.vz)
let ti = iz/(1 - iz)
let t_cm2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xbuffer_dm_voltage.a1)/v(xbuffer_dm_voltage.v1)
let iz = i(v.xbuffer_dm_current.xp1.vz)
let ti = iz/(1 - iz)
let t_dm1 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xbuffer_dm_voltage.a2)/v(xbuffer_dm_voltage.v2)
let iz = i(v.xbuffer_dm_current.xp2.vz)
let ti = iz/(-1 - iz)
let t_dm2 = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xdiff_voltage.a3)/v(xdiff_voltage.out)
let iz = i(v.xdiff_current.xp3.vz)
let ti = iz/(1 - iz)
let t_diff = (tv*ti - 1)/(tv + ti + 2)
let tv = -v(xref_voltage.a4)/v(xref_voltage.refb)
let iz = i(v.xref_current.xp4.vz)
let ti = iz/(1 - iz)
let t_ref = (tv*ti - 1)/(tv + ti + 2)

* read each phase margin at the unity crossing
foreach loop t_cm1 t_cm2 t_dm1 t_dm2 t_diff t_ref
  let mag_$loop = db($loop)
  let phase_$loop = 180 + 180/pi*cph($loop)
  meas ac pm_$loop find phase_$loop when mag_$loop=0
end

* report the worse buffer mode
let pm_cm = pm_t_cm1
if pm_t_cm2 < pm_cm
  let pm_cm = pm_t_cm2
end
let pm_dm = pm_t_dm1
if pm_t_dm2 < pm_dm
  let pm_dm = pm_t_dm2
end
let pm_buf = pm_cm
if pm_dm < pm_buf
  let pm_buf = pm_dm
end
let pm_diff = pm_t_diff
let pm_ref = pm_t_ref
echo "pm_buffer_deg = $&pm_buf"
echo "pm_diff_deg = $&pm_diff"
echo "pm_ref_deg = $&pm_ref"
.endc

.end
