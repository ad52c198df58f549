* WIGSA bias distributor

.subckt wigsa_bias VDDA VSS DVDD IBIAS BIAS_EN CLAMP GAIN_SEL1 GAIN_SEL0 CHOP REF REFB OUT IB1 IB2 IB3 IB4 BIAS_DOWN BIAS_DOWN_N CLAMP_ON CLAMP_ON_N VDDA_OK
+ TAP_EQUAL TAP_DIFFER TAP25 TAP26 CHOP_D CHOP_X

* level shifters
* BIAS_DOWN is high in power-down, CLAMP_ON is high while OUT is clamped. dvdd_down
* forces every shifter into its OFF state while DVDD is absent, code 00 for the gain
* and the direct phase for the chopper.
xshiftbias VDDA VSS DVDD BIAS_EN BIAS_DOWN_N BIAS_DOWN dvdd_down VSS wigsa_lvlshift
xshiftclamp VDDA VSS DVDD CLAMP CLAMP_ON CLAMP_ON_N VSS dvdd_down wigsa_lvlshift
xshiftgain1 VDDA VSS DVDD GAIN_SEL1 gain1 gain1_n dvdd_down VSS wigsa_lvlshift
xshiftgain0 VDDA VSS DVDD GAIN_SEL0 gain0 gain0_n dvdd_down VSS wigsa_lvlshift
xshiftchop VDDA VSS DVDD CHOP crossed crossed_n dvdd_down VSS wigsa_lvlshift

* gain decoder on VDDA
* TAP26 is code 01, TAP25 code 10, and TAP_EQUAL (taps 22 and 27) codes 00 and 11.
* Every device sits off between VDDA and VSS in one state, so all are L 1 um.
xtap26_p1 tap26_mid gain1 VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ series pair of a NOR, L 1 um against leakage
xtap26_p2 TAP26 gain0_n tap26_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second of the series pair
xtap26_n1 TAP26 gain1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xtap26_n2 TAP26 gain0_n VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xtap25_p1 tap25_mid gain1_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xtap26_p1
xtap25_p2 TAP25 gain0 tap25_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xtap26_p2
xtap25_n1 TAP25 gain1_n VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xtap26_n1
xtap25_n2 TAP25 gain0 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xtap26_n2
xequal_p1 equal_mid TAP25 VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xtap26_p1
xequal_p2 TAP_EQUAL TAP26 equal_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xtap26_p2
xequal_n1 TAP_EQUAL TAP25 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xtap26_n1
xequal_n2 TAP_EQUAL TAP26 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xtap26_n2
xdiffer_p TAP_DIFFER TAP_EQUAL VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ inverter, L 1 um against leakage
xdiffer_n TAP_DIFFER TAP_EQUAL VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xdiffer_p

* chopper drive, break before make
* A switch opens as soon as the phase moves and closes only once a slow copy of the
* phase agrees, so the direct and crossed pairs never conduct together and INP never
* meets INN. Without feedback the gates have one DC state, which keeps the operating
* point unique while the supply is being stepped.
xnor_d_p1 nor_d_mid crossed VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ series pair of a NOR, L 1 um against leakage
xnor_d_p2 chop_d_pre crossed_late nor_d_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second of the series pair
xnor_d_n1 chop_d_pre crossed VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xnor_d_n2 chop_d_pre crossed_late VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xnor_x_p1 nor_x_mid crossed_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xnor_d_p1
xnor_x_p2 chop_x_pre crossed_late_n nor_x_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xnor_d_p2
xnor_x_n1 chop_x_pre crossed_n VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xnor_d_n1
xnor_x_n2 chop_x_pre crossed_late_n VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xnor_d_n2

