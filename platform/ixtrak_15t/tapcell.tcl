tapcell \
  -distance 14 \
  -tapcell_master "$::env(TAP_CELL_NAME)"
