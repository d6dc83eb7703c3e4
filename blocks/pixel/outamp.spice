* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt outamp col sel selb vref node photo ibo vdd vss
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
.ends outamp
