* Wake deck whose plateaus follow the gain code, for the model bench tests

.param gain_code=0
.param full_scale={gain_code == 1 ? 20m : (gain_code == 2 ? 10m : 50m)}
.param t_clock=100n
.param t_release=4u
.param t_move=14u t_stop=20u
.param t_edge=20n
.param vcm1=0.8 vd1={full_scale}
.param vcm2=1.4 vd2={-0.9 * full_scale}

vref ref_src 0 1.65
