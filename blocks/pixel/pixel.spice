* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt pixel col sel selb vref vb ib ibg ibo e w n s ne sw ft vdd vss
xphoto photo vb vdd vss photoreceptor
xhres node e w n s ne sw ib vdd vss hres
* follower G, which drives the network node towards the photoreceptor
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
* output amplifier, network minus photoreceptor
xo_bias_a xo_bias_mid ibo vss vss sg13_lv_nmos w=2u l=4u
xo_bias_b ibo ibo xo_bias_mid vss sg13_lv_nmos w=16u l=2u ng=2
xo_tail_a xo_tail_mid ibo vss vss sg13_lv_nmos w=2u l=4u
xo_tail_b xo_tail ibo xo_tail_mid vss sg13_lv_nmos w=16u l=2u ng=2
xo_plus_a xo_plus_mid node xo_tail vss sg13_lv_nmos w=8u l=2u
xo_plus_b xo_plus_load node xo_plus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xo_minus_a xo_minus_mid photo xo_tail vss sg13_lv_nmos w=8u l=2u
xo_minus_b xo_minus_load photo xo_minus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xo_plus_load_a xo_plus_load_mid xo_plus_load vdd vdd sg13_lv_pmos w=8u l=1u
xo_plus_load_b xo_plus_load xo_plus_load xo_plus_load_mid vdd sg13_lv_pmos w=8u l=1u
xo_minus_load_a xo_minus_load_mid xo_minus_load vdd vdd sg13_lv_pmos w=8u l=1u
xo_minus_load_b xo_minus_load xo_minus_load xo_minus_load_mid vdd sg13_lv_pmos w=8u l=1u
xo_source_a xo_source_mid xo_plus_load vdd vdd sg13_lv_pmos w=8u l=1u
xo_source_b amp xo_plus_load xo_source_mid vdd sg13_lv_pmos w=8u l=1u
xo_turn_a xo_turn_mid xo_minus_load vdd vdd sg13_lv_pmos w=8u l=1u
xo_turn_b xo_turn xo_minus_load xo_turn_mid vdd sg13_lv_pmos w=8u l=1u
xo_turn_load_a xo_turn_load_mid xo_turn vss vss sg13_lv_nmos w=2u l=4u
xo_turn_load_b xo_turn xo_turn xo_turn_load_mid vss sg13_lv_nmos w=16u l=2u ng=2
xo_sink_a xo_sink_mid xo_turn vss vss sg13_lv_nmos w=2u l=4u
xo_sink_b amp xo_turn xo_sink_mid vss sg13_lv_nmos w=16u l=2u ng=2
* row switches: amp onto the column while selected, held at vref otherwise
xswitch col selb amp vdd sg13_lv_pmos w=1u l=0.5u
xhold vref sel amp vdd sg13_lv_pmos w=1u l=0.5u
.ends pixel
