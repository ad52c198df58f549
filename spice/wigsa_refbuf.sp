* WIGSA REF buffer

* OUT is the op-amp output and FB its inverting input. The macro joins them, so that
* a stability bench can open A4's loop on the cell itself.
.subckt wigsa_refbuf VDDA VSS REF OUT FB IB PD PD_N

* unity-gain buffer
xa4 VDDA VSS ref_a4 FB OUT IB PD PD_N wigsa_opamp

* input filter
* A4 takes the REF pin through a resistor, because its input pair passes the steps of
* its tail node into its gates when it wakes and powers down. The resistor alone leaves
* ref_a4 free to follow the tail through the pair's gate capacitance, a path inside
* A4's loop that cost over 40 degrees of margin, so xcf holds the node. The filter's
* pole sits near 0.6 MHz, a decade below A4's crossing. xcf is a gate capacitor,
* which puts no series node on ref_a4.
xfilter REF ref_a4 VSS rhigh w=1u l=80u $ about 110 kOhm, 50 nV/rtHz at 125 C
xcf VSS ref_a4 VSS VSS sg13_hv_nmos w=24u l=20u ng=2 $ about 2 pF in inversion at 1.65 V, 480 um2

* wire load, estimate
cwire_ref_a4 ref_a4 VSS 30f

.ends wigsa_refbuf
