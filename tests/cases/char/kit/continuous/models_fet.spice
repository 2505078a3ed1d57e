* made-up device subcircuits: two that the stand-in netlist names, one that the
* nfet calls, and one that nothing names

.subckt sky130_fd_pr__nfet_01v8 d g s b mult=1
.param l = 1 w = 1
Xcore d g s b case_nfet_core l = {l} w = {w}
+ nf = 1
.ends sky130_fd_pr__nfet_01v8

.subckt case_unused d g s b
.param l = 1 w = 1
Mcase d g s b case_unused_model l = {l} w = {w}
.model case_unused_model nmos level = 1
.ends case_unused

.subckt case_nfet_core d g s b
.param l = 1 w = 1
Mcore d g s b case_nfet_model l = {l} w = {w}
.model case_nfet_model nmos level = 1
.ends case_nfet_core

.subckt sky130_fd_pr__pfet_01v8 d g s b mult=1
.param l = 1 w = 1
Mcore d g s b case_pfet_model l = {l} w = {w}
.model case_pfet_model pmos level = 1
.ends sky130_fd_pr__pfet_01v8
