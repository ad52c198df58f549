* WIGSA input op-amp

.subckt wigsa_input_opamp VDDA VSS INP INN OUT IB PD PD_N

* bias diode and its power-down pull-up
xpb IB IB VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2 $ W/L 20 per 10 uA keeps mirror Vdsat at 0.15 V slow and cold
xpu IB PD_N VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ small switch, L 1 um against leakage

* tail and input pair
* The pair sits in its own n-well tied to the common source.
xtail tail IB VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 $ four bias units for 40 uA
xinp x INP tail tail sg13_hv_pmos w=480u l=2u ng=48 $ gm/Id 16 at tt, 0.15 mV sigma, gate area bounded by C_N
xinn d INN tail tail sg13_hv_pmos w=480u l=2u ng=48 $ matches xinp

* degenerated mirror load
xmd d d sd VSS sg13_hv_nmos w=100u l=5u ng=10 $ W/L 20 keeps xmo saturated at x ff 125 C, long L sets the loaded gain
xmo x d so VSS sg13_hv_nmos w=100u l=5u ng=10 $ matches xmd
xrsd_1 sd rsd VSS rppd w=2u l=50u $ two units, 0.26 V drop at 20 uA
xrsd_2 rsd VSS VSS rppd w=2u l=50u $ second unit of xrsd
xrso_1 so rso VSS rppd w=2u l=50u $ matches xrsd
xrso_2 rso VSS VSS rppd w=2u l=50u $ second unit of xrso

* second stage
xdrv OUT x VSS VSS sg13_hv_nmos w=360u l=1u ng=36 $ gm/Id near 15 at 160 uA, no wider or x sinks into the mirror's triode edge
xload OUT IB VDDA VDDA sg13_hv_pmos w=320u l=1u ng=32 $ sixteen bias units for 160 uA, gm6 against the string load

* Miller compensation
xcc OUT comp cap_cmim w=45u l=45u $ about 3 pF against the doubled gm1
xrz comp x VSS rppd w=2u l=30u $ about 4 kOhm, zero beyond the crossing

* second-stage power-down pull-down
xpd x PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ small switch, L 1 um against leakage

.ends wigsa_input_opamp
