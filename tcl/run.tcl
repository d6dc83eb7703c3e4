# Magic batch entry: sources the script named in HOPTILE_RUN and exits 1 on any error,
# so that make stops instead of Magic waiting at its prompt.
lappend auto_path [file dirname [file normalize [info script]]]
set status 0
if {![info exists env(HOPTILE_RUN)] || $env(HOPTILE_RUN) eq ""} {
    puts stderr "run.tcl: HOPTILE_RUN names no script"
    set status 1
} elseif {[catch {uplevel #0 [list source $env(HOPTILE_RUN)]} message options]} {
    puts stderr "hoptile: $message"
    if {![string match "HOPTILE *" [dict get $options -errorcode]]} {
        puts stderr [dict get $options -errorinfo]
    }
    set status 1
}
exit $status
