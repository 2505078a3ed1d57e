# the placed block as DEF, from which pin access is run again on fresh LEF
read_db $::env(PLACED_ODB)
write_def $::env(PLACED_DEF)
