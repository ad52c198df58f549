* WIGSA two-stage Miller op-amp

.subckt wigsa_opamp VDD VSS INP INN OUT IB PD PDB

* bias diode and its power-down pull-up
xpb IB IB VDD VDD sg13_hv_pmos w=20u l=1u ng=2 ; W/L 20 per 10 uA keeps mirror Vdsat at 0.15 V slow and cold
xpu IB PDB VDD VDD sg13_hv_pmos w=1u l=1u ng=1 ; small switch, L 1 um against leakage

* tail and input pair
* The pair sits in its own n-well tied to the common source.
xtail tail IB VDD VDD sg13_hv_pmos w=40u l=1u ng=4 ; two bias units for 20 uA
xinp x INP tail tail sg13_hv_pmos w=160u l=2u ng=16 ; large area for flicker, moderate inversion for gm
xinn d INN tail tail sg13_hv_pmos w=160u l=2u ng=16 ; matches xinp

* mirror load
xmd d d VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; long L for first-stage gain, low gm for noise
xmo x d VSS VSS sg13_hv_nmos w=20u l=4u ng=2 ; matches xmd

* second stage
* xdrv runs at a shorter L than the mirror for gm, so the first stage sits about 60 mV below the diode voltage.
xdrv OUT x VSS VSS sg13_hv_nmos w=120u l=1u ng=12 ; gm near 1.2 mS at 120 uA for the loaded loop gain
xload OUT IB VDD VDD sg13_hv_pmos w=240u l=1u ng=24 ; twelve bias units for 120 uA

* Miller compensation
xcc OUT comp cap_cmim w=37u l=37u ; about 2 pF for 8 MHz unity-gain bandwidth fast and hot
xrz comp x VSS rppd w=2u l=10u ; above 1/gm of xdrv to put the zero in the left half-plane

* second-stage power-down pull-down
xpd x PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 ; small switch, L 1 um against leakage

.ends wigsa_opamp
