* WIGSA bias distributor

.subckt wigsa_bias VDDA VSS DVDD IBIAS BIAS_EN CLAMP GAIN_SEL1 GAIN_SEL0 CHOP REF OUT IB1 IB2 IB3 IB4 BIAS_DOWN BIAS_DOWN_N HOLD_DOWN HOLD_DOWN_N FOLLOW FOLLOW_N CONNECT CONNECT_N VDDA_OK
+ TAP_EQUAL TAP_DIFFER TAP25 TAP26 CHOP_D CHOP_X

* level shifters
* bias_off asks for power-down and clamp_on for the clamp. dvdd_down forces every
* shifter into its OFF state while DVDD is absent, code 00 for the gain and the
* direct phase for the chopper.
xshiftbias VDDA VSS DVDD BIAS_EN bias_off_n bias_off dvdd_down VSS wigsa_lvlshift
xshiftclamp VDDA VSS DVDD CLAMP clamp_on clamp_on_n VSS dvdd_down wigsa_lvlshift
xshiftgain1 VDDA VSS DVDD GAIN_SEL1 gain1 gain1_n dvdd_down VSS wigsa_lvlshift
xshiftgain0 VDDA VSS DVDD GAIN_SEL0 gain0 gain0_n dvdd_down VSS wigsa_lvlshift
xshiftchop VDDA VSS DVDD CHOP crossed crossed_n dvdd_down VSS wigsa_lvlshift

* clamp request, CLAMP or power-down
* The clamp closes whenever BIAS_EN is low, whatever CLAMP reads, so that OUT and the
* resistor network never float with every amplifier down.
xreq_p1 clamp_req clamp_on_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ NAND, L 1 um against leakage
xreq_p2 clamp_req bias_off_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second input of the NAND
xreq_n1 clamp_req clamp_on_n req_mid VSS sg13_hv_nmos w=2u l=1u ng=1 $ series pair of the NAND
xreq_n2 req_mid bias_off_n VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ second of the series pair
xreq_inv_p clamp_req_n clamp_req VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 $ drives the walk switches
xreq_inv_n clamp_req_n clamp_req VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ pairs with xreq_inv_p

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
* near 1.8 V. With VDDA absent and DVDD steady, the load holds the sense node at VSS and
* VDDA_OK reads low. A fast DVDD ramp couples the sense node up before the load conducts,
* so VDDA_OK can pulse high then, and RST_N must be held low until DVDD has settled.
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
* current is removed and would otherwise leave the sinks half on. Its gate is the
* hold ramp, so it takes the reference current over gradually and A3 and A4 fade
* out with their loops closed before their power-down switches act.
xgateoff IBIAS hold_ramp VSS VSS sg13_hv_nmos w=1u l=3u ng=1 $ takes the 10 uA about halfway up the ramp, well before HOLD_DOWN

* walk delay
* On entry the follower walks OUT to REFB before the clamp closes. The ramp charges
* through a poly resistor, so the walk needs no reference current and ends in OFF
* whatever IBIAS does. Its capacitor hangs from VDDA, so the ramp rises with VDDA at
* power-up and the macro starts clamped and biased down. A small PMOS latches the
* finished ramp high, because a node held only by the resistor stalls the operating
* point while gmin is stepped.
xwalk_on walk_top clamp_req_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ switch only, L 1 um against leakage
xwalk_r walk_top walk_ramp VSS rhigh w=1u l=200u $ about 270 kOhm, with xwalk_c about 0.3 us to half VDDA at tt
xwalk_reset walk_ramp clamp_req_n VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ empties the ramp in about 10 ns on release
xwalk_c VDDA walk_ramp cap_cmim w=32u l=32u $ about 1.5 pF
xwalk_latch walk_ramp walk_n VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ holds a finished ramp high, weaker than xwalk_reset

* Skip the walk while A3 is down, since there is nothing to walk, so that CLAMP
* rising in OFF closes the clamp at once.
xwalk_skip_1 walk_skip clamp_req_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ on while the clamp is asked for, L 1 um against leakage
xwalk_skip_2 walk_ramp HOLD_DOWN_N walk_skip VDDA sg13_hv_pmos w=2u l=1u ng=1 $ on while A3 is down
xwalk_inv_p walk_n walk_ramp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ slow input edge, L 1 um against leakage
xwalk_inv_n walk_n walk_ramp VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xwalk_inv_p
xwalk_buf_p walk walk_n VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ restores the edge
xwalk_buf_n walk walk_n VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xwalk_buf_p

