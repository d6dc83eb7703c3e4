.subckt mirror_pmos_w2u_l1u_1to1_centroid in out vdd
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmo1 out in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmi1 in in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmd3 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmi2 in in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmo2 out in vdd vdd sg13_lv_pmos w=1u l=1u ng=1
xmd4 vdd vdd vdd vdd sg13_lv_pmos w=1u l=1u ng=1
.ends mirror_pmos_w2u_l1u_1to1_centroid
