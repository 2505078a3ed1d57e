* made-up global parameters
.option scale=1.0u
.param case_tox = 4e-9
