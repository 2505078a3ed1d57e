# the metal stack is the kit's, so are its layer resistance and capacitance
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl
