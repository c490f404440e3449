# Transient jitter check bench helpers

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases jitter_check]
source [file join $root benches jitter_check.tcl]

test jitter-check-1.1 {the ring period comes from the rises before the first kick} -body {
    set period [jitter_check_period [file join $cases kick_run]]
    expr {abs($period - 222.2e-12) < 1e-16}
} -result 1

test jitter-check-1.2 {a folder without a kick run fails} -body {
    jitter_check_period [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no such file*}

test jitter-check-1.3 {crossings that all come after the first kick fail} -setup {
    set folder [makeDirectory late_kick_run]
    file copy -force [file join $cases kick_run crossings.txt] $folder
    set handle [open [file join $folder kicks.txt] w]
    puts $handle "time_s charge_c\n1e-09 4e-18\n2e-09 -4e-18"
    close $handle
} -body {
    jitter_check_period $folder
} -cleanup {
    removeDirectory late_kick_run
} -returnCodes error -match glob -result {*fewer than 3 rises before the first kick*}

test jitter-check-2.1 {the CPU time of a finished child is counted} -body {
    set before [jitter_check_child_cpu]
    exec [info nameofexecutable] << {set end [expr {[clock milliseconds] + 400}]; while {[clock milliseconds] < $end} {}}
    set spent [expr {[jitter_check_child_cpu] - $before}]
    expr {$spent > 0.3 && $spent < 2.0}
} -result 1

test jitter-check-3.1 {the bench script offers the check by name} -body {
    catch {exec [info nameofexecutable] [file join $root benches quasip.tcl] nosuchbench 2>@1} output
    string match "*jitter_check*" $output
} -result 1

cleanupTests
