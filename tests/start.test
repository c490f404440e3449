# Start-up and settling measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0

# Sample a current that settles as final + step * exp(-t / tau), with an
# optional ripple at the ring period, and a ring signal that rises through
# zero 0.1 ns after each whole period
proc settling {final step tau stop {ripple 0.0} {period 0.4e-9} {sample 1e-12}} {
    set pi [expr {acos(-1.0)}]
    set times {}
    set current {}
    set signal {}
    set count [expr {int(round($stop / $sample))}]
    for {set index 0} {$index <= $count} {incr index} {
        set time [expr {$index * $sample}]
        lappend times $time
        lappend current [expr {$final + $step * exp(-$time / $tau) + $ripple * sin(2.0 * $pi * $time / $period)}]
        lappend signal [expr {sin(2.0 * $pi * ($time - 0.1e-9) / $period)}]
    }
    return [list $times $current $signal]
}

proc settle_ns {final step tau stop {ripple 0.0} {window 5e-9}} {
    lassign [settling $final $step $tau $stop $ripple] times current signal
    set periods [measure::period_means $times $current $signal 0.0]
    return [format %.2f [expr {[dict get [measure::settle_time $periods 0.01 $window] time] * 1e9}]]
}

puts "period means"

test start-1.1 {a ripple at the ring period averages out of every period} -body {
    lassign [settling 458e-6 0.0 1e-9 4e-9 229e-6] times current signal
    set periods [measure::period_means $times $current $signal 0.0]
    list [llength $periods] [lmap period $periods {format %.4f [expr {[lindex $period 2] * 1e6}]}]
} -result {9 {458.0000 458.0000 458.0000 458.0000 458.0000 458.0000 458.0000 458.0000 458.0000}}

test start-1.2 {periods run from one rising crossing to the next} -body {
    lassign [settling 1.0 0.0 1e-9 1e-9] times current signal
    lassign [lindex [measure::period_means $times $current $signal 0.0] 0] start stop value
    list [format %.4f [expr {$start * 1e9}]] [format %.4f [expr {$stop * 1e9}]] [format %.4f $value]
} -result {0.1000 0.5000 1.0000}

test start-1.3 {a ramp gives its value at the middle of each period} -body {
    lassign [settling 0.0 0.0 1e-9 2e-9] times current signal
    set ramp [lmap time $times {expr {$time * 1e9}}]
    lmap period [measure::period_means $times $ramp $signal 0.0] {format %.3f [lindex $period 2]}
} -result {0.300 0.700 1.100 1.500}

test start-1.4 {a signal that never crosses fails} -body {
    measure::period_means {0 1e-9 2e-9} {1 1 1} {0.2 0.3 0.2} 0.0
} -returnCodes error -match glob -result {*needs a whole period*}

test start-1.5 {a garbled current fails} -body {
    measure::period_means {0 1e-9 2e-9 3e-9} {1 abc 1 1} {-1 1 -1 1} 0.0
} -returnCodes error -match glob -result {*not a finite number*}

test start-1.6 {a current shorter than its times fails} -body {
    measure::period_means {0 1e-9 2e-9 3e-9} {1 1 1} {-1 1 -1 1} 0.0
} -returnCodes error -match glob -result {*4 times but 3 values*}

test start-1.7 {times that do not rise fail} -body {
    measure::period_means {0 2e-9 1e-9 3e-9} {1 1 1 1} {-1 1 -1 1} 0.0
} -returnCodes error -match glob -result {*times must rise*}

puts "settling time"

test start-2.1 {a rise with tau 2 ns enters 1 % in the period that ends at 9.3 ns} -body {
    settle_ns 458e-6 -458e-6 2e-9 30e-9
} -result 9.30

test start-2.2 {a ripple at the ring period does not move the settling time} -body {
    list [settle_ns 458e-6 -458e-6 2e-9 30e-9 229e-6] [settle_ns 458e-6 -458e-6 2e-9 30e-9]
} -result {9.30 9.30}

