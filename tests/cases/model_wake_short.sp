* Wake deck without its second plateau for the model bench tests

.param t_clock=100n
.param t_release=4u
.param t_move=14u t_stop=20u
.param t_edge=20n
.param gain_code=0
.param vcm1=0.8 vd1=50m

vref ref_src 0 1.65
