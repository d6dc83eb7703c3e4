package require hoptile

# The output amplifier and its row switches in rows of hop::rows: the narrow current sources,
# their wide partners, the input pair, and the pmos mirrors with the two switches at the top.
# Each stacked pair stands with its narrow device on the left, so that its middle node joins at
# the row's foot.
set folder [file dirname [file normalize [info script]]]
hop::rows outamp -netlist [file join $folder outamp.spice] -rows {
    {xo_bias_a xo_tail_a xo_turn_load_a xo_sink_a}
    {xo_bias_b xo_tail_b xo_turn_load_b xo_sink_b}
    {xo_plus_a xo_plus_b xo_minus_a xo_minus_b}
    {xo_plus_load_a xo_plus_load_b xo_minus_load_a xo_minus_load_b}
    {xo_source_a xo_source_b xo_turn_a xo_turn_b xswitch xhold}
}
