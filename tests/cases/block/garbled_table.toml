[library]
name = "ixtrak_15t"

[[cell]]
name = "ixtrak_15t__inv_4
kind = "logic"
