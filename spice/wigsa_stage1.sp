* WIGSA first stage

* O1 and O2 are the buffer outputs, V1 and V2 the tops of the gain string. The macro
* joins each pair, so that a stability bench can open either loop on the drawn cell.
.subckt wigsa_stage1 VDDA VSS INP INN O1 O2 V1 V2 IB1 IB2 PD PD_N TAP22 TAP24 TAP25 TAP26 TAP27
+ CHOP_D CHOP_X

* input chopper
* CHOP_D closes the direct pair and CHOP_X the crossed one. NMOS alone, because a PMOS
* well on VDDA would forward-bias from a live sense line while VDDA is absent.
xchop_d1 IN1 CHOP_D INP VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ 240 Ohm at 1.45 V, ss -40 C, 3.0 V
xchop_d2 IN2 CHOP_D INN VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ same as xchop_d1
xchop_x1 IN2 CHOP_X INP VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ same as xchop_d1
xchop_x2 IN1 CHOP_X INN VSS sg13_hv_nmos w=16u l=0.45u ng=2 $ same as xchop_d1

* input buffers
xa1 VDDA VSS IN1 N1 O1 IB1 PD PD_N wigsa_input_opamp
xa2 VDDA VSS IN2 N2 O2 IB2 PD PD_N wigsa_input_opamp

* gain string, 50 units from V1 to V2, typed out by tcl/rstring.tcl
* Node tap_k lies between units k and k + 1.
xtap_1 V1 tap_1 VSS rppd w=4u l=16u
xtap_2 tap_1 tap_2 VSS rppd w=4u l=16u
xtap_3 tap_2 tap_3 VSS rppd w=4u l=16u
xtap_4 tap_3 tap_4 VSS rppd w=4u l=16u
xtap_5 tap_4 tap_5 VSS rppd w=4u l=16u
xtap_6 tap_5 tap_6 VSS rppd w=4u l=16u
xtap_7 tap_6 tap_7 VSS rppd w=4u l=16u
xtap_8 tap_7 tap_8 VSS rppd w=4u l=16u
xtap_9 tap_8 tap_9 VSS rppd w=4u l=16u
xtap_10 tap_9 tap_10 VSS rppd w=4u l=16u
xtap_11 tap_10 tap_11 VSS rppd w=4u l=16u
xtap_12 tap_11 tap_12 VSS rppd w=4u l=16u
xtap_13 tap_12 tap_13 VSS rppd w=4u l=16u
xtap_14 tap_13 tap_14 VSS rppd w=4u l=16u
xtap_15 tap_14 tap_15 VSS rppd w=4u l=16u
xtap_16 tap_15 tap_16 VSS rppd w=4u l=16u
xtap_17 tap_16 tap_17 VSS rppd w=4u l=16u
xtap_18 tap_17 tap_18 VSS rppd w=4u l=16u
xtap_19 tap_18 tap_19 VSS rppd w=4u l=16u
xtap_20 tap_19 tap_20 VSS rppd w=4u l=16u
xtap_21 tap_20 tap_21 VSS rppd w=4u l=16u
xtap_22 tap_21 tap_22 VSS rppd w=4u l=16u
xtap_23 tap_22 tap_23 VSS rppd w=4u l=16u
xtap_24 tap_23 tap_24 VSS rppd w=4u l=16u
xtap_25 tap_24 tap_25 VSS rppd w=4u l=16u
xtap_26 tap_25 tap_26 VSS rppd w=4u l=16u
xtap_27 tap_26 tap_27 VSS rppd w=4u l=16u
xtap_28 tap_27 tap_28 VSS rppd w=4u l=16u
xtap_29 tap_28 tap_29 VSS rppd w=4u l=16u
xtap_30 tap_29 tap_30 VSS rppd w=4u l=16u
xtap_31 tap_30 tap_31 VSS rppd w=4u l=16u
xtap_32 tap_31 tap_32 VSS rppd w=4u l=16u
xtap_33 tap_32 tap_33 VSS rppd w=4u l=16u
xtap_34 tap_33 tap_34 VSS rppd w=4u l=16u
xtap_35 tap_34 tap_35 VSS rppd w=4u l=16u
xtap_36 tap_35 tap_36 VSS rppd w=4u l=16u
xtap_37 tap_36 tap_37 VSS rppd w=4u l=16u
xtap_38 tap_37 tap_38 VSS rppd w=4u l=16u
xtap_39 tap_38 tap_39 VSS rppd w=4u l=16u
xtap_40 tap_39 tap_40 VSS rppd w=4u l=16u
xtap_41 tap_40 tap_41 VSS rppd w=4u l=16u
xtap_42 tap_41 tap_42 VSS rppd w=4u l=16u
xtap_43 tap_42 tap_43 VSS rppd w=4u l=16u
xtap_44 tap_43 tap_44 VSS rppd w=4u l=16u
xtap_45 tap_44 tap_45 VSS rppd w=4u l=16u
xtap_46 tap_45 tap_46 VSS rppd w=4u l=16u
xtap_47 tap_46 tap_47 VSS rppd w=4u l=16u
xtap_48 tap_47 tap_48 VSS rppd w=4u l=16u
xtap_49 tap_48 tap_49 VSS rppd w=4u l=16u
xtap_50 tap_49 V2 VSS rppd w=4u l=16u

* tap switches
* They carry only the pair's gate current, so their resistance sets noise and a pole
* with the input capacitance, never the gain.
xsw22 N1 TAP22 tap_22 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ 550 Ohm at 1.5 V, ss -40 C, 3.0 V
xsw24 N1 TAP24 tap_24 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ same as xsw22
xsw27 N2 TAP27 tap_27 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ same as xsw22
xsw26 N2 TAP26 tap_26 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ same as xsw22
xsw25 N2 TAP25 tap_25 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ same as xsw22

* lead capacitors
* They sit on the op-amp side of the switches, so every code's share of Rb and its
* switch lie inside the lead of the common-mode loop.
xcl1 V1 N1 cap_cmim w=42u l=42u $ about 2.6 pF near C_N, closed-loop pole 2.6 MHz with 22 units
xcl2 V2 N2 cap_cmim w=42u l=42u $ matches xcl1

.ends wigsa_stage1
