package require hoptile

# Tail mirror at the sizes of sizing.tcl: a reference unit and four output units of
# W 4 um and L 4 um, each split in two halves for the common centroid.
hop::mirror sg13_lv_nmos -name mirror_nmos -w 4 -l 4 -ratio 1:4 -centroid -dummies 1
