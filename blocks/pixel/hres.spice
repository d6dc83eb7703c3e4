* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt hres node e w n s ne sw ib vdd vss
* current input, tail of Ib, and the sink of Ib/2 that sets the current of Q_d
xbias1_a xbias1_mid ib vss vss sg13_lv_nmos w=1u l=10u
xbias1_b ib ib xbias1_mid vss sg13_lv_nmos w=16u l=2u ng=2
xbias2_a xbias2_mid ib vss vss sg13_lv_nmos w=1u l=10u
xbias2_b ib ib xbias2_mid vss sg13_lv_nmos w=16u l=2u ng=2
xtail1_a xtail1_mid ib vss vss sg13_lv_nmos w=1u l=10u
xtail1_b tail ib xtail1_mid vss sg13_lv_nmos w=16u l=2u ng=2
xtail2_a xtail2_mid ib vss vss sg13_lv_nmos w=1u l=10u
xtail2_b tail ib xtail2_mid vss sg13_lv_nmos w=16u l=2u ng=2
xsink_a xsink_mid ib vss vss sg13_lv_nmos w=1u l=10u
xsink_b x ib xsink_mid vss sg13_lv_nmos w=16u l=2u ng=2
* follower amplifier, symmetrical, its output vg on the gates of Q_d and of the pass devices
xin_a xin_mid node tail vss sg13_lv_nmos w=8u l=2u
xin_b in_load node xin_mid vss sg13_lv_nmos w=16u l=1u ng=2
xfeedback_a xfeedback_mid x tail vss sg13_lv_nmos w=8u l=2u
xfeedback_b feedback_load x xfeedback_mid vss sg13_lv_nmos w=16u l=1u ng=2
xin_load_a xin_load_mid in_load vdd vdd sg13_lv_pmos w=8u l=2u
xin_load_b in_load in_load xin_load_mid vdd sg13_lv_pmos w=8u l=2u
xfeedback_load_a xfeedback_load_mid feedback_load vdd vdd sg13_lv_pmos w=8u l=2u
xfeedback_load_b feedback_load feedback_load xfeedback_load_mid vdd sg13_lv_pmos w=8u l=2u
xsource_a xsource_mid in_load vdd vdd sg13_lv_pmos w=8u l=2u
xsource_b vg in_load xsource_mid vdd sg13_lv_pmos w=8u l=2u
xturn_a xturn_mid feedback_load vdd vdd sg13_lv_pmos w=8u l=2u
xturn_b turn feedback_load xturn_mid vdd sg13_lv_pmos w=8u l=2u
xturn_load_a xturn_load_mid turn vss vss sg13_lv_nmos w=1u l=10u
xturn_load_b turn turn xturn_load_mid vss sg13_lv_nmos w=16u l=2u ng=2
xdrain_a xdrain_mid turn vss vss sg13_lv_nmos w=1u l=10u
xdrain_b vg turn xdrain_mid vss sg13_lv_nmos w=16u l=2u ng=2
* Q_d, in saturation as the pass devices are, its source x held at the node
xqd1_a xqd1_mid vg x vss sg13_lv_nmos w=4u l=1u
xqd1_b vdd vg xqd1_mid vss sg13_lv_nmos w=16u l=1u ng=2
xqd2_a xqd2_mid vg x vss sg13_lv_nmos w=4u l=1u
xqd2_b vdd vg xqd2_mid vss sg13_lv_nmos w=16u l=1u ng=2
xqd3_a xqd3_mid vg x vss sg13_lv_nmos w=4u l=1u
xqd3_b vdd vg xqd3_mid vss sg13_lv_nmos w=16u l=1u ng=2
xqd4_a xqd4_mid vg x vss sg13_lv_nmos w=4u l=1u
xqd4_b vdd vg xqd4_mid vss sg13_lv_nmos w=16u l=1u ng=2
* pass devices, one to each connection
xpass_e_a xpass_e_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_e_b e vg xpass_e_mid vss sg13_lv_nmos w=16u l=1u ng=2
xpass_w_a xpass_w_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_w_b w vg xpass_w_mid vss sg13_lv_nmos w=16u l=1u ng=2
xpass_n_a xpass_n_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_n_b n vg xpass_n_mid vss sg13_lv_nmos w=16u l=1u ng=2
xpass_s_a xpass_s_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_s_b s vg xpass_s_mid vss sg13_lv_nmos w=16u l=1u ng=2
xpass_ne_a xpass_ne_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_ne_b ne vg xpass_ne_mid vss sg13_lv_nmos w=16u l=1u ng=2
xpass_sw_a xpass_sw_mid vg node vss sg13_lv_nmos w=4u l=1u
xpass_sw_b sw vg xpass_sw_mid vss sg13_lv_nmos w=16u l=1u ng=2
.ends hres
