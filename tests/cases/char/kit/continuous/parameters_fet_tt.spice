* made-up corner parameters
.param case_vth_shift = 0.01
