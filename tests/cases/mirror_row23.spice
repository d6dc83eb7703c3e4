.subckt mirror_row23 in out vss
xmd1 vss vss vss vss sg13_lv_nmos w=1.5u l=1u ng=1
xmo1 out in vss vss sg13_lv_nmos w=3u l=1u ng=2
xmi1 in in vss vss sg13_lv_nmos w=3u l=1u ng=2
xmo2 out in vss vss sg13_lv_nmos w=3u l=1u ng=2
xmi2 in in vss vss sg13_lv_nmos w=3u l=1u ng=2
xmo3 out in vss vss sg13_lv_nmos w=3u l=1u ng=2
xmd2 vss vss vss vss sg13_lv_nmos w=1.5u l=1u ng=1
.ends mirror_row23
