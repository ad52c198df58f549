* probe, extracted by Magic
.subckt probe D G S B D2
X0 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X1 S G D B sg13_hv_pmos ad=2.9p pd=11.38u as=1.0p ps=9.38u w=10u l=2u pre_layout=0
X2 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 D G S B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 D2 G S B sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X5 D S B rppd l=30u w=2u
X6 D G S 0 sg13_hv_nmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
C0 D S 1.5e-15
.ends probe
