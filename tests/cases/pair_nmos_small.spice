.subckt pair_nmos_small da db ga gb s vss
xmd1 s s s vss sg13_lv_nmos w=1u l=0.5u ng=2
xma1 da ga s vss sg13_lv_nmos w=1u l=0.5u ng=2
xmb1 db gb s vss sg13_lv_nmos w=1u l=0.5u ng=2
xmd2 s s s vss sg13_lv_nmos w=1u l=0.5u ng=2
.ends pair_nmos_small
