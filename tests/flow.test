# Flow bench report reading tests

package require tcltest 2
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches flow.tcl]
set cases [file join $root tests cases flow]

proc case_path {name} {
    global cases
    return [file join $cases $name]
}

# Paths of the good run with some files swapped
proc case_paths {args} {
    set paths [dict create \
        corners [case_path good/corners.rpt] \
        finish [case_path good/finish.rpt] \
        drc [case_path good/drc.rpt] \
        route_log [case_path good/route.log] \
        report_log [case_path good/report.log]]
    return [dict merge $paths $args]
}

proc rounded {figures} {
    return [dict map {name value} $figures {format %.6g $value}]
}

test flow-1.1 {each corner's worst slack is the least of its path groups} -body {
    flow_corner_slacks [case_path good/corners.rpt] {slow fast}
} -result {slow {setup 1064.61 hold 63.03} fast {setup 1382.28 hold 26.83}}

test flow-1.2 {the figures of a good run, in ns, worst over the corners} -body {
    rounded [flow_figures [case_paths]]
} -result {setup_slack_slow_ns 1.06461 setup_slack_fast_ns 1.38228 setup_slack_ns 1.06461 hold_slack_slow_ns 0.06303 hold_slack_fast_ns 0.02683 hold_slack_ns 0.02683 violations 0 area_um2 251 utilization_pct 44 cells 1936}

test flow-1.3 {a violated setup keeps its sign} -body {
    set figures [flow_figures [case_paths corners [case_path violated_corners.rpt] finish [case_path violated_finish.rpt]]]
    rounded [dict filter $figures key setup*]
} -result {setup_slack_slow_ns -0.40473 setup_slack_fast_ns -0.0948 setup_slack_ns -0.40473}

test flow-1.4 {the worst corner is found in either order} -body {
    set slacks [flow_corner_slacks [case_path good/corners.rpt] {fast slow}]
    list [dict keys $slacks] [dict get $slacks slow setup] [dict get $slacks fast hold]
} -result {{fast slow} 1064.61 26.83}

test flow-2.1 {a missing corner report fails} -body {
    flow_corner_slacks [case_path no_such.rpt] {slow fast}
} -returnCodes error -match glob -result {corner report */no_such.rpt: file not found}

test flow-2.2 {a garbled slack line fails} -body {
    flow_corner_slacks [case_path garbled_corners.rpt] {slow fast}
} -returnCodes error -match glob -result {*unparsed slack line:*1O64.61   slack (MET)}

test flow-2.3 {a corner without its hold section fails} -body {
    flow_corner_slacks [case_path missing_hold_corners.rpt] {slow fast}
} -returnCodes error -match glob -result {*no hold slack at the fast corner}

test flow-2.4 {a section that found no paths fails} -body {
    flow_corner_slacks [case_path no_paths_corners.rpt] {slow fast}
} -returnCodes error -match glob -result {*no paths for fast setup}

test flow-2.5 {a negative slack marked met fails} -body {
    flow_corner_slacks [case_path marked_corners.rpt] {slow fast}
} -returnCodes error -match glob -result {*slack -26.83 marked MET}

test flow-2.6 {a corner report that disagrees with the final report fails} -body {
    flow_figures [case_paths finish [case_path violated_finish.rpt]]
} -returnCodes error -match glob -result {*is not the final report's -404.73 ps}

test flow-3.1 {the violations of a DRC report that matches the router's count} -body {
    flow_violations [case_path drc_19.rpt] [case_path route_19.log]
} -result 19

test flow-3.2 {an empty DRC report after a clean route gives none} -body {
    flow_violations [case_path good/drc.rpt] [case_path good/route.log]
} -result 0

test flow-3.3 {a DRC report that disagrees with the router's last count fails} -body {
    flow_violations [case_path drc_19.rpt] [case_path good/route.log]
} -returnCodes error -match glob -result {*holds 19 violations where the router's log ends at 0}

test flow-3.4 {an empty DRC report after a route with violations fails} -body {
    flow_violations [case_path good/drc.rpt] [case_path route_19.log]
} -returnCodes error -match glob -result {*holds 0 violations where the router's log ends at 19}

test flow-3.5 {a garbled DRC report fails} -body {
    flow_violations [case_path garbled_drc.rpt] [case_path route_19.log]
} -returnCodes error -match glob -result {*unparsed line:*box (17.6450, 17.6580)*}

test flow-3.6 {a route log without a count fails} -body {
    flow_violations [case_path good/drc.rpt] [case_path route_no_count.log]
} -returnCodes error -match glob -result {*no count of violations}

test flow-3.7 {a missing DRC report fails} -body {
    flow_violations [case_path no_such.rpt] [case_path good/route.log]
} -returnCodes error -match glob -result {route DRC report */no_such.rpt: file not found}

test flow-4.1 {a final report log without the design area fails} -body {
    flow_area [case_path report_no_area.log]
} -returnCodes error -match glob -result {*no design area}

test flow-4.2 {a final report without its worst slack fails} -body {
    flow_finish_setup [case_path good/report.log]
} -returnCodes error -match glob -result {*no worst setup slack}

cleanupTests
