# Window frequency of a stepped sine
#
#     tclsh window_frequency.tcl FIRST_HZ SECOND_HZ SWITCH_S FROM_S TO_S
#
# A unit sine runs at FIRST_HZ up to SWITCH_S and at SECOND_HZ after it,
# with its phase continuous, sampled every picosecond for 10 ns. The script
# prints the model bench's frequency over the window FROM_S to TO_S.

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root tcl]
package require quasip::measure
source [file join $root benches model.tcl]

if {[llength $argv] != 5} {
    puts stderr "usage: window_frequency.tcl FIRST_HZ SECOND_HZ SWITCH_S FROM_S TO_S"
    exit 2
}
lassign $argv first second switch from to

# Sample the sine, its phase continuous at the switch
set times {}
set values {}
set pi [expr {acos(-1)}]
for {set index 0} {$index <= 10000} {incr index} {
    set time [expr {$index * 1e-12}]
    if {$time <= $switch} {
        set cycles [expr {$first * $time}]
    } else {
        set cycles [expr {$first * $switch + $second * ($time - $switch)}]
    }
    lappend times $time
    lappend values [expr {sin(2 * $pi * $cycles + 0.3)}]
}
puts [model_window_frequency $times $values $from $to]
