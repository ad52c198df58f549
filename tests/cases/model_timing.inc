* Sequencer timing for the model bench tests
.param t_swap=0.5u
.param chop_phase_cycles_2=85
