* WIGSA two-stage Miller op-amp

.subckt wigsa_opamp VDDA VSS INP INN OUT IB PD PD_N

* bias diode and its power-down pull-up
xpb IB IB VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2 $ W/L 20 per 10 uA keeps mirror Vdsat at 0.15 V slow and cold
xpu IB PD_N VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ small switch, L 1 um against leakage

* tail and input pair
* The pair sits in its own n-well tied to the common source. The tail is parked at INP
* in power-down, because a floating tail sinks toward VSS and its climb at wake-up drives
* about 30 uA through the pair's gate capacitance into INP.
xtail tail IB VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4 $ two bias units for 20 uA
xinp x INP tail tail sg13_hv_pmos w=160u l=2u ng=16 $ large area for flicker, gm/Id about 15/V at tt, 18 ss_cold, 12 ff_hot
xinn d INN tail tail sg13_hv_pmos w=160u l=2u ng=16 $ matches xinp
xpark tail PD INP VSS sg13_hv_nmos w=0.5u l=1u ng=1 $ carries no current, narrow to put little charge into INP when it opens

* degenerated mirror load
* Degenerate the mirror, because its flicker noise set the dynamic range. About 26 kOhm
* gives gm R near 2.5, which cuts its noise current by more than ten in power.
xmd d d sd VSS sg13_hv_nmos w=20u l=4u ng=2 $ long L for first-stage gain
xmo x d so VSS sg13_hv_nmos w=20u l=4u ng=2 $ matches xmd
xrsd_1 sd rsd VSS rppd w=1u l=50u $ two 1 um units, 0.26 V drop at 10 uA
xrsd_2 rsd VSS VSS rppd w=1u l=50u $ second unit of xrsd
xrso_1 so rso VSS rppd w=1u l=50u $ matches xrsd
xrso_2 rso VSS VSS rppd w=1u l=50u $ second unit of xrso

* second stage
* xdrv runs at a shorter L than the mirror for gm, so the first stage sits below the diode voltage.
xdrv OUT x VSS VSS sg13_hv_nmos w=120u l=1u ng=12 $ gm near 1.2 mS at 120 uA for the loaded loop gain
xload OUT load_gate VDDA VDDA sg13_hv_pmos w=240u l=1u ng=24 $ twelve bias units for 120 uA

* load gate filter
* The load's gate follows IB through about 200 kOhm, so that the load conducts only once
* the first stage has raised the driver's gate. A load that wakes with IB throws OUT up
* by about 0.6 V. The gate's own pull-up still turns the load off at once on entry to
* power-down. The resistor is one device, because a string of units stalled the
* operating point of the stability bench at tt and ss_cold.
xpu_load load_gate PD_N VDDA VDDA sg13_hv_pmos w=1u l=1u ng=1 $ same as xpu
xrload IB load_gate VSS rppd w=0.5u l=400u $ about 200 kOhm, near 0.1 us with the load's gate

* Miller compensation
xcc OUT comp cap_cmim w=37u l=37u $ about 2 pF for 8 MHz unity-gain bandwidth fast and hot
xrz comp x VSS rppd w=2u l=30u $ about 4 kOhm, zero near 35 MHz against the mirror pole

* second-stage power-down pull-down
xpd x PD VSS VSS sg13_hv_nmos w=1u l=2u ng=1 $ lowers the driver gate over some ns, so that Cc does not throw OUT down

.ends wigsa_opamp
