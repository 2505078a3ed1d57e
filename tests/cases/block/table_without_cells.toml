[library]
name = "ixtrak_15t"
