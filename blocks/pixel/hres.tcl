package require hoptile

# The long narrow devices of the current sources stand in low rows of their own. Every other
# stacked pair stands with its narrow device on the left, so that its drain and the wide
# device's sources join at the row's foot.
set folder [file dirname [file normalize [info script]]]
hop::rows hres -netlist [file join $folder hres.spice] -rows {
    {xbias1_a xbias2_a xtail1_a xtail2_a}
    {xsink_a xturn_load_a xdrain_a}
    {xbias1_b xbias2_b xtail1_b xtail2_b xsink_b xturn_load_b xdrain_b}
    {xin_a xin_b xfeedback_a xfeedback_b xqd1_a xqd1_b xqd2_a xqd2_b xqd3_a xqd3_b xqd4_a xqd4_b}
    {xpass_e_a xpass_e_b xpass_w_a xpass_w_b xpass_n_a xpass_n_b xpass_s_a xpass_s_b xpass_ne_a xpass_ne_b xpass_sw_a xpass_sw_b}
    {xin_load_a xin_load_b xfeedback_load_a xfeedback_load_b xsource_a xsource_b xturn_a xturn_b}
}
