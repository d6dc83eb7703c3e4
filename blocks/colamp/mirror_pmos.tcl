package require hoptile

# Load mirror at the sizes of sizing.tcl (W 80 um, L 2 um, fingers of 10 um a side). Each side
# is two devices of 40 um in common centroid. Fingers stay at 10 um because the kit's model
# gives single pmos fingers wider than about 20 um a wrong threshold.
hop::mirror sg13_lv_pmos -name mirror_pmos -w 80 -l 2 -ng 8 -ratio 1:1 -centroid -dummies 1
