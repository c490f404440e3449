# Divider measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0
source [file join $here .. benches div2_block.tcl]

# Output edges of a clock divided by a ratio
proc divided_edges {ratio period count} {
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges [expr {1e-9 + $index * $ratio * $period}]
    }
    return $edges
}

proc rounded {values} {
    lmap value $values {format %.4f $value}
}

test divider-1.1 {a divide-by-2 output gives ratios of 2, not 1 or 4} -body {
    rounded [measure::period_ratios [divided_edges 2 250e-12 4] 250e-12]
} -result {2.0000 2.0000 2.0000}

test divider-1.2 {the same edges against half the period give 4} -body {
    rounded [measure::period_ratios [divided_edges 2 250e-12 3] 125e-12]
} -result {4.0000 4.0000}

test divider-1.3 {a skipped input edge shows in its own period} -body {
    rounded [measure::period_ratios {0 2e-10 5e-10 7e-10} 100e-12]
} -result {2.0000 3.0000 2.0000}

test divider-1.4 {edges out of order are refused} -body {
    measure::period_ratios {0 2e-10 1e-10} 100e-12
} -returnCodes error -match glob -result "*does not follow*"

test divider-1.5 {one edge is not enough} -body {
    measure::period_ratios {1e-9} 100e-12
} -returnCodes error -match glob -result "*at least 2 output edges*"

test divider-1.6 {a garbled period is refused} -body {
    measure::period_ratios {0 2e-10} abc
} -returnCodes error -match glob -result "*input period*not a finite number*"

test divider-1.7 {a negative period is refused} -body {
    measure::period_ratios {0 2e-10} -1e-10
} -returnCodes error -match glob -result "*not positive*"

test divider-4.1 {a divide-by-2 counts 2 input edges a period, not 1 or 4} -body {
    measure::edge_counts {0 1 2 3 4 5 6 7 8} {0.5 2.5 4.5 6.5}
} -result {2 2 2}

test divider-4.2 {an input that slows still counts 2 a period} -body {
    measure::edge_counts {0 1 2 3.5 5 7 9 11 13} {0.5 2.5 5.5 9.5}
} -result {2 2 2}

test divider-4.3 {a missed toggle shows as 3 or 1} -body {
    measure::edge_counts {0 1 2 3 4 5 6 7 8} {0.5 2.5 5.5 6.5}
} -result {2 3 1}

test divider-4.4 {swapped input and output lists are refused} -body {
    measure::edge_counts {0.5 2.5 4.5 6.5} {0 1 2 3 4 5 6 7 8}
} -returnCodes error -match glob -result "*do not span*"

test divider-4.5 {input edges out of order are refused} -body {
    measure::edge_counts {0 2 1 3 4} {0.5 2.5}
} -returnCodes error -match glob -result "*input edge 1 does not follow*"

test divider-4.6 {no input edges are refused} -body {
    measure::edge_counts {} {0.5 2.5}
} -returnCodes error -match glob -result "*do not span*"

test divider-4.7 {a garbled output edge is refused} -body {
    measure::edge_counts {0 1 2 3} {0.5 x}
} -returnCodes error -match glob -result "*not a finite number*"

test divider-2.1 {a counter that settles after two periods} -body {
    measure::settled_from {3.0 7.0 5.0 5.0 5.0} 5 0.1
} -result 2

test divider-2.2 {a wrong period late in the run counts, in either order} -body {
    list [measure::settled_from {5.0 4.0 5.0 5.0} 5 0.1] \
        [measure::settled_from {4.0 5.0 5.0 5.0} 5 0.1]
} -result {2 1}

test divider-2.3 {a counter that settles from the start} -body {
    measure::settled_from {9.0 9.0 9.0} 9 0.1
} -result 0

test divider-2.4 {a wrong last period means never settled} -body {
    measure::settled_from {5.0 5.0 6.0} 5 0.1
} -result -1

test divider-2.5 {a count of 10 is not taken for 5} -body {
    measure::settled_from {10.0 10.0 10.0} 5 0.1
} -result -1

test divider-2.6 {an empty list is refused} -body {
    measure::settled_from {} 5 0.1
} -returnCodes error -match glob -result "*empty list*"

test divider-2.7 {a garbled ratio is refused} -body {
    measure::settled_from {5.0 nan 5.0} 5 0.1
} -returnCodes error -match glob -result "*not a finite number*"

test divider-3.1 {levels of a ring tap} -body {
    rounded [measure::level_range {0 1 2 3 4 5} {0.70 0.40 0.71 0.38 0.69 0.30} 1 4]
} -result {0.3800 0.7100}

test divider-3.2 {the lowest level wins in either order} -body {
    list [rounded [measure::level_range {0 1 2} {0.5 0.2 0.6} 0 2]] \
        [rounded [measure::level_range {0 1 2} {0.2 0.5 0.6} 0 2]]
} -result {{0.2000 0.6000} {0.2000 0.6000}}

test divider-3.3 {a window with no samples is refused} -body {
    measure::level_range {0 1 2} {0.5 0.2 0.6} 5 6
} -returnCodes error -match glob -result "*no sample*"

test divider-3.4 {a garbled level is refused} -body {
    measure::level_range {0 1 2} {0.5 x 0.6} 0 2
} -returnCodes error -match glob -result "*not a finite number*"

test divider-3.5 {unequal lengths are refused} -body {
    measure::level_range {0 1 2} {0.5 0.6} 0 2
} -returnCodes error -match glob -result "*2 values*"

puts "ring edges before the divider's first edge"

# Ring and divider edges of the ring-driven divider at band 7, Vd = +0.12 V,
# ff transistors, 125 C and 0.665 V (8.44 GHz), in ns
set ring_edges {5.09379 5.21233 5.33087 5.44942 5.56797 5.68650 5.80504}
set divider_edges {5.19311 5.43035 5.66724}

test divider-2.1 {a divider edge one ring period after the start gives a lead of 1} -body {
    div2_lead $ring_edges $divider_edges 5.09379
} -result 1

test divider-2.2 {a divider edge 0.1 ns after the start is not skipped} -body {
    list [div2_lead $ring_edges $divider_edges 5.09379] \
        [div2_lead $ring_edges [measure::after_time $divider_edges [expr {5.09379 + 0.1}]] 5.09379]
} -result {1 3}

test divider-2.3 {a divider silent for four ring periods gives a lead of 4} -body {
    div2_lead $ring_edges {5.56797 5.80504} 5.09379
} -result 4

test divider-2.4 {a divider with no edge after the start fails} -body {
    div2_lead $ring_edges {4.9 5.0} 5.09379
} -returnCodes error -match glob -result {*no divider edge after*}

cleanupTests
