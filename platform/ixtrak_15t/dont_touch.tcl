# the netlist is taken as written: nothing is resized, removed or buffered. The signal
# nets are marked before the supplies exist, and global_connect skips a dont_touch
# instance, so the supplies are joined before the instances are marked
set_dont_touch [get_nets *]
source [file join [file dirname [info script]] global_connect.tcl]
set_dont_touch [get_cells *]
