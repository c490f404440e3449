# Pushing and drift tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0

# Pushing
test pushing-known {low side falls 0.2 % for -1 %, high side rises 0.1 % for +1 %} -body {
    format %.4f [measure::pushing 4.5e9 0.70 4.491e9 0.693 4.5045e9 0.707]
} -result 0.2000

test pushing-worst-high {the larger side wins when it is the high side} -body {
    format %.4f [measure::pushing 4.5e9 0.70 4.4955e9 0.693 4.509e9 0.707]
} -result 0.2000

test pushing-sign {a frequency that falls as the supply rises counts by magnitude} -body {
    format %.4f [measure::pushing 4.5e9 0.70 4.5135e9 0.693 4.4865e9 0.707]
} -result 0.3000

test pushing-scale {a 1 % step is not read as a 0.5 % step} -body {
    format %.4f [measure::pushing 4.5e9 0.70 4.4955e9 0.693 4.5045e9 0.707]
} -result 0.1000

test pushing-equal-supply {a step to the nominal supply fails} -body {
    measure::pushing 4.5e9 0.70 4.49e9 0.70 4.51e9 0.707
} -returnCodes error -match glob -result {*equals the nominal supply*}

test pushing-garbled {a non-number fails} -body {
    measure::pushing 4.5e9 0.70 abc 0.693 4.51e9 0.707
} -returnCodes error -match glob -result {*not a finite number*}

test pushing-zero-frequency {a dead oscillator fails} -body {
    measure::pushing 0 0.70 4.49e9 0.693 4.51e9 0.707
} -returnCodes error -match glob -result {*not positive*}

# Drift
test drift-known {2.0, 2.1 and 2.05 GHz about 2.0 GHz give 5 %} -body {
    format %.3f [measure::drift 2.0e9 {2.0e9 2.1e9 2.05e9}]
} -result 5.000

test drift-order {the spread does not depend on the order} -body {
    list [format %.3f [measure::drift 2.0e9 {2.1e9 2.0e9 2.05e9}]] \
        [format %.3f [measure::drift 2.0e9 {2.05e9 2.1e9 2.0e9}]]
} -result {5.000 5.000}

test drift-one-point {one temperature is not a drift} -body {
    measure::drift 2.0e9 {2.0e9}
} -returnCodes error -match glob -result {*at least 2*}

test drift-garbled {a missing value fails} -body {
    measure::drift 2.0e9 {2.0e9 {}}
} -returnCodes error -match glob -result {*not a finite number*}

# Report and exit non-zero on failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