* gate drivers
xdrive_d_p1 chop_d_mid chop_d_pre VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ first of two inverters
xdrive_d_n1 chop_d_mid chop_d_pre VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xdrive_d_p1
xdrive_d_p2 CHOP_D chop_d_mid VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ two 16 um switch gates and their wire in a few ns
xdrive_d_n2 CHOP_D chop_d_mid VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ pairs with xdrive_d_p2
xdrive_x_p1 chop_x_mid chop_x_pre VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ same as xdrive_d_p1
xdrive_x_n1 chop_x_mid chop_x_pre VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ same as xdrive_d_n1
xdrive_x_p2 CHOP_X chop_x_mid VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ same as xdrive_d_p2
xdrive_x_n2 CHOP_X chop_x_mid VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ same as xdrive_d_n2

* Delay the phase through a slow inverter into a MIM, because the gap must hold
* 5 ns at ff 125 C where plain gates take well under one. Narrower or longer
* devices with a smaller MIM stalled the operating point of the awake macro.
xphase_slow_p crossed_ramp crossed VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ slow inverter charges the ramp MIM
xphase_slow_n crossed_ramp crossed VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ twice the PMOS length, so both edges take about as long
xphase_slow_c crossed_ramp VSS cap_cmim w=18u l=18u $ about 0.5 pF sets the gap
xphase_late_p crossed_late crossed_ramp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ restores the edge
xphase_late_n crossed_late crossed_ramp VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xphase_late_p
xphase_late_n_p crossed_late_n crossed_late VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ complement for the crossed NOR
xphase_late_n_n crossed_late_n crossed_late VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xphase_late_n_p

* DVDD detector on VDDA
* The sense node is a ratioed inverter with DVDD as its input. Its load takes DVDD as
* gate too, so it pulls hard while DVDD is absent and draws least while DVDD is up.
xdvdd_sense dvdd_sense DVDD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ 14 uA at ss -40 C and 1.08 V against a load under 0.2 uA
xdvdd_load_1 dvdd_sense DVDD dvdd_load_1 VDDA sg13_hv_pmos w=0.3u l=25u ng=1 $ four in series, 0.1 uA at ff 125 C and 3.6 V
xdvdd_load_2 dvdd_load_1 DVDD dvdd_load_2 VDDA sg13_hv_pmos w=0.3u l=25u ng=1 $ second of the load stack
xdvdd_load_3 dvdd_load_2 DVDD dvdd_load_3 VDDA sg13_hv_pmos w=0.3u l=25u ng=1 $ third of the load stack
xdvdd_load_4 dvdd_load_3 DVDD VDDA VDDA sg13_hv_pmos w=0.3u l=25u ng=1 $ fourth of the load stack

* Couple the sense node to VDDA, because the long load alone lags a 1 us VDDA ramp by
* more than a volt and lets the forcing pull-downs go for a moment.
xdvdd_follow dvdd_sense VDDA cap_cmim w=8u l=8u $ about 0.1 pF, holds the node within 5 mV of VDDA through a 1 us ramp

* buffer to the forcing gates
xdvdd_invp dvdd_up dvdd_sense VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ input sits at a rail in both states, L 1 um against leakage
xdvdd_invn dvdd_up dvdd_sense VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xdvdd_invp
xdvdd_bufp dvdd_down dvdd_up VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ drives the two forcing gates and their wire
xdvdd_bufn dvdd_down dvdd_up VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xdvdd_bufp

* VDDA detector, flag on DVDD
* The sense PMOS conducts once VDDA exceeds DVDD by its threshold, so VDDA_OK rises
* near 1.8 V. With VDDA absent, the load holds the sense node at VSS and VDDA_OK reads low.
xvdda_sense vdda_sense DVDD VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ L 1 um, a few mV of threshold mismatch
xvdda_load_1 vdda_sense DVDD vdda_load_1 VSS sg13_hv_nmos w=0.3u l=25u ng=1 $ four in series, 80 nA at ff 125 C
xvdda_load_2 vdda_load_1 DVDD vdda_load_2 VSS sg13_hv_nmos w=0.3u l=25u ng=1 $ second of the load stack
xvdda_load_3 vdda_load_2 DVDD vdda_load_3 VSS sg13_hv_nmos w=0.3u l=25u ng=1 $ third of the load stack
xvdda_load_4 vdda_load_3 DVDD VSS VSS sg13_hv_nmos w=0.3u l=25u ng=1 $ fourth of the load stack

