# Static phase offset measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0

# Build a differential voltage that steps by a known charge over a window
proc stepped {capacitance charge from to} {
    set times {0.0 1e-9 2e-9 3e-9 4e-9}
    set values [list 0.0 0.0 [expr {$charge / $capacitance}] [expr {$charge / $capacitance}] [expr {$charge / $capacitance}]]
    return [list $times $values]
}

puts "window charge"

test offset-1.1 {window charge of a known step on 15 pF} -body {
    lassign [stepped 15e-12 0.5e-15 1e-9 2e-9] times values
    format %.4g [measure::window_charge $times $values 0.5e-9 3.5e-9 15e-12]
} -result 5e-16

test offset-1.2 {a falling differential gives a negative charge} -body {
    lassign [stepped 15e-12 -0.5e-15 1e-9 2e-9] times values
    format %.4g [measure::window_charge $times $values 0.5e-9 3.5e-9 15e-12]
} -result -5e-16

test offset-1.3 {the window interpolates between samples} -body {
    format %.4g [measure::window_charge {0 1e-9} {0 1e-4} 0 0.5e-9 10e-12]
} -result 5e-16

test offset-1.4 {a window outside the data fails} -body {
    measure::window_charge {0 1e-9} {0 1e-4} 0 2e-9 10e-12
} -returnCodes error -match glob -result {*outside the data*}

test offset-1.5 {a reversed window fails} -body {
    measure::window_charge {0 1e-9} {0 1e-4} 1e-9 0 10e-12
} -returnCodes error -match glob -result {*empty window*}

test offset-1.6 {a zero capacitance fails} -body {
    measure::window_charge {0 1e-9} {0 1e-4} 0 1e-9 0
} -returnCodes error -match glob -result {*must be positive*}

puts "zero phase"

test offset-2.1 {zero crossing of two points} -body {
    format %.4g [measure::zero_phase {-20e-12 20e-12} {-0.3e-15 0.5e-15}]
} -result -5e-12

test offset-2.2 {the same points in the other order give the same phase} -body {
    format %.4g [measure::zero_phase {20e-12 -20e-12} {0.5e-15 -0.3e-15}]
} -result -5e-12

test offset-2.3 {a negative slope still gives the crossing} -body {
    format %.4g [measure::zero_phase {-20e-12 20e-12} {0.5e-15 -0.3e-15}]
} -result 5e-12

test offset-2.4 {three points on a line} -body {
    format %.4g [measure::zero_phase {-10e-12 0 10e-12} {-0.2e-15 0.0 0.2e-15}]
} -result 0

test offset-2.5 {a single point fails} -body {
    measure::zero_phase {0} {1e-15}
} -returnCodes error -match glob -result {*at least 2 points*}

test offset-2.6 {unequal lists fail} -body {
    measure::zero_phase {0 1e-12} {1e-15}
} -returnCodes error -match glob -result {*2 phases but 1 charges*}

test offset-2.7 {a flat charge fails} -body {
    measure::zero_phase {0 1e-12} {1e-15 1e-15}
} -returnCodes error -match glob -result {*does not change*}

test offset-2.8 {a garbled charge fails} -body {
    measure::zero_phase {0 1e-12} {1e-15 nan}
} -returnCodes error -match glob -result {*not a finite number*}

puts "offset statistic"

test offset-3.1 {mean, sigma and bound of a known set} -body {
    set result [measure::offset_statistic {1e-12 3e-12 5e-12}]
    list [format %.4g [dict get $result mean]] [format %.4g [dict get $result sigma]] [format %.4g [dict get $result bound]]
} -result {3e-12 2e-12 9e-12}

test offset-3.2 {a negative mean counts by its magnitude} -body {
    format %.4g [dict get [measure::offset_statistic {-1e-12 -3e-12 -5e-12}] bound]
} -result 9e-12

test offset-3.3 {one offset is not a statistic} -body {
    measure::offset_statistic {1e-12}
} -returnCodes error -match glob -result {*at least 2 offsets*}

test offset-3.4 {a garbled offset fails} -body {
    measure::offset_statistic {1e-12 x}
} -returnCodes error -match glob -result {*not a finite number*}

puts "start for target"

test offset-4.1 {a run that held 95 % of its start needs a larger start} -body {
    format %.4g [measure::start_for_target 0.12 0.12 0.114]
} -result 0.1263

test offset-4.2 {a negative target keeps its sign} -body {
    format %.4g [measure::start_for_target -0.12 -0.12 -0.114]
} -result -0.1263

test offset-4.3 {a run that grew needs a smaller start} -body {
    format %.4g [measure::start_for_target 0.12 0.12 0.15]
} -result 0.096

test offset-4.4 {a held value of the other sign fails} -body {
    measure::start_for_target 0.12 0.12 -0.1
} -returnCodes error -match glob -result {*too far from start*}

test offset-4.5 {a zero start fails} -body {
    measure::start_for_target 0.12 0 0.1
} -returnCodes error -match glob -result {*must both be nonzero*}

test offset-4.6 {a garbled held value fails} -body {
    measure::start_for_target 0.12 0.12 nan
} -returnCodes error -match glob -result {*not a finite number*}

cleanupTests
