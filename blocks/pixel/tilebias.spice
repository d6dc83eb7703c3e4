* Written by blocks/pixel/sizing.tcl from its size table; edit that table, not this file.
.subckt tilebias vb iref vdd vss
* amplifier from the level against the replica's source to vb, and the replica's sink
xb_bias_a xb_bias_mid iref vss vss sg13_lv_nmos w=1u l=10u
xb_bias_b iref iref xb_bias_mid vss sg13_lv_nmos w=16u l=2u ng=2
xb_tail_a xb_tail_mid iref vss vss sg13_lv_nmos w=1u l=10u
xb_tail_b xb_tail iref xb_tail_mid vss sg13_lv_nmos w=16u l=2u ng=2
xb_plus_a xb_plus_mid level xb_tail vss sg13_lv_nmos w=8u l=2u
xb_plus_b xb_plus_load level xb_plus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xb_minus_a xb_minus_mid replica xb_tail vss sg13_lv_nmos w=8u l=2u
xb_minus_b xb_minus_load replica xb_minus_mid vss sg13_lv_nmos w=16u l=1u ng=2
xb_plus_load_a xb_plus_load_mid xb_plus_load vdd vdd sg13_lv_pmos w=8u l=2u
xb_plus_load_b xb_plus_load xb_plus_load xb_plus_load_mid vdd sg13_lv_pmos w=8u l=2u
xb_minus_load_a xb_minus_load_mid xb_minus_load vdd vdd sg13_lv_pmos w=8u l=2u
xb_minus_load_b xb_minus_load xb_minus_load xb_minus_load_mid vdd sg13_lv_pmos w=8u l=2u
xb_source_a xb_source_mid xb_plus_load vdd vdd sg13_lv_pmos w=8u l=2u
xb_source_b vb xb_plus_load xb_source_mid vdd sg13_lv_pmos w=8u l=2u
xb_turn_a xb_turn_mid xb_minus_load vdd vdd sg13_lv_pmos w=8u l=2u
xb_turn_b xb_turn xb_minus_load xb_turn_mid vdd sg13_lv_pmos w=8u l=2u
xb_turn_load_a xb_turn_load_mid xb_turn vss vss sg13_lv_nmos w=1u l=10u
xb_turn_load_b xb_turn xb_turn xb_turn_load_mid vss sg13_lv_nmos w=16u l=2u ng=2
xb_sink_a xb_sink_mid xb_turn vss vss sg13_lv_nmos w=1u l=10u
xb_sink_b vb xb_turn xb_sink_mid vss sg13_lv_nmos w=16u l=2u ng=2
xsink_a xsink_mid iref vss vss sg13_lv_nmos w=1u l=10u
xsink_b replica iref xsink_mid vss sg13_lv_nmos w=16u l=2u ng=2
* replica of the photoreceptor's load
xreplica vdd vb replica vss sg13_lv_nmos w=40u l=1u ng=4
* level: 27 equal rhigh units from vdd to vss, 13 of them below it
xdivider0 vdd upper1 vss rhigh w=0.5u l=20u
xdivider1 upper1 upper2 vss rhigh w=0.5u l=20u
xdivider2 upper2 upper3 vss rhigh w=0.5u l=20u
xdivider3 upper3 upper4 vss rhigh w=0.5u l=20u
xdivider4 upper4 upper5 vss rhigh w=0.5u l=20u
xdivider5 upper5 upper6 vss rhigh w=0.5u l=20u
xdivider6 upper6 upper7 vss rhigh w=0.5u l=20u
xdivider7 upper7 upper8 vss rhigh w=0.5u l=20u
xdivider8 upper8 upper9 vss rhigh w=0.5u l=20u
xdivider9 upper9 upper10 vss rhigh w=0.5u l=20u
xdivider10 upper10 upper11 vss rhigh w=0.5u l=20u
xdivider11 upper11 upper12 vss rhigh w=0.5u l=20u
xdivider12 upper12 upper13 vss rhigh w=0.5u l=20u
xdivider13 upper13 level vss rhigh w=0.5u l=20u
xdivider14 level lower1 vss rhigh w=0.5u l=20u
xdivider15 lower1 lower2 vss rhigh w=0.5u l=20u
xdivider16 lower2 lower3 vss rhigh w=0.5u l=20u
xdivider17 lower3 lower4 vss rhigh w=0.5u l=20u
xdivider18 lower4 lower5 vss rhigh w=0.5u l=20u
xdivider19 lower5 lower6 vss rhigh w=0.5u l=20u
xdivider20 lower6 lower7 vss rhigh w=0.5u l=20u
xdivider21 lower7 lower8 vss rhigh w=0.5u l=20u
xdivider22 lower8 lower9 vss rhigh w=0.5u l=20u
xdivider23 lower9 lower10 vss rhigh w=0.5u l=20u
xdivider24 lower10 lower11 vss rhigh w=0.5u l=20u
xdivider25 lower11 lower12 vss rhigh w=0.5u l=20u
xdivider26 lower12 vss vss rhigh w=0.5u l=20u
.ends tilebias
