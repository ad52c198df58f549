* WIGSA difference stage

* O3 is the op-amp output and O3S the node where both of its switches meet it. OUT
* lies beyond the output switch and RTOP is the top of R2. The macro joins O3 to O3S
* and OUT to RTOP, so that a stability bench can open either loop on the cell itself.
.subckt wigsa_diffamp VDDA VSS V1 V2 REFB O3 O3S OUT RTOP IB PD PD_N FOLLOW FOLLOW_N CONNECT CONNECT_N

* difference op-amp
xa3 VDDA VSS P M O3 IB PD PD_N wigsa_opamp

* output switch
* It sits inside A3's loop, so its resistance costs no gain, only a pole with the load.
xconnect_n O3S CONNECT OUT VSS sg13_hv_nmos w=20u l=0.45u ng=2 $ conducts toward the bottom of the output range
xconnect_p O3S CONNECT_N OUT VDDA sg13_hv_pmos w=40u l=0.4u ng=4 $ under 200 Ohm with xconnect_n over 0.5 to 2.8 V, ss -40 C, 3.0 V

* follower switches
* While OUT is clamped, A3 follows REFB with P tied to REFB and M to its own output.
* Both switches are the same size and move on the same gates, so P and M see the
* same load and the same charge when they open.
xfollow_pn P FOLLOW REFB VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ about 1 kOhm with xfollow_pp near 1.65 V, small against R3 parallel R4
xfollow_pp P FOLLOW_N REFB VDDA sg13_hv_pmos w=8u l=0.4u ng=1 $ pairs with xfollow_pn
xfollow_mn M FOLLOW O3S VSS sg13_hv_nmos w=4u l=0.45u ng=1 $ same as xfollow_pn, on M
xfollow_mp M FOLLOW_N O3S VDDA sg13_hv_pmos w=8u l=0.4u ng=1 $ same as xfollow_pp, on M

* R3, 12 units, typed out by tcl/rstring.tcl
xr3_1 V1 r3_1 VSS rppd w=4u l=40u
xr3_2 r3_1 r3_2 VSS rppd w=4u l=40u
xr3_3 r3_2 r3_3 VSS rppd w=4u l=40u
xr3_4 r3_3 r3_4 VSS rppd w=4u l=40u
xr3_5 r3_4 r3_5 VSS rppd w=4u l=40u
xr3_6 r3_5 r3_6 VSS rppd w=4u l=40u
xr3_7 r3_6 r3_7 VSS rppd w=4u l=40u
xr3_8 r3_7 r3_8 VSS rppd w=4u l=40u
xr3_9 r3_8 r3_9 VSS rppd w=4u l=40u
xr3_10 r3_9 r3_10 VSS rppd w=4u l=40u
xr3_11 r3_10 r3_11 VSS rppd w=4u l=40u
xr3_12 r3_11 P VSS rppd w=4u l=40u

* R4, 24 units, typed out by tcl/rstring.tcl
xr4_1 P r4_1 VSS rppd w=4u l=40u
xr4_2 r4_1 r4_2 VSS rppd w=4u l=40u
xr4_3 r4_2 r4_3 VSS rppd w=4u l=40u
xr4_4 r4_3 r4_4 VSS rppd w=4u l=40u
xr4_5 r4_4 r4_5 VSS rppd w=4u l=40u
xr4_6 r4_5 r4_6 VSS rppd w=4u l=40u
xr4_7 r4_6 r4_7 VSS rppd w=4u l=40u
xr4_8 r4_7 r4_8 VSS rppd w=4u l=40u
xr4_9 r4_8 r4_9 VSS rppd w=4u l=40u
xr4_10 r4_9 r4_10 VSS rppd w=4u l=40u
xr4_11 r4_10 r4_11 VSS rppd w=4u l=40u
xr4_12 r4_11 r4_12 VSS rppd w=4u l=40u
xr4_13 r4_12 r4_13 VSS rppd w=4u l=40u
xr4_14 r4_13 r4_14 VSS rppd w=4u l=40u
xr4_15 r4_14 r4_15 VSS rppd w=4u l=40u
xr4_16 r4_15 r4_16 VSS rppd w=4u l=40u
xr4_17 r4_16 r4_17 VSS rppd w=4u l=40u
xr4_18 r4_17 r4_18 VSS rppd w=4u l=40u
xr4_19 r4_18 r4_19 VSS rppd w=4u l=40u
xr4_20 r4_19 r4_20 VSS rppd w=4u l=40u
xr4_21 r4_20 r4_21 VSS rppd w=4u l=40u
xr4_22 r4_21 r4_22 VSS rppd w=4u l=40u
xr4_23 r4_22 r4_23 VSS rppd w=4u l=40u
xr4_24 r4_23 REFB VSS rppd w=4u l=40u

