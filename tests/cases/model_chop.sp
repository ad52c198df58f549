* Chop deck for the model bench tests

.include spice/wigsa_opamp.sp
.include spice/wigsa_lvlshift.sp
.include spice/wigsa_stage1.sp
.include spice/wigsa_diffamp.sp
.include spice/wigsa_bias.sp
.include spice/wigsa_refbuf.sp
.include spice/wigsa_amp.sp

.param gain_code=0
.param full_scale={gain_code == 2 ? 10m : gain_code == 1 ? 20m : 50m}

.include tests/cases/model_chop_fixture.inc

.end
