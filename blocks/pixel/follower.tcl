package require hoptile

# Follower G in three rows of hop::rows, wide and low for the band above hres: three of the long
# current sources each beside its wide partner, the fourth beside the input pair, and the eight
# pmos mirror devices in one row at the top. Each stacked pair stands with its narrow device on
# the left, so that its middle node joins at the row's foot.
set folder [file dirname [file normalize [info script]]]
hop::rows follower -netlist [file join $folder follower.spice] -rows {
    {xg_bias_a xg_bias_b xg_tail_a xg_tail_b xg_turn_load_a xg_turn_load_b}
    {xg_sink_a xg_sink_b xg_plus_a xg_plus_b xg_minus_a xg_minus_b}
    {xg_plus_load_a xg_plus_load_b xg_minus_load_a xg_minus_load_b xg_source_a xg_source_b xg_turn_a xg_turn_b}
}