test start-2.3 {a fall from above settles at the same time as the rise} -body {
    settle_ns 458e-6 458e-6 2e-9 30e-9
} -result 9.30

test start-2.4 {twice the time constant gives about twice the time} -body {
    settle_ns 458e-6 -458e-6 4e-9 40e-9
} -result 18.50

test start-2.5 {a current that draws from the supply reads negative and settles the same} -body {
    settle_ns -458e-6 458e-6 2e-9 30e-9
} -result 9.30

test start-2.6 {the final value is the window's mean} -body {
    lassign [settling 458e-6 -458e-6 2e-9 30e-9 229e-6] times current signal
    set periods [measure::period_means $times $current $signal 0.0]
    format %.2f [expr {[dict get [measure::settle_time $periods 0.01 5e-9] final] * 1e6}]
} -result 458.00

test start-2.7 {a current already in the band gives the first period's start} -body {
    settle_ns 458e-6 -1e-6 2e-9 30e-9
} -result 0.10

test start-2.8 {a current that has not settled by the end fails} -body {
    settle_ns 458e-6 -458e-6 20e-9 30e-9
} -returnCodes error -match glob -result {*not settled by the end*}

test start-2.9 {a slow drift inside the band over the window fails} -body {
    lassign [settling 458e-6 0.0 1e-9 20e-9] times current signal
    set current [lmap time $times value $current {expr {$value * (1.0 + 1e6 * $time)}}]
    set periods [measure::period_means $times $current $signal 0.0]
    measure::settle_time $periods 0.01 5e-9
} -returnCodes error -match glob -result {*not settled by the end*}

test start-2.10 {a window of fewer than three periods fails} -body {
    lassign [settling 458e-6 -458e-6 2e-9 30e-9] times current signal
    measure::settle_time [measure::period_means $times $current $signal 0.0] 0.01 0.7e-9
} -returnCodes error -match glob -result {*need at least 3*}

test start-2.11 {a tolerance of zero fails} -body {
    measure::settle_time {{0 1 1} {1 2 1} {2 3 1}} 0 5
} -returnCodes error -match glob -result {*between 0 and 1*}

test start-2.12 {a garbled period fails} -body {
    measure::settle_time {{0 1 1} {1 2} {2 3 1}} 0.01 5
} -returnCodes error -match glob -result {*expected {start stop mean}*}

test start-2.13 {a period that ends before it starts fails} -body {
    measure::settle_time {{0 1 1} {2 1 1} {2 3 1}} 0.01 5
} -returnCodes error -match glob -result {*not after its start*}

test start-2.14 {a zero final value fails} -body {
    measure::settle_time {{0 1 0} {1 2 0} {2 3 0}} 0.01 5
} -returnCodes error -match glob -result {*final value is zero*}

puts "window mean"

test start-3.1 {a ramp averages to its middle} -body {
    list [format %.3f [measure::window_mean {0 1e-9} {0 1} 0 1e-9]] \
        [format %.3f [measure::window_mean {0 1e-9} {0 1} 0.5e-9 1e-9]]
} -result {0.500 0.750}

test start-3.2 {a window outside the data fails} -body {
    measure::window_mean {0 1e-9} {0 1} 0 2e-9
} -returnCodes error -match glob -result {*outside the data*}

test start-3.3 {a reversed window fails} -body {
    measure::window_mean {0 1e-9} {0 1} 1e-9 0
} -returnCodes error -match glob -result {*empty window*}

test start-3.4 {a garbled value fails} -body {
    measure::window_mean {0 1e-9} {0 nan} 0 1e-9
} -returnCodes error -match glob -result {*not a finite number*}

puts "element values"

proc bias_netlist {} {
    set handle [open [file join $::cases bias_netlist.spice]]
    set text [read $handle]
    close $handle
    return $text
}

test start-4.1 {Rref of the bias generator scales with rscale} -body {
    format %.1f [measure::element_value [bias_netlist] biasgen rref {rscale 1.2}]
} -result 75600.0

