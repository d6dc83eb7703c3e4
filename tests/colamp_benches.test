package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]

# The colamp benches run on an ideal stand-in whose figures are known by calculation
# (tests/cases/colamp_ideal.spice), at tt: 27 C, 1.2 V.
set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [makeDirectory colamp_benches_work]]
set standin [file join $root tests cases colamp_ideal.spice]

# Runs benches on a netlist and returns BENCH.NAME -> value from the run logs.
proc run_benches {netlist out benches} {
    global root
    set command [list signoff sim signoff/colamp.toml {*}$benches -D schematic=$netlist \
        --schematic --corner tt --samples 0 --out $out]
    catch {exec sh -c "cd '$root' && [join $command] >'$out.log' 2>&1"}
    set figures {}
    foreach bench $benches {
        set log [file join $out spec $bench tt run.log]
        if {![file exists $log]} { continue }
        foreach line [split [read_text $log] \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
                dict set figures $bench.$name $value
            }
        }
    }
    return $figures
}

proc near {figures name expected tolerance} {
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {abs($value / $expected - 1) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ok
}

# COMPLEX ARITHMETIC
proc c_mul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}] }
proc c_div {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc c_abs {a} { lassign $a ar ai; expr {hypot($ar, $ai)} }
proc c_deg {a} { lassign $a ar ai; expr {atan2($ai, $ar)*180/acos(-1)} }

# HAND FIGURES OF THE STAND-IN
set pi [expr {acos(-1)}]
set vt [expr {8.617333e-5 * 300.15}]
set gm [expr {5e-6 / (2 * $vt)}]
set r_out 10e6
set c_load 1e-12
set pole [expr {1 / (2 * $pi * 1e3 * 3.1831e-12)}]
set common 1e-3                               ;# common-mode over differential transconductance
set loop_factor [expr {1 - $common / 2}]

# Load at out, forward gain from the first stage's input to out, the loop gain of the
# follower, and a forward gain closed by that loop
proc load_impedance {f} {
    global r_out c_load pi
    c_div [list $r_out 0] [list 1 [expr {2 * $pi * $f * $r_out * $c_load}]]
}
proc forward {f} {
    global gm pole
    c_div [c_mul [list $gm 0] [load_impedance $f]] [list 1 [expr {$f / $pole}]]
}
proc loop {f} {
    global loop_factor
    c_mul [list $loop_factor 0] [forward $f]
}
proc closed {numerator f} {
    set t [loop $f]
    c_div $numerator [list [expr {1 + [lindex $t 0]}] [lindex $t 1]]
}

set gain_db [expr {20 * log10([c_abs [loop 1]])}]
set low 1e5; set high 1e9
for {set step 0} {$step < 100} {incr step} {
    set f [expr {sqrt($low * $high)}]
    if {[c_abs [loop $f]] > 1} { set low $f } else { set high $f }
}
set ugf $f
set pm [expr {180 + [c_deg [loop $ugf]]}]

set supply [closed [c_mul [list 100e-9 0] [load_impedance 1e3]] 1e3]
set psrr_db [expr {-20 * log10([c_abs $supply])}]
set cmrr_db [expr {20 * log10((1 + $common / 2) / $common)}]

# Noise: a diode at 1 uA into its own resistance, shunted by the 1 Mohm of the DC path
set charge 1.602176634e-19
set r_diode [expr {$vt / 1e-6}]
set r_noise [expr {$r_diode * 1e6 / ($r_diode + 1e6)}]
set white [expr {2 * $charge * 1e-6 * $r_noise ** 2}]
set corner [expr {3.2044e-15 / (2 * $charge)}]
set open_total [expr {$white * ((1e8 - 1) + $corner * log(1e8))}]
set closed_total 0
set points 4000
for {set index 0} {$index < $points} {incr index} {
    set f1 [expr {pow(10, 8.0 * $index / $points)}]
    set f2 [expr {pow(10, 8.0 * ($index + 1) / $points)}]
    set f [expr {sqrt($f1 * $f2)}]
    set h [closed [forward $f] $f]
    set closed_total [expr {$closed_total + [c_abs $h] ** 2 * $white * (1 + $corner / $f) * ($f2 - $f1)}]
}
set gain_1hz [c_abs [closed [c_mul [list [expr {1 + $common / 2}] 0] [forward 1]] 1]]
set vn_uv [expr {sqrt($closed_total) / $gain_1hz * 1e6}]
set vn_open_uv [expr {sqrt($open_total) * 1e6}]
# The bench's corner: where the density squared is twice its least value below 1 MHz
set corner_khz [expr {$corner / (1 + 2 * $corner / 1e6) / 1e3}]

# Slew: C dV/dt = I tanh((V_final - V)/2V_T) from 10 % to 90 % of the swing
proc slew_vus {current swing} {
    global vt c_load
    set a [expr {2 * $vt}]
    set time [expr {$c_load * $a / $current * log(sinh(0.9 * $swing / $a) / sinh(0.1 * $swing / $a))}]
    expr {0.8 * $swing / $time / 1e6}
}
set swing [expr {0.2 * $gm * $r_out / (1 + $gm * $r_out)}]

set figures [run_benches $standin [file join $work standin] {op loop noise psrr cmrr tanh}]

# CASES
test bench-op-supply {op.idd_ua is -i(vdd) plus I_ref: 5 uA drawn and 1.25 uA of reference} -body {
    near $figures op.idd_ua 6.25 0.001
} -result ok

test bench-loop-gain {loop.gain_db at 1 Hz} -body {
    near $figures loop.gain_db $gain_db 0.002
} -result ok

test bench-loop-crossover {loop.ugf_mhz} -body {
    near $figures loop.ugf_mhz [expr {$ugf / 1e6}] 0.01
} -result ok

test bench-loop-margin {loop.pm_deg} -body {
    near $figures loop.pm_deg $pm 0.01
} -result ok

test bench-noise-closed {noise.vn_uv, the closed-loop integral over the gain at 1 Hz} -body {
    near $figures noise.vn_uv $vn_uv 0.02
} -result ok

test bench-noise-open {noise.vn_open_uv, the input density integrated to 100 MHz} -body {
    near $figures noise.vn_open_uv $vn_open_uv 0.02
} -result ok

test bench-noise-corner {noise.corner_khz of a 10 kHz flicker corner} -body {
    near $figures noise.corner_khz $corner_khz 0.01
} -result ok

test bench-psrr {psrr.psrr_db, as rejection in dB} -body {
    near $figures psrr.psrr_db $psrr_db 0.005
} -result ok

test bench-cmrr {cmrr.cmrr_db} -body {
    near $figures cmrr.cmrr_db $cmrr_db 0.005
} -result ok

test bench-tanh-fit {an exact tanh gives a fit error under 0.1 %} -body {
    expr {[dict exists $figures tanh.error_pct] && [dict get $figures tanh.error_pct] < 0.1}
} -result 1

test bench-tanh-point {tanh.at_2vt of an exact tanh is tanh(1)} -body {
    near $figures tanh.at_2vt [expr {tanh(1.0)}] 0.002
} -result ok

test bench-tanh-current {tanh.ib_ua and tanh.gm_us} -body {
    list [near $figures tanh.ib_ua 5.0 0.002] [near $figures tanh.gm_us [expr {$gm * 1e6}] 0.002]
} -result {ok ok}

# The output stage sources 4 uA and sinks 6 uA, or the other way round, with no pole in
# front of it and no supply coupling. The slower edge is the one with 4 uA.
proc slew_case {rising falling} {
    global standin work
    set text [read_text $standin]
    set text [string map [list {cfirst first vss 3.1831p} {cfirst first vss 1f} \
        {gsupply vss out vdd vss 100n} {gsupply vss out vdd vss 0} \
        {bout vss out i = 5u*tanh(} "bout vss out i = (v(first) > 0 ? $rising : $falling)*tanh("] $text]
    set netlist [file join $work slew_$rising.spice]
    write_text $netlist $text
    run_benches $netlist [file join $work slew_$rising] slew
}

test bench-slew-rise-slower {4 uA up and 6 uA down: the rising edge is the figure} -body {
    set slew [slew_case 4u 6u]
    list [near $slew slew.rise_vus [slew_vus 4e-6 $swing] 0.03] [near $slew slew.fall_vus [slew_vus 6e-6 $swing] 0.03] \
        [near $slew slew.sr_vus [slew_vus 4e-6 $swing] 0.03]
} -result {ok ok ok}

test bench-slew-fall-slower {6 uA up and 4 uA down: the falling edge is the figure} -body {
    set slew [slew_case 6u 4u]
    list [near $slew slew.rise_vus [slew_vus 6e-6 $swing] 0.03] [near $slew slew.fall_vus [slew_vus 4e-6 $swing] 0.03] \
        [near $slew slew.sr_vus [slew_vus 4e-6 $swing] 0.03]
} -result {ok ok ok}

test bench-no-flicker {with no 1/f noise the corner is not printed, so its row fails} -body {
    set netlist [file join $work white.spice]
    write_text $netlist [string map {{kf=3.2044e-15} {kf=0}} [read_text $standin]]
    set white_figures [run_benches $netlist [file join $work white] noise]
    list [dict exists $white_figures noise.vn_uv] [dict exists $white_figures noise.corner_khz]
} -result {1 0}

cleanupTests
