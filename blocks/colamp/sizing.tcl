set root [file normalize [file join [file dirname [info script]] .. ..]]
source [file join $root tcl script.tcl]

# SIZES
set sizes {
    side        4
    iref        1.25e-6
    ratio       4
    mirror_w    80e-6
    mirror_l    2e-6
    mirror_ng   8
    tail_w      4e-6
    tail_l      4e-6
}

# DESIGN TARGETS
set load       1e-12
set common     0.9
set gain_margin_db 3.0
set headroom_vt    4.0

# KIT FIGURES
# Pmos figures are hand values for sg13_lv_pmos near 2.5 uA. The Early voltage per um of L is
# the diode-connected device's Id/gds at L = 2 um from the kit model (2.47 uA over 0.146 uS).
set pmos_n          1.35
set pmos_early_per_um 8.5
set pmos_tox        1.9704e-9
set eps_ox          [expr {3.9 * 8.854e-12}]
set hbt_mismatch    0.1
set boltzmann       1.380649e-23
set charge          1.602176634e-19

# One .param of a kit library, within the section given (such as hbt_wcs) or anywhere.
proc kit_param {text name {section {}}} {
    set inside [expr {$section eq {}}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$section ne {} && [regexp -nocase "^\\.lib\\s+$section\\s*$" $line]} { set inside 1; continue }
        if {$section ne {} && $inside && [regexp -nocase {^\.endl} $line]} { break }
        if {$inside && [regexp -nocase "^\\.param\\s+$name\\s*=\\s*(\\S+)" $line -> value]} {
            return $value
        }
    }
    fail "no $name in the kit's [expr {$section eq {} ? {mismatch library} : "section $section"}]"
}

# HBT
# The kit's VBIC card for one npn13G2 with Nx = 1, at its corner factors, mapped to the
# temperature by the VBIC rules for IS, IBEI and IBEN.
proc hbt_point {collector temp is_factor ibei_factor} {
    global boltzmann charge
    set tnom 300.15
    set kelvin [expr {$temp + 273.15}]
    set ratio [expr {$kelvin / $tnom}]
    set vt [expr {$boltzmann * $kelvin / $charge}]
    set is   [expr {4.81e-17 * 0.25 * $is_factor}]
    set ibei [expr {1.9e-19 * 0.25 * $ibei_factor}]
    set iben [expr {4.0e-16 * 0.25}]
    set nf 1.018; set nei 1.066; set nen 2.0
    set is_t   [expr {pow(pow($ratio, 2.30) * exp(-1.056 * (1 - $ratio) / $vt), 1.0 / $nf) * $is}]
    set ibei_t [expr {pow(pow($ratio, 3.30) * exp(-1.056 * (1 - $ratio) / $vt), 1.0 / $nei) * $ibei}]
    set iben_t [expr {pow(pow($ratio, 3.30) * exp(-1.12 * (1 - $ratio) / $vt), 1.0 / $nen) * $iben}]
    set vbe [expr {$nf * $vt * log($collector / $is_t)}]
    set base [expr {$ibei_t * (exp($vbe / ($nei * $vt)) - 1) + $iben_t * (exp($vbe / ($nen * $vt)) - 1)}]
    return [dict create vbe $vbe beta [expr {$collector / $base}] vt $vt]
}

