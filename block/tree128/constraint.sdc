# no clock: the block proves placement and routing, and no step may repair timing
set_load 0.005 [all_outputs]
