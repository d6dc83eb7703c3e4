* The first inverter drives selb and the second inverter's gate, the second drives sel.
.subckt rowdrv row sel selb vdd vss
xselb_n selb row vss vss sg13_lv_nmos w=0.3u l=0.13u
xselb_p selb row vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsel_n sel selb vss vss sg13_lv_nmos w=0.3u l=0.13u
xsel_p sel selb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
.ends rowdrv
