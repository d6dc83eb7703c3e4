* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt follower photo node ibg vdd vss
xg_bias_a xg_bias_mid ibg vss vss sg13_lv_nmos w=0.5u l=20u
xg_bias_b ibg ibg xg_bias_mid vss sg13_lv_nmos w=4u l=2u
xg_tail_a xg_tail_mid ibg vss vss sg13_lv_nmos w=0.5u l=20u
xg_tail_b xg_tail ibg xg_tail_mid vss sg13_lv_nmos w=4u l=2u
xg_plus_a xg_plus_mid photo xg_tail vss sg13_lv_nmos w=8u l=2u
xg_plus_b xg_plus_load photo xg_plus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xg_minus_a xg_minus_mid node xg_tail vss sg13_lv_nmos w=8u l=2u
xg_minus_b xg_minus_load node xg_minus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xg_plus_load_a xg_plus_load_mid xg_plus_load vdd vdd sg13_lv_pmos w=8u l=2u
xg_plus_load_b xg_plus_load xg_plus_load xg_plus_load_mid vdd sg13_lv_pmos w=8u l=2u
xg_minus_load_a xg_minus_load_mid xg_minus_load vdd vdd sg13_lv_pmos w=8u l=2u
xg_minus_load_b xg_minus_load xg_minus_load xg_minus_load_mid vdd sg13_lv_pmos w=8u l=2u
xg_source_a xg_source_mid xg_plus_load vdd vdd sg13_lv_pmos w=8u l=2u
xg_source_b node xg_plus_load xg_source_mid vdd sg13_lv_pmos w=8u l=2u
xg_turn_a xg_turn_mid xg_minus_load vdd vdd sg13_lv_pmos w=8u l=2u
xg_turn_b xg_turn xg_minus_load xg_turn_mid vdd sg13_lv_pmos w=8u l=2u
xg_turn_load_a xg_turn_load_mid xg_turn vss vss sg13_lv_nmos w=0.5u l=20u
xg_turn_load_b xg_turn xg_turn xg_turn_load_mid vss sg13_lv_nmos w=4u l=2u
xg_sink_a xg_sink_mid xg_turn vss vss sg13_lv_nmos w=0.5u l=20u
xg_sink_b node xg_turn xg_sink_mid vss sg13_lv_nmos w=4u l=2u
.ends follower
