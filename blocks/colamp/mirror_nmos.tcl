package require hoptile
source [file join [file dirname [info script]] colamp.tcl]

# Tail mirror at the amplifier's design tail: a reference unit and four output units of
# W 4 um and L 4 um, each split in two halves for the common centroid.
hop::blocks::colamp::tail_mirror [hop::blocks::colamp::design_ratio]
