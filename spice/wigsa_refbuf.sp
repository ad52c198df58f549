* WIGSA REF buffer

* OUT is the op-amp output and FB its inverting input. The macro joins them, so that
* a stability bench can open A4's loop on the cell itself.
.subckt wigsa_refbuf VDDA VSS REF OUT FB IB PD PD_N

* unity-gain buffer
xa4 VDDA VSS ref_a4 FB OUT IB PD PD_N wigsa_opamp

* input resistor
* A4 takes the REF pin through a resistor, because its input pair passes the steps of
* its tail node into its gates when it wakes and powers down.
xfilter REF ref_a4 VSS rhigh w=1u l=80u $ about 110 kOhm, holds the kicks under 5 uA, 50 nV/rtHz at 125 C

.ends wigsa_refbuf
