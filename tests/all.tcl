# Quasip test runner

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set broken {}

# Run each test file in its own tclsh so one crash cannot hide the others
foreach path [lsort [glob -nocomplain -directory $here *.test]] {
    set name [file tail $path]
    puts "running $name"
    flush stdout

    set summary ""
    set pipe [open |[list [info nameofexecutable] $path -verbose pe 2>@1] r]
    while {[gets $pipe line] >= 0} {
        puts "  $line"
        flush stdout
        if {[regexp {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} \
                $line -> total file_passed skipped file_failed]} {
            set summary [list $file_passed $file_failed]
        }
    }
    set exit_failed [catch {close $pipe}]

    # Count a file that stopped early as one failure
    if {$summary eq ""} {
        puts "$name: could not run"
        lappend broken $name
        incr failed
        continue
    }
    lassign $summary file_passed file_failed
    if {$exit_failed && $file_failed == 0} {
        puts "$name: exited with an error after its tests"
        lappend broken $name
        incr failed
        continue
    }
    incr passed $file_passed
    incr failed $file_failed
}

if {[llength $broken] > 0} {
    puts "files that did not run cleanly: [join $broken {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
