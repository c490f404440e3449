# Logic bench reading tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches logic.tcl]

proc case_lines {name} {
    global root
    set handle [open [file join $root tests cases logic $name.log]]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    return $lines
}

proc read_case {name {failed 0}} {
    set result [logic_parse $name [case_lines $name] $failed]
    return [list [dict get $result checks] [llength [dict get $result failed]] [llength [dict get $result misses]]]
}

test logic-1.1 {a clean case has its checks and no failure} -body {
    read_case clean_case
} -result {2 0 0}

test logic-1.2 {a failed check counts once} -body {
    read_case failed_check
} -result {2 1 0}

test logic-1.3 {an unparsed line fails} -body {
    read_case unparsed_line
} -result {2 1 0}

test logic-1.4 {a case that does not finish fails} -body {
    read_case unfinished_case
} -result {2 1 0}

test logic-1.5 {a listed miss is listed and does not fail} -body {
    read_case listed_miss
} -result {2 0 1}

test logic-1.6 {a case without checks fails} -body {
    read_case no_checks
} -result {0 1 0}

test logic-1.7 {a run that exits with an error fails though its lines pass} -body {
    read_case clean_case "vvp exited with an error"
} -result {2 1 0}

test logic-1.8 {a missing tool stops the bench} -body {
    require_tools {nokit-iverilog}
} -returnCodes error -result {missing tool: nokit-iverilog}

test logic-1.9 {every case has a name and a case plusarg} -body {
    set bad 0
    foreach case [logic_cases] {
        if {[llength $case] < 2 || ![string match +case=* [lindex $case 1]]} {incr bad}
    }
    list [llength [logic_cases]] $bad
} -result {69 0}

cleanupTests
