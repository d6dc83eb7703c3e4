# One call of the PCell helper in a process of its own, for tests/pcell_parallel.test.
# Usage: tclsh pcell_call.tcl MODEL KEY VALUE ...   (HOPTILE_BUILD names the build folder)
source [file join [file dirname [file normalize [info script]]] .. .. tcl hoptile hoptile.tcl]
set model [lindex $argv 0]
set params [lrange $argv 1 end]
if {[catch {hop::device::generate $model $params} result]} {
    puts "error: $result"
    exit 1
}
puts "made $result"