* two late copies of walk
* Each copy lags by a slow inverter into a MIM. The clamp and the output switch
* move on walk and its first copy, break before make, and the P and M switches and
* the bias follow the second.
xlate1_slow_p late1_ramp walk VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ slow inverter charges the ramp MIM
xlate1_slow_n late1_ramp walk VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ twice the PMOS length, so both edges take about as long
xlate1_c late1_ramp VSS cap_cmim w=26u l=26u $ about 1 pF, lag longer than a clamp gate ramp
xlate1_p late1 late1_ramp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ restores the edge
xlate1_n late1 late1_ramp VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xlate1_p
xlate2_slow_p late2_ramp late1 VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ same as xlate1_slow_p
xlate2_slow_n late2_ramp late1 VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ same as xlate1_slow_n
xlate2_c late2_ramp VSS cap_cmim w=26u l=26u $ same as xlate1_c
xlate2_p late2 late2_ramp VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ restores the edge, high once the clamp has closed
xlate2_n late2 late2_ramp VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xlate2_p

* clamp gates, on while walk and its copy are high
xclamp_nand_p1 clamp_gate_pre walk VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ NAND, L 1 um against leakage
xclamp_nand_p2 clamp_gate_pre late1 VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second input of the NAND
xclamp_nand_n1 clamp_gate_pre walk clamp_nand_mid VSS sg13_hv_nmos w=2u l=1u ng=1 $ series pair of the NAND
xclamp_nand_n2 clamp_nand_mid late1 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ second of the series pair
xclamp_fast_p clamp_fast clamp_gate_pre VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ complement of clamp_gate_pre for the PMOS gate
xclamp_fast_n clamp_fast clamp_gate_pre VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xclamp_fast_p

* Ramp both clamp gates together, because a fast edge on the clamp's gates puts
* its overlap charge into the REF pin.
xclamp_gate_p clamp_gate clamp_gate_pre VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ slow inverter, sets the ramp with xclamp_gate_c
xclamp_gate_n clamp_gate clamp_gate_pre VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ twice the PMOS length, so both edges take about as long
xclamp_gate_c clamp_gate VSS cap_cmim w=12u l=12u $ about 0.2 pF beside the clamp's own gate
xclamp_gate_p_p clamp_gate_p clamp_fast VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ same as xclamp_gate_p, ramps with clamp_gate
xclamp_gate_p_n clamp_gate_p clamp_fast VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ same as xclamp_gate_n
xclamp_gate_p_c clamp_gate_p VSS cap_cmim w=12u l=12u $ same as xclamp_gate_c

* output switch gates, on while walk and its copy are low
xconnect_nor_p1 connect_nor_mid walk VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 $ series pair of a NOR, L 1 um against leakage
xconnect_nor_p2 connect_pre late1 connect_nor_mid VDDA sg13_hv_pmos w=4u l=1u ng=1 $ second of the series pair
xconnect_nor_n1 connect_pre walk VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xconnect_nor_n2 connect_pre late1 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xconnect_n_p CONNECT_N connect_pre VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ drives the switch's PMOS gate
xconnect_n_n CONNECT_N connect_pre VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ pairs with xconnect_n_p
xconnect_p CONNECT CONNECT_N VDDA VDDA sg13_hv_pmos w=8u l=0.45u ng=2 $ drives the switch's NMOS gate
xconnect_n CONNECT CONNECT_N VSS VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ pairs with xconnect_p

* P and M switch gates
* One driver closes both switches as soon as the clamp is asked for and opens them
* only once the output switch has closed, so A3 is never out of a loop. They stay
* closed in OFF, so that O3 rests at M.
xfollow_nor_p1 follow_nor_mid clamp_req VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ series pair of a NOR, L 1 um against leakage
xfollow_nor_p2 follow_open late2 follow_nor_mid VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second of the series pair
xfollow_nor_n1 follow_open clamp_req VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xfollow_nor_n2 follow_open late2 VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ NOR pull-down
xfollow_closed_p follow_closed follow_open VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ complement of follow_open for the PMOS gates
xfollow_closed_n follow_closed follow_open VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ pairs with xfollow_closed_p

