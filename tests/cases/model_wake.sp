* Wake deck for the model bench tests

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

.param t_clock=100n
.param t_release=4u
.param t_move=14u t_stop=20u
.param t_edge=20n
.param gain_code=0
.csparam t_clock={t_clock}
.param vcm1=0.8 vd1=50m
.param vcm2=1.4 vd2=-50m

vref ref_src 0 1.65
rref ref_src ref 1k

.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/wigsa_seq.vvp"]

.end
