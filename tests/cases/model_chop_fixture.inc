* Chop fixture for the model bench tests
.include tests/cases/model_timing.inc
vchop chop_src 0 pwl(0 0 {t_swap} 0 {t_swap + 2n} 1.2)