* Ramp both gates over some tens of ns, because closing P onto REFB in one edge
* shorts Clr and kicks REFB.
xfollow_p FOLLOW follow_open VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ slow inverter, sets the ramp with xfollow_c
xfollow_n FOLLOW follow_open VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ twice the PMOS length, so both edges take about as long
xfollow_c FOLLOW VSS cap_cmim w=18u l=18u $ about 0.5 pF
xfollow_n_p FOLLOW_N follow_closed VDDA VDDA sg13_hv_pmos w=1u l=2u ng=1 $ same as xfollow_p, ramps with FOLLOW
xfollow_n_n FOLLOW_N follow_closed VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ same as xfollow_n
xfollow_n_c FOLLOW_N VSS cap_cmim w=18u l=18u $ same as xfollow_c

* first-stage power-down, once the clamp has closed
xdown_nand_p1 bias_down_pre bias_off VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ NAND, L 1 um against leakage
xdown_nand_p2 bias_down_pre late2 VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ second input of the NAND
xdown_nand_n1 bias_down_pre bias_off down_nand_mid VSS sg13_hv_nmos w=2u l=1u ng=1 $ series pair of the NAND
xdown_nand_n2 down_nand_mid late2 VSS VSS sg13_hv_nmos w=2u l=1u ng=1 $ second of the series pair
xdown_p BIAS_DOWN bias_down_pre VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ power-down gates of A1 and A2 and the hold ramp
xdown_n BIAS_DOWN bias_down_pre VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ pairs with xdown_p
xdown_n_p BIAS_DOWN_N BIAS_DOWN VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ same as xdown_p
xdown_n_n BIAS_DOWN_N BIAS_DOWN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ same as xdown_n

* OUT to REF while clamped
xclampn OUT clamp_gate REF VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ body effect leaves it little overdrive at 1.65 V, helps toward VSS
xclampp OUT clamp_gate_p REF VDDA sg13_hv_pmos w=40u l=0.4u ng=4 $ about 200 Ohm with xclampn at 1.65 V, ss -40 C, 3.0 V

* hold delay
* A3, A4 and the reference mirror stay up after A1 and A2 go down, so that A3 and
* A4 take up the currents of R1 and R3 while V1 and V2 fall back to REF. The ramp
* then fades the mirror through xgateoff, and A3 and A4 are switched off only near
* its top, when their currents are gone. Built like the walk delay.
xhold_on hold_top BIAS_DOWN_N VDDA VDDA sg13_hv_pmos w=2u l=1u ng=1 $ switch only, L 1 um against leakage
xhold_r hold_top hold_ramp VSS rhigh w=1u l=200u $ same as xwalk_r
xhold_reset hold_ramp bias_off_n VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ empties the ramp as soon as BIAS_EN rises
xhold_c VDDA hold_ramp cap_cmim w=32u l=32u $ same as xwalk_c
xhold_latch hold_ramp hold_n VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ same as xwalk_latch
xhold_inv_p hold_n hold_ramp VDDA VDDA sg13_hv_pmos w=4u l=1u ng=1 $ strong, so it switches near 0.7 VDDA, after the fade
xhold_inv_n hold_n hold_ramp VSS VSS sg13_hv_nmos w=1u l=4u ng=1 $ weak, pairs with xhold_inv_p
xhold_p HOLD_DOWN hold_n VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ power-down gates of A3 and A4
xhold_n HOLD_DOWN hold_n VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ pairs with xhold_p
xhold_n_p HOLD_DOWN_N HOLD_DOWN VDDA VDDA sg13_hv_pmos w=8u l=1u ng=2 $ same as xhold_p
xhold_n_n HOLD_DOWN_N HOLD_DOWN VSS VSS sg13_hv_nmos w=4u l=1u ng=1 $ same as xhold_n

* wire loads, estimates
cwire_bias_down BIAS_DOWN VSS 0.1p
cwire_bias_down_n BIAS_DOWN_N VSS 0.1p
cwire_hold_down HOLD_DOWN VSS 0.1p
cwire_hold_down_n HOLD_DOWN_N VSS 0.1p
cwire_follow FOLLOW VSS 0.1p
cwire_follow_n FOLLOW_N VSS 0.1p
cwire_connect CONNECT VSS 0.1p
cwire_connect_n CONNECT_N VSS 0.1p
cwire_dvdd_down dvdd_down VSS 0.05p
cwire_tap_equal TAP_EQUAL VSS 0.1p
cwire_tap_differ TAP_DIFFER VSS 0.1p
cwire_tap25 TAP25 VSS 0.1p
cwire_tap26 TAP26 VSS 0.1p
cwire_chop_d CHOP_D VSS 0.1p
cwire_chop_x CHOP_X VSS 0.1p

.ends wigsa_bias