* R1, 12 units, typed out by tcl/rstring.tcl
xr1_1 V2 r1_1 VSS rppd w=4u l=40u
xr1_2 r1_1 r1_2 VSS rppd w=4u l=40u
xr1_3 r1_2 r1_3 VSS rppd w=4u l=40u
xr1_4 r1_3 r1_4 VSS rppd w=4u l=40u
xr1_5 r1_4 r1_5 VSS rppd w=4u l=40u
xr1_6 r1_5 r1_6 VSS rppd w=4u l=40u
xr1_7 r1_6 r1_7 VSS rppd w=4u l=40u
xr1_8 r1_7 r1_8 VSS rppd w=4u l=40u
xr1_9 r1_8 r1_9 VSS rppd w=4u l=40u
xr1_10 r1_9 r1_10 VSS rppd w=4u l=40u
xr1_11 r1_10 r1_11 VSS rppd w=4u l=40u
xr1_12 r1_11 M VSS rppd w=4u l=40u

* R2, 24 units, typed out by tcl/rstring.tcl
xr2_1 M r2_1 VSS rppd w=4u l=40u
xr2_2 r2_1 r2_2 VSS rppd w=4u l=40u
xr2_3 r2_2 r2_3 VSS rppd w=4u l=40u
xr2_4 r2_3 r2_4 VSS rppd w=4u l=40u
xr2_5 r2_4 r2_5 VSS rppd w=4u l=40u
xr2_6 r2_5 r2_6 VSS rppd w=4u l=40u
xr2_7 r2_6 r2_7 VSS rppd w=4u l=40u
xr2_8 r2_7 r2_8 VSS rppd w=4u l=40u
xr2_9 r2_8 r2_9 VSS rppd w=4u l=40u
xr2_10 r2_9 r2_10 VSS rppd w=4u l=40u
xr2_11 r2_10 r2_11 VSS rppd w=4u l=40u
xr2_12 r2_11 r2_12 VSS rppd w=4u l=40u
xr2_13 r2_12 r2_13 VSS rppd w=4u l=40u
xr2_14 r2_13 r2_14 VSS rppd w=4u l=40u
xr2_15 r2_14 r2_15 VSS rppd w=4u l=40u
xr2_16 r2_15 r2_16 VSS rppd w=4u l=40u
xr2_17 r2_16 r2_17 VSS rppd w=4u l=40u
xr2_18 r2_17 r2_18 VSS rppd w=4u l=40u
xr2_19 r2_18 r2_19 VSS rppd w=4u l=40u
xr2_20 r2_19 r2_20 VSS rppd w=4u l=40u
xr2_21 r2_20 r2_21 VSS rppd w=4u l=40u
xr2_22 r2_21 r2_22 VSS rppd w=4u l=40u
xr2_23 r2_22 r2_23 VSS rppd w=4u l=40u
xr2_24 r2_23 RTOP VSS rppd w=4u l=40u

* lead capacitors
* Clf across R2 cancels the pole of R1 and R2 with the input capacitance at M, and Clr
* across R4 keeps P and M balanced at high frequency.
xclf RTOP M cap_cmim w=18u l=18u $ about 0.5 pF against the input capacitance at M
xclr REFB P cap_cmim w=18u l=18u $ matches xclf

* wire loads, estimates
cwp P VSS 30f
cwm M VSS 30f

.ends wigsa_diffamp
