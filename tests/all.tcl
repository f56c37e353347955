# ------------------------------------------------------------------------------
# all.tcl  Run every tcltest file of the project
# ------------------------------------------------------------------------------

# Each file runs in its own interpreter, so that one file's stand-in procs
# cannot leak into another's.

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

foreach path [lsort [glob -directory $folder *.test]] {
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    puts $output
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        incr passed $pass
        incr failed $fail
    } else {
        lappend broken [file tail $path]
    }
    if {$status && ![info exists fail]} {
        lappend broken [file tail $path]
    }
    unset -nocomplain fail
}

foreach name [lsort -unique $broken] {
    puts "$name: no tcltest summary, counted as a failure"
    incr failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
