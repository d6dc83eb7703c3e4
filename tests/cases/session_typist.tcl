# Evaluates the lines of HOPTILE_SESSION one after another at the global level, as typed at
# Magic's prompt, and prints each line's outcome, so that one error does not end the session.
set handle [open $env(HOPTILE_SESSION)]
set lines [split [string trim [read $handle]] \n]
close $handle
foreach line $lines {
    set code [catch {uplevel #0 $line} result]
    puts "SESSION [list $line $code [string map {\n { }} $result]]"
    flush stdout
}
