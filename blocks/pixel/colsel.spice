.subckt colsel col csel out vref vdd vss
* 8 segments of 83.45 um and 7 bends at 0.7 um spacing, an effective length of 675.98 um
xload col vref vss rhigh w=0.5u l=83.45u b=7 ps=0.7u
xinv_n cselb csel vss vss sg13_lv_nmos w=0.5u l=0.13u
xpass_n col csel out vss sg13_lv_nmos w=1u l=0.5u
xinv_p cselb csel vdd vdd sg13_lv_pmos w=1u l=0.13u
xpass_p col cselb out vdd sg13_lv_pmos w=2u l=0.5u
.ends colsel
