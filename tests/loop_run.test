# Loop run length, preset and CPU time tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases loop_run]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0
source [file join $here .. benches loop.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc read_case {name} {
    global cases
    set handle [open [file join $cases $name]]
    set text [read $handle]
    close $handle
    return $text
}

# Stand-in for the bench script's own check, which the dispatcher holds
proc collapsed {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [expr {[string first "Timestep too small" $text] >= 0}]
}

# A convex curve f = 4.4 GHz + 20 GHz/V vd + 50 GHz/V^2 vd^2
set curve {}
foreach vd {-0.12 -0.06 0.0 0.06 0.12} {
    lappend curve [list $vd [expr {4.4e9 + 20e9 * $vd + 50e9 * $vd * $vd}]]
}

test preset-1.1 {the parabola's control gives the target exactly, beyond the chord's} -body {
    set target 4.5e9
    set vd [measure::parabola_control $curve 0.0 $target]
    set exact [expr {(-20e9 + sqrt(400e18 + 4.0 * 50e9 * 0.1e9)) / 100e9}]
    list [near $vd $exact 1e-9] [expr {$vd > [measure::control_for $curve $target]}]
} -result {1 1}

test preset-1.2 {a falling curve and a bad target fail} -body {
    set falling [lmap point $curve {list [lindex $point 0] [expr {9e9 - [lindex $point 1]}]}]
    list [catch {measure::parabola_control $falling 0.0 4.5e9}] \
        [catch {measure::parabola_control $curve 0.0 x} message] $message
} -result {1 1 {parabola_control: "x" is not a finite number}}

test settle-1.1 {the first cycle from which the offsets stay within the bound} -body {
    set offsets [lmap ps {30 20 10 3 -2.5 1.5 -1 0.5 0.2 0.1} {expr {$ps * 1e-12}}]
    list [measure::settle_cycle $offsets 0.0 2e-12] [measure::settle_cycle $offsets 0.0 3e-12] \
        [measure::settle_cycle $offsets 10e-12 25e-12]
} -result {6 4 1}

test settle-1.2 {an excursion late in the run moves the cycle past it} -body {
    measure::settle_cycle {1e-12 0.0 3e-12 0.5e-12 0.0} 0.0 2e-12
} -result 4

test settle-1.3 {an unmatched cycle is never within the bound} -body {
    measure::settle_cycle {0.0 0.0 {} 0.0 0.0} 0.0 2e-12
} -result 4

test settle-1.4 {no offsets, a garbled one and an unsettled end fail} -body {
    list [catch {measure::settle_cycle {} 0.0 2e-12} one] $one \
        [catch {measure::settle_cycle {0.0 x} 0.0 2e-12} two] $two \
        [catch {measure::settle_cycle {0.0 5e-12} 0.0 2e-12} three] $three
} -result {1 {settle_cycle: no offsets} 1 {settle_cycle: "x" is not a finite number} 1 {settle_cycle: the last offset lies more than 2e-12 from 0.0}}

test cpu-1.1 {own and children's user and system ticks add up} -body {
    measure::stat_cpu_seconds [read_case proc_stat.txt] 100
} -result 880.0

test cpu-1.2 {a short stat line, a garbled tick count and a bad tick rate fail} -body {
    set text [read_case proc_stat.txt]
    list [catch {measure::stat_cpu_seconds [read_case proc_stat_short.txt] 100} one] $one \
        [catch {measure::stat_cpu_seconds [string map {" 84000 " " 84k "} $text] 100} two] $two \
        [catch {measure::stat_cpu_seconds $text 0} three] $three \
        [catch {measure::stat_cpu_seconds "" 100} four] $four
} -result {1 {stat_cpu_seconds: 12 fields after the command name, expected at least 15} 1 {stat_cpu_seconds: "84k" is not a tick count} 1 {stat_cpu_seconds: "0" is not a tick rate} 1 {stat_cpu_seconds: no command name in the stat text}}

test cpu-1.3 {this process's own figure is a number that does not fall} -body {
    set before [bench_cpu_seconds]
    for {set index 0} {$index < 200000} {incr index} {}
    expr {[bench_cpu_seconds] >= $before && $before >= 0}
} -result 1

test step-1.1 {the largest step comes from the one .tran line} -body {
    list [measure::tran_largest_step "* deck\n.tran 1p 12n 0 3p\n.end\n"] \
        [measure::tran_largest_step "* deck\n.TRAN 1p 40n 0 4p uic\n"]
} -result {3e-12 4e-12}

test step-1.2 {no .tran, two of them or no largest step fail} -body {
    list [catch {measure::tran_largest_step "* deck\n.end\n"} one] $one \
        [catch {measure::tran_largest_step ".tran 1p 1n 0 3p\n.tran 1p 1n 0 4p\n"} two] $two \
        [catch {measure::tran_largest_step ".tran 1p 12n\n"} three] $three
} -result {1 {tran_largest_step: the deck has 0 .tran lines, expected 1} 1 {tran_largest_step: the deck has 2 .tran lines, expected 1} 1 {tran_largest_step: ".tran 1p 12n" gives no largest step}}

test step-1.3 {the smallest share of an oscillator point's first step starts the loop} -body {
    list [oscillator_step_share [file join $cases collapsed] 0] \
        [oscillator_step_share [file join $cases clean] 0]
} -result {0.6 1.0}

test step-1.4 {decks older than the bench, or none at all, do not count} -body {
    oscillator_step_share [file join $cases collapsed] [expr {[clock seconds] + 10}]
} -returnCodes error -result "no oscillator point of this bench in [file join $cases collapsed], so the loop's step can't be chosen"

test paused-1.1 {a paused and resumed run that finished passes} -body {
    measure::check_paused_log [file join $cases paused_run.log]
} -result 1

test paused-1.2b {from the tenth pause on, the pause line has no space before its colon} -body {
    set text [read_case paused_tenth.log]
    set failed [makeFile [string map {"10: condition met" "10: condition met: stop  when time >"} $text] paused_tenth_failed.log]
    list [measure::check_paused_log [file join $cases paused_tenth.log]] \
        [catch {measure::check_paused_log $failed} message] [string match "*ngspice failed: doAnalyses: pause requested*" $message]
} -result {1 1 1}

test paused-1.3 {the pause message at a first pause may name iterations, but not elsewhere} -body {
    list [measure::check_paused_log [file join $cases paused_first.log]] \
        [catch {measure::check_paused_log [file join $cases paused_failed.log]} message] \
        [string match "*line 6: ngspice failed: doAnalyses: Too many iterations*" $message]
} -result {1 1 1}

test paused-1.4 {a paused run ends at its stop or at a settled last pause} -body {
    set text [read_case paused_run.log]
    list [measure::check_paused_end $text 800e-9 800e-9 5e-5] \
        [measure::check_paused_end $text 4.001e-7 800e-9 5e-5] \
        [catch {measure::check_paused_end $text 4.001e-7 800e-9 1e-5} one] $one \
        [catch {measure::check_paused_end $text 3.2e-7 800e-9 5e-5}] \
        [catch {measure::check_paused_end "" 4.001e-7 800e-9 5e-5} two] $two
} -result {800e-9 4.001e-7 1 {check_paused_end: the run ends at 4.001e-7, but its last pause was at 4.001E-07 with the common mode moving 2.1E-05 V} 1 1 {check_paused_end: the run ends at 4.001e-7, before its stop at 800e-9, with no pause logged}}

test paused-1.2 {a collapsed or unfinished paused run fails} -body {
    list [catch {measure::check_paused_log [file join $cases paused_collapsed.log]} one] \
        [string match "*ngspice failed: doAnalyses: TRAN:  Timestep too small*" $one] \
        [catch {measure::check_paused_log [file join $cases paused_unfinished.log]} two] \
        [string match "*completion marker*missing*" $two] \
        [catch {measure::check_paused_log [file join $cases no_such.log]}]
} -result {1 1 1 1 1}

# Two RC halves driven to 0.5 V from the supply ramp: the common mode
# settles with the RC's time constant, and ngspice decides the stop
proc paused_case {tau} {
    set dir [makeDirectory paused_$tau]
    set deck "* common mode of an RC pair
vstep drive 0 pwl(0 0 1n 0.5)
rp drive vcp 1k
cp vcp 0 [expr {$tau / 1e3}]
rn drive vcn 1k
cn vcn 0 [expr {$tau / 1e3}]
"
    set table [paused_spice [dict create dir $dir] common $deck "v(vcp) v(vcn)" 10p 800n 1n \
        {4e-07 4.8e-07 5.6e-07 6.4e-07 7.2e-07} {360e-9 180e-9 4e-9} 0.05e-3]
    return [format %.0f [expr {[lindex [dict get $table time] end] * 1e9}]]
}

test paused-2.1 {the run stops at the first pause at which the common mode has settled} -body {
    list [paused_case 20e-9] [paused_case 30e-9] [paused_case 200e-9]
} -result {400 480 800}

cleanupTests
