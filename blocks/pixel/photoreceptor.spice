* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt photoreceptor out vb vdd vss
xdiode vss out dpantenna w=10u l=10u
xload vdd vb out vss sg13_lv_nmos w=40u l=1u ng=4
.ends photoreceptor