# Crossover of Gm/(s CL) times the mirror's doublet (1 + s/2p)/(1 + s/p), by bisection.
proc crossover {f_ideal pole} {
    set low [expr {$f_ideal / 10.0}]
    set high [expr {$f_ideal * 10.0}]
    for {set step 0} {$step < 200} {incr step} {
        set f [expr {sqrt($low * $high)}]
        set x [expr {$f / $pole}]
        set magnitude [expr {$f_ideal / $f * sqrt(1 + $x * $x / 4.0) / sqrt(1 + $x * $x)}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    return [expr {sqrt($low * $high)}]
}

proc figures {corner sizes is_factor ibei_factor} {
    global load common pmos_n pmos_early_per_um pmos_tox eps_ox hbt_mismatch boltzmann gain_margin_db
    global pmos_avt pmos_abeta
    set pi [expr {acos(-1)}]
    set temp [dict get $corner temp]
    set vdd [dict get $corner vdd]
    dict with sizes {}

    set tail [expr {$ratio * $iref}]
    set half [expr {$tail / 2.0}]
    set hbt [hbt_point [expr {$half / $side}] $temp $is_factor $ibei_factor]
    set vt [dict get $hbt vt]
    set vbe [dict get $hbt vbe]
    set beta [dict get $hbt beta]
    set gm [expr {$tail / (2 * $vt)}]

    # Mirror pole, with the gate capacitance of weak inversion, Cox W L (n - 1)/n
    set cox [expr {$eps_ox / $pmos_tox}]
    set gm_mirror [expr {$half / ($pmos_n * $vt)}]
    set c_mirror [expr {2 * $cox * $mirror_w * $mirror_l * ($pmos_n - 1) / $pmos_n}]
    set pole [expr {$gm_mirror / (2 * $pi * $c_mirror)}]
    set f_ideal [expr {$gm / (2 * $pi * $load)}]
    set ugf [crossover $f_ideal $pole]
    set pm [expr {90 - atan($ugf / $pole) * 180 / $pi + atan($ugf / (2 * $pole)) * 180 / $pi}]

    # Noise: pair and mirror give one each in weak inversion; the tail and its reference
    # give (1 + ratio)/4 above the mirror pole, weighted by the share of the noise bandwidth there.
    set above [expr {1 - 2 / $pi * atan($pole / $ugf)}]
    set gamma_tail [expr {(1 + $ratio) / 4.0 * $above}]
    set gamma [expr {2 + $gamma_tail}]
    set kelvin [expr {$temp + 273.15}]
    set noise [expr {sqrt($gamma * $boltzmann * $kelvin / $load)}]

    # Offset sigma
    set sigma_pair [expr {$vt * $hbt_mismatch * sqrt(2.0 / $side)}]
    set area_um2 [expr {$mirror_w * $mirror_l * 1e12}]
    set sigma_vth [expr {sqrt(2.0) * $pmos_avt / sqrt($area_um2) / $pmos_n}]
    set sigma_beta [expr {sqrt(2.0) * $pmos_abeta / sqrt($area_um2) * $vt}]
    set sigma [expr {sqrt($sigma_pair ** 2 + $sigma_vth ** 2 + $sigma_beta ** 2)}]

    # Headroom
    set tail_room [expr {$common - $vbe}]
    set mirror_room [expr {$vdd - $common}]

    # Gain, with the output conductance terms of R10
    set g_weak [expr {$half / $vt * exp(-$mirror_room / $vt) / (1 - exp(-$mirror_room / $vt))}]
    set g_length [expr {$half / ($pmos_early_per_um * $mirror_l * 1e6)}]
    set g_base [expr {$gm / (2 * $beta)}]
    set g_early [expr {$half / 189.0}]
    set g_out [expr {$g_weak + $g_length + $g_base + $g_early}]
    set gain [expr {20 * log10($gm / $g_out)}]

    return [dict create \
        ib_ua [expr {$tail * 1e6}] \
        idd_ua [expr {(1 + $ratio) * $iref * 1e6}] \
        vbe_v $vbe \
        beta $beta \
        gm_us [expr {$gm * 1e6}] \
        ugf_ideal_mhz [expr {$f_ideal / 1e6}] \
        mirror_pole_mhz [expr {$pole / 1e6}] \
        ugf_mhz [expr {$ugf / 1e6}] \
        pm_deg $pm \
        gamma_tail $gamma_tail \
        gamma $gamma \
        vn_uv [expr {$noise * 1e6}] \
        sigma_pair_mv [expr {$sigma_pair * 1e3}] \
        sigma_mirror_mv [expr {sqrt($sigma_vth ** 2 + $sigma_beta ** 2) * 1e3}] \
        sigma_mv [expr {$sigma * 1e3}] \
        tail_headroom_v $tail_room \
        tail_headroom_vt [expr {$tail_room / $vt}] \
        mirror_headroom_v $mirror_room \
        mirror_headroom_vt [expr {$mirror_room / $vt}] \
        g_weak_us [expr {$g_weak * 1e6}] \
        g_length_us [expr {$g_length * 1e6}] \
        g_base_us [expr {$g_base * 1e6}] \
        g_early_us [expr {$g_early * 1e6}] \
        gain_db $gain \
        l_min_um [expr {$half / ($pmos_early_per_um * max(1e-12, $gm / pow(10, (40 + $gain_margin_db) / 20) - $g_weak - $g_base - $g_early))}]]
}

# SCHEMATIC
# The amplifier's own subcircuit names the primitives' subcircuits; a variant of another
# device count carries its pair.
proc schematic {sizes design_side} {
    dict with sizes {}
    set lines [list "* Written by blocks/colamp/sizing.tcl for $side devices a side" \
        ".subckt colamp inp inn out ibias vdd vss"]
    set pair [expr {$side == $design_side ? "pair_npn" : "pair_npn_$side"}]
    lappend lines "xpair ca out inp inn tail vss vdd $pair" "xload ca out vdd mirror_pmos" \
        "xtail ibias tail vss mirror_nmos" ".ends colamp"
    if {$side != $design_side} {
        lappend lines "" ".subckt pair_npn_$side ca cb ba bb e vss vdd"
        for {set index 1} {$index <= $side} {incr index} {
            lappend lines "xqa$index ca ba e vss npn13G2 Nx=1" "xqb$index cb bb e vss npn13G2 Nx=1"
        }
        lappend lines ".ends pair_npn_$side"
    }
    return "[join $lines \n]\n"
}

# MAIN
set spice {}
set side_option {}
foreach {option value} $argv {
    switch -- $option {
        -spice { set spice $value }
        -side { set side_option [count_value -side $value 1] }
        default { fail "unknown option '$option'; usage: sizing.tcl ?-side N? ?-spice FILE?" }
    }
}
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] has no value"
}
set design_side [dict get $sizes side]
if {$side_option ne {}} {
    dict set sizes side $side_option
}

