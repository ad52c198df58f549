* WIGSA first stage

* O1 and O2 are the buffer outputs, V1 and V2 the tops of the gain string. The macro
* joins each pair, so that a stability bench can open either loop on the drawn cell.
.subckt wigsa_stage1 VDDA VSS INP INN O1 O2 V1 V2 IB1 IB2 PD PD_N TAP22 TAP24 TAP25 TAP26 TAP27

* input buffers
xa1 VDDA VSS INP N1 O1 IB1 PD PD_N wigsa_input_opamp
xa2 VDDA VSS INN N2 O2 IB2 PD PD_N wigsa_input_opamp

* gain string, 50 units from V1 to V2, tap k after unit k
xr1 V1 string_1 VSS rppd w=4u l=16u
xr2 string_1 string_2 VSS rppd w=4u l=16u
xr3 string_2 string_3 VSS rppd w=4u l=16u
xr4 string_3 string_4 VSS rppd w=4u l=16u
xr5 string_4 string_5 VSS rppd w=4u l=16u
xr6 string_5 string_6 VSS rppd w=4u l=16u
xr7 string_6 string_7 VSS rppd w=4u l=16u
xr8 string_7 string_8 VSS rppd w=4u l=16u
xr9 string_8 string_9 VSS rppd w=4u l=16u
xr10 string_9 string_10 VSS rppd w=4u l=16u
xr11 string_10 string_11 VSS rppd w=4u l=16u
xr12 string_11 string_12 VSS rppd w=4u l=16u
xr13 string_12 string_13 VSS rppd w=4u l=16u
xr14 string_13 string_14 VSS rppd w=4u l=16u
xr15 string_14 string_15 VSS rppd w=4u l=16u
xr16 string_15 string_16 VSS rppd w=4u l=16u
xr17 string_16 string_17 VSS rppd w=4u l=16u
xr18 string_17 string_18 VSS rppd w=4u l=16u
xr19 string_18 string_19 VSS rppd w=4u l=16u
xr20 string_19 string_20 VSS rppd w=4u l=16u
xr21 string_20 string_21 VSS rppd w=4u l=16u
xr22 string_21 string_22 VSS rppd w=4u l=16u
xr23 string_22 string_23 VSS rppd w=4u l=16u
xr24 string_23 string_24 VSS rppd w=4u l=16u
xr25 string_24 string_25 VSS rppd w=4u l=16u
xr26 string_25 string_26 VSS rppd w=4u l=16u
xr27 string_26 string_27 VSS rppd w=4u l=16u
xr28 string_27 string_28 VSS rppd w=4u l=16u
xr29 string_28 string_29 VSS rppd w=4u l=16u
xr30 string_29 string_30 VSS rppd w=4u l=16u
xr31 string_30 string_31 VSS rppd w=4u l=16u
xr32 string_31 string_32 VSS rppd w=4u l=16u
xr33 string_32 string_33 VSS rppd w=4u l=16u
xr34 string_33 string_34 VSS rppd w=4u l=16u
xr35 string_34 string_35 VSS rppd w=4u l=16u
xr36 string_35 string_36 VSS rppd w=4u l=16u
xr37 string_36 string_37 VSS rppd w=4u l=16u
xr38 string_37 string_38 VSS rppd w=4u l=16u
xr39 string_38 string_39 VSS rppd w=4u l=16u
xr40 string_39 string_40 VSS rppd w=4u l=16u
xr41 string_40 string_41 VSS rppd w=4u l=16u
xr42 string_41 string_42 VSS rppd w=4u l=16u
xr43 string_42 string_43 VSS rppd w=4u l=16u
xr44 string_43 string_44 VSS rppd w=4u l=16u
xr45 string_44 string_45 VSS rppd w=4u l=16u
xr46 string_45 string_46 VSS rppd w=4u l=16u
xr47 string_46 string_47 VSS rppd w=4u l=16u
xr48 string_47 string_48 VSS rppd w=4u l=16u
xr49 string_48 string_49 VSS rppd w=4u l=16u
xr50 string_49 V2 VSS rppd w=4u l=16u

* tap switches
xs22 N1 TAP22 string_22 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ code 00
xs24 N1 TAP24 string_24 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ codes 01 and 10
xs27 N2 TAP27 string_27 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ code 00
xs26 N2 TAP26 string_26 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ code 01
xs25 N2 TAP25 string_25 VSS sg13_hv_nmos w=8u l=0.45u ng=2 $ code 10

* lead capacitors
xcl1 V1 N1 cap_cmim w=40u l=40u $ near the input capacitance at N1
xcl2 V2 N2 cap_cmim w=40u l=40u $ matches xcl1

.ends wigsa_stage1
