# Magic batch entry: sources the script named in HOPTILE_RUN, or remakes the block named in
# HOPTILE_BLOCK from its saved options, and exits 1 on any error, so that make stops instead
# of Magic waiting at its prompt.
lappend auto_path [file dirname [file normalize [info script]]]
set status 0
if {[info exists env(HOPTILE_BLOCK)] && $env(HOPTILE_BLOCK) ne ""} {
    set action [list apply {{name} {
        package require hoptile
        hop::block::rebuild $name
    }} $env(HOPTILE_BLOCK)]
} elseif {[info exists env(HOPTILE_RUN)] && $env(HOPTILE_RUN) ne ""} {
    set action [list source $env(HOPTILE_RUN)]
} else {
    puts stderr "run.tcl: neither HOPTILE_RUN nor HOPTILE_BLOCK names what to build"
    set status 1
}
if {!$status && [catch {uplevel #0 $action} message options]} {
    puts stderr "hoptile: $message"
    if {![string match "HOPTILE *" [dict get $options -errorcode]]} {
        puts stderr [dict get $options -errorinfo]
    }
    set status 1
}
exit $status
