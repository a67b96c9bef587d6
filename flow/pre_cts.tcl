# The tree builder rewires the valid clock's net, which also feeds a delay cell, and
# stops on a dont_touch load, so the delay cells are released for the tree only.
source [file join [file dirname [info script]] keep_delays.tcl]
thrumel_keep_delays 0
