# a database with access points whose rows are taken away
read_db $::env(IN_DB)
foreach row [[ord::get_db_block] getRows] {
  odb::dbRow_destroy $row
}
write_db $::env(OUT_DB)