* buffer on DVDD
xvdda_invp vdda_low vdda_sense DVDD DVDD sg13_hv_pmos w=1u l=1u ng=1 $ hv gate takes the VDDA swing
xvdda_invn vdda_low vdda_sense VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xvdda_invp
xvdda_bufp VDDA_OK vdda_low DVDD DVDD sg13_hv_pmos w=2u l=1u ng=1 $ drives the sequencer input and its wire
xvdda_bufn VDDA_OK vdda_low VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xvdda_bufp

* reference diode and sinks
xdiode IBIAS IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ 0.4 V overdrive, 0.9 mV sigma offset
xsink1 IB1 IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ unit of xdiode, long for output resistance
xsink2 IB2 IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ unit of xdiode
xsink3 IB3 IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ unit of xdiode
xsink4 IB4 IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ unit of xdiode

* Ground the mirror gate in power-down, because IBIAS floats once the reference
* current is removed and would otherwise leave the sinks half on.
xgateoff IBIAS BIAS_DOWN VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ L of 1 um for low leakage, speed is not needed

* clamp release delay
* Open the clamp about 50 ns after CLAMP_ON falls, because A3 takes its power-down
* from CLAMP_ON and its load needs about 30 ns to come up. Until then the R1-R2 string
* would pull OUT below REF. A unit of the reference mirror discharges a MIM, so the
* delay holds over the corners, and the closing edge stays fast.
xdelay_p delay_ramp CLAMP_ON_N VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 $ fast charge closes the clamp at once
xdelay_switch delay_ramp CLAMP_ON_N delay_sink VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ switch only, the sink sets the slope
xdelay_sink delay_sink IBIAS VSS VSS sg13_hv_nmos w=8u l=8u ng=1 $ unit of xdiode, 10 uA
xdelay_c delay_ramp VSS cap_cmim w=14u l=14u $ about 0.3 pF, 50 ns to half VDDA at 10 uA
xslow_p clamp_gate_p delay_ramp VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ drives the clamp PMOS gate, low while clamped
xslow_n clamp_gate_p delay_ramp VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ pairs with xslow_p
xgate_p clamp_gate clamp_gate_p VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ drives the clamp NMOS gate, high while clamped
xgate_n clamp_gate clamp_gate_p VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ pairs with xgate_p

* OUT to REF while CLAMP is high
xclampn OUT clamp_gate REF VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ body effect leaves it little overdrive at 1.65 V, helps toward VSS
xclampp OUT clamp_gate_p REF VDDA sg13_hv_pmos w=40u l=0.4u ng=4 $ about 200 Ohm with xclampn at 1.65 V, ss -40 C, 3.0 V

* REFB to REF while BIAS_EN is low
xrefn REFB BIAS_DOWN REF VSS sg13_hv_nmos w=2u l=0.45u ng=1 $ no current in power-down, minimum useful width
xrefp REFB BIAS_DOWN_N REF VDDA sg13_hv_pmos w=4u l=0.4u ng=1 $ pairs with xrefn

* wire loads, estimates
cwire_bias_down BIAS_DOWN VSS 0.1p
cwire_bias_down_n BIAS_DOWN_N VSS 0.1p
cwire_clamp_on CLAMP_ON VSS 0.1p
cwire_clamp_on_n CLAMP_ON_N VSS 0.1p
cwire_dvdd_down dvdd_down VSS 0.05p
cwire_tap_equal TAP_EQUAL VSS 0.1p
cwire_tap_differ TAP_DIFFER VSS 0.1p
cwire_tap25 TAP25 VSS 0.1p
cwire_tap26 TAP26 VSS 0.1p
cwire_chop_d CHOP_D VSS 0.1p
cwire_chop_x CHOP_X VSS 0.1p

.ends wigsa_bias
