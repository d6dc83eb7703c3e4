namespace eval hop::check {}

# Builds NAME with make and runs its sign-off, printing both as they come. A block whose saved
# options are not the design that the configuration's benches judge is refused before
# anything is built.
proc hop::check {name} {
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        hop::fail hop::check "'$name' is not a configuration name"
    }
    set config signoff/$name.toml
    if {![file exists [file join $hop::root $config]]} {
        hop::fail hop::check "no configuration $config"
    }
    if {[file exists [file join $hop::root blocks $name $name.tcl]]} {
        check::covered $name $config
    }

    file mkdir [hop::build_dir check]
    set code [check::stream [list make $name] [hop::build_dir check $name.make.log]]
    if {$code != 0} {
        hop::fail hop::check "make $name exited $code"
    }
    set log [hop::build_dir check $name.log]
    set code [check::stream [list signoff run $config] $log]
    return [check::verdict $log $code]
}

# Each option saved with the block must have its default, the value that the benches judge.
proc hop::check::covered {name config} {
    set space [hop::block::load_script hop::check $name]
    set spec [set ${space}::spec]
    set saved [hop::block::saved hop::check $name]
    if {[catch {hop::parse_options hop::check $spec $saved} options]} {
        hop::fail hop::check "[hop::block::options_path $name]: [regsub {^hop::check: } $options {}]"
    }
    set defaults [hop::parse_options hop::check $spec {}]
    set misses {}
    foreach entry $spec {
        set option [lindex $entry 0]
        if {![dict exists $options $option] && ![dict exists $defaults $option]} continue
        if {![dict exists $options $option] || ![dict exists $defaults $option]
                || ![same_value [dict get $options $option] [dict get $defaults $option]]} {
            lappend misses "$option [shown $entry $options] (the benches of $config judge [shown $entry $defaults])"
        }
    }
    if {[llength $misses]} {
        hop::fail hop::check "$name was built with [join $misses {, }]; nothing was built or run"
    }
}

proc hop::check::same_value {a b} {
    if {[string is double -strict $a] && [string is double -strict $b]} {
        return [expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b))}]
    }
    return [expr {$a eq $b}]
}

proc hop::check::shown {entry options} {
    lassign $entry option kind
    if {![dict exists $options $option]} {
        return "no $option"
    }
    set value [dict get $options $option]
    if {$kind in {current capacitance}} {
        return [hop::spice_number $value]
    }
    return $value
}

# Runs COMMAND in the project's root, prints each line as it comes and keeps it in LOG.
# Returns the exit status, 128 plus the signal for a killed command.
proc hop::check::stream {command log} {
    set here [pwd]
    cd $hop::root
    try {
        set pipe [open |[list {*}$command 2>@1] r]
    } on error message {
        hop::fail hop::check "can't run [lindex $command 0]: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line
    set handle [open $log w]
    while {[gets $pipe line] >= 0} {
        puts $line
        flush stdout
        puts $handle $line
    }
    close $handle
    if {![catch {close $pipe} message options]} {
        return 0
    }
    set status [dict get $options -errorcode]
    switch -- [lindex $status 0] {
        CHILDSTATUS { return [lindex $status 2] }
        CHILDKILLED { return [expr {128 + [signal_number [lindex $status 2]]}] }
        default { hop::fail hop::check "[lindex $command 0] ended without an exit status: $message" }
    }
}

proc hop::check::signal_number {name} {
    set numbers {
        SIGHUP 1 SIGINT 2 SIGQUIT 3 SIGILL 4 SIGTRAP 5 SIGABRT 6 SIGBUS 7 SIGFPE 8 SIGKILL 9
        SIGUSR1 10 SIGSEGV 11 SIGUSR2 12 SIGPIPE 13 SIGALRM 14 SIGTERM 15 SIGSTKFLT 16
        SIGCHLD 17 SIGCONT 18 SIGSTOP 19 SIGTSTP 20 SIGTTIN 21 SIGTTOU 22 SIGURG 23
        SIGXCPU 24 SIGXFSZ 25 SIGVTALRM 26 SIGPROF 27 SIGWINCH 28 SIGIO 29 SIGPWR 30 SIGSYS 31
    }
    if {[dict exists $numbers $name]} {
        return [dict get $numbers $name]
    }
    return 0
}

# The rule of .ci/run, from the same script: exit 0 and a last line of SIGNOFF PASS or OPEN.
# The script answers in one line, "verdict: " and the run's last line when it passes.
proc hop::check::verdict {log code} {
    set rule [file join $hop::root .ci verdict]
    # exec adds a line of its own after a failing script's answer
    if {[catch {exec bash $rule $log $code} message]} {
        hop::fail hop::check [lindex [split $message \n] 0]
    }
    return [regsub {^verdict: } $message {}]
}
