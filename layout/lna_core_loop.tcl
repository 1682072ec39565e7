set loop_break 1
source layout/lna_core.tcl