test start-4.2 {another cell's element of the same name is not read} -body {
    format %.1f [measure::element_value [bias_netlist] lpf rref {rscale 1.2}]
} -result 1000.0

test start-4.3 {a plain value with a suffix is read} -body {
    format %.1f [measure::element_value [bias_netlist] biasgen rfixed {}]
} -result 12500.0

test start-4.4 {a capacitor scales with cscale} -body {
    format %.4g [measure::element_value [bias_netlist] biasgen cvbp {cscale 0.8}]
} -result 8e-14

test start-4.5 {a missing element fails} -body {
    measure::element_value [bias_netlist] biasgen rmissing {rscale 1.0}
} -returnCodes error -match glob -result {*0 elements named rmissing*}

test start-4.6 {a missing parameter fails} -body {
    measure::element_value [bias_netlist] biasgen rref {cscale 1.0}
} -returnCodes error -match glob -result {*parameter rscale, which is not given*}

test start-4.7 {a garbled value fails} -body {
    measure::element_value [bias_netlist] biasgen rbad {rscale 1.0}
} -returnCodes error -match glob -result {*not a SPICE number*}

test start-4.8 {a missing cell fails} -body {
    measure::element_value [bias_netlist] startup rref {rscale 1.0}
} -returnCodes error -match glob -result {*0 subcircuits named startup*}

puts "cold start"

set cold_deck "* oscillator\nvsupply vdd 0 pwl(0 0 1n {vdd})\n.tran 1p 20n 0 4p uic\n"
set first_sample {v(vdd) 7e-6 v(vcp) 7.5e-11 v(ph0p) 4.1e-6}

test start-5.1 {a deck, log and first sample from zero pass} -body {
    measure::check_cold_start $cold_deck [file join $cases cold_start.log] 1e-14 $first_sample
} -result 1

test start-5.2 {a preset node fails} -body {
    measure::check_cold_start "$cold_deck.ic v(vcp)=0.457\n" [file join $cases cold_start.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*presets nodes*}

test start-5.3 {a nodeset fails} -body {
    measure::check_cold_start "$cold_deck.nodeset v(vcp)=0.457\n" [file join $cases cold_start.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*presets nodes*}

test start-5.4 {a .tran without uic fails} -body {
    measure::check_cold_start [string map {" uic" ""} $cold_deck] [file join $cases cold_start.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*does not skip the operating point*}

test start-5.5 {a log with an operating point fails} -body {
    measure::check_cold_start $cold_deck [file join $cases warm_start.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*shows an initial operating point*}

test start-5.6 {a log that does not say the operating point was skipped fails} -body {
    measure::check_cold_start $cold_deck [file join $cases clean_run.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*shows an initial operating point*}

test start-5.7 {a log with neither line fails} -body {
    measure::check_cold_start $cold_deck [file join $cases no_marker.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*does not say that the operating point was skipped*}

test start-5.8 {a node that starts charged fails} -body {
    measure::check_cold_start $cold_deck [file join $cases cold_start.log] 1e-14 {v(vdd) 0 v(vcp) 0.457}
} -returnCodes error -match glob -result {*v(vcp) starts at 0.457 V*}

test start-5.9 {a first sample late in the run fails} -body {
    measure::check_cold_start $cold_deck [file join $cases cold_start.log] 1e-9 $first_sample
} -returnCodes error -match glob -result {*not within 1 ps*}

test start-5.10 {a missing log fails} -body {
    measure::check_cold_start $cold_deck [file join $cases no_such.log] 1e-14 $first_sample
} -returnCodes error -match glob -result {*file not found*}

test start-5.11 {no first sample fails} -body {
    measure::check_cold_start $cold_deck [file join $cases cold_start.log] 1e-14 {}
} -returnCodes error -match glob -result {*no first sample*}

test start-5.12 {a garbled first sample fails} -body {
    measure::check_cold_start $cold_deck [file join $cases cold_start.log] 1e-14 {v(vdd) abc}
} -returnCodes error -match glob -result {*not a finite number*}

# Report and exit non-zero on failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
