# a placed block as a database on which pin access was never run
read_lef $::env(TECH_LEF)
read_lef $::env(CELL_LEF)
read_def $::env(PLACED_DEF)
write_db $::env(OUT_DB)
