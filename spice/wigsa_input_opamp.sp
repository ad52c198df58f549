* WIGSA input op-amp

.subckt wigsa_input_opamp VDDA VSS INP INN OUT IB PD PD_N

* bias diode and its power-down pull-up
xpb IB IB VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2 $ W/L 20 per 10 uA
xpu IB PD_N VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ small switch, L 1 um against leakage

* tail and input pair
* The pair sits in its own n-well tied to the common source.
xtail tail IB VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 $ four bias units for 40 uA
xinp x INP tail tail sg13_hv_pmos w=480u l=2.5u ng=48 $ wide pair for gm/Id near 17 and low flicker
xinn d INN tail tail sg13_hv_pmos w=480u l=2.5u ng=48 $ matches xinp

* degenerated mirror load
xmd d d sd VSS sg13_hv_nmos w=40u l=8u ng=4 $ long L for first-stage gain
xmo x d so VSS sg13_hv_nmos w=40u l=8u ng=4 $ matches xmd
xrsd_1 sd rsd VSS rppd w=2u l=50u $ two units against mirror noise
xrsd_2 rsd VSS VSS rppd w=2u l=50u $ second unit of xrsd
xrso_1 so rso VSS rppd w=2u l=50u $ matches xrsd
xrso_2 rso VSS VSS rppd w=2u l=50u $ second unit of xrso

* second stage
xdrv OUT x VSS VSS sg13_hv_nmos w=360u l=1u ng=36 $ wide driver nearer weak inversion
xload OUT IB VDDA VDDA sg13_hv_pmos w=240u l=1u ng=24 $ twelve bias units for 120 uA

* Miller compensation
xcc OUT comp cap_cmim w=52u l=52u $ about 4 pF
xrz comp x VSS rppd w=2u l=30u $ nulling resistor

* second-stage power-down pull-down
xpd x PD VSS VSS sg13_hv_nmos w=1u l=1u ng=1 $ small switch, L 1 um against leakage

.ends wigsa_input_opamp
