[library]
name = "ixtrak_15t"

[[cell]]
name = "ixtrak_15t__inv_4"
kind = "logic"

[[cell]]
name = "ixtrak_15t__decap_8"
kind = "decap"
sites = 8

[[cell]]
name = "ixtrak_15t__tap_1"
kind = "tap"

[[cell]]
name = "ixtrak_15t__fill_8"
kind = "fill"
sites = 8
