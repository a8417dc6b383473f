# Constraints for global routing and its timing repair

# OpenSTA's write_sdc drops an input transition that differs in all four of rise, fall, min
# and max, so the SDC carried between stages has lost the port slews; read the source again
set ::clock_tree_built 1
source $::env(RX_CTRL_SDC)