if {![info exists env(PDK_ROOT)]} {
    set env(PDK_ROOT) /opt/pdk
}
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
set mismatch [read_file [file join $models sg13g2_moslv_mismatch.lib]]
set pmos_avt   [kit_param $mismatch sg13g2_lv_pmos_delvto_mm]
set pmos_abeta [kit_param $mismatch sg13g2_lv_pmos_factuo_mm]
set hbt_corners [read_file [file join $models cornerHBT.lib]]

dict for {name value} $sizes {
    puts [format "size.%s = %g" $name $value]
}

set limits [file join $root signoff colamp.limits.toml]
set misses {}
foreach corner [read_corners $limits] {
    set name [dict get $corner name]
    set hbt typ
    if {[dict exists $corner hbt]} { set hbt [dict get $corner hbt] }
    set is_factor [kit_param $hbt_corners vbic_is hbt_$hbt]
    set ibei_factor [kit_param $hbt_corners vbic_ibei hbt_$hbt]
    set result [figures $corner $sizes $is_factor $ibei_factor]
    dict for {figure value} $result {
        puts [format "%s.%s = %.4g" $name $figure $value]
    }
    # Hand figures against the specification's limits
    set checks [list \
        idd_ua <= 10 gain_db >= [expr {40 + $gain_margin_db}] ugf_mhz >= 5 pm_deg >= 60 vn_uv <= 150 \
        sigma_mv <= 3 tail_headroom_vt >= $headroom_vt mirror_headroom_vt >= $headroom_vt]
    foreach {figure sense limit} $checks {
        set value [dict get $result $figure]
        if {!($sense eq "<=" ? $value <= $limit : $value >= $limit)} {
            lappend misses "$name.$figure = [format %.4g $value], limit $sense $limit"
        }
    }
}

if {$spice ne {}} {
    set handle [open $spice w]
    puts -nonewline $handle [schematic $sizes $design_side]
    close $handle
}

# A variant of another device count is a comparison run, not the design, so its misses are
# printed and do not fail.
foreach miss $misses { puts "miss: $miss" }
if {[llength $misses] && [dict get $sizes side] == $design_side} {
    exit 1
}
