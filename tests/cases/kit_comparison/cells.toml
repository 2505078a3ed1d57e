[[cell]]
name = "ixtrak_15t__inv_1"
kind = "logic"
kit = "sky130_fd_sc_hd__inv_1"

[[cell]]
name = "ixtrak_15t__buf_1"
kind = "logic"
kit = "sky130_fd_sc_hd__buf_1"

[[cell]]
name = "ixtrak_15t__nand_2"
kind = "logic"
kit = "sky130_fd_sc_hd__nand2_2"
