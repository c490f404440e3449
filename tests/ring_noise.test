# Ring stage noise tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0
source [file join $here .. benches ring_noise.tcl]

set cases [file join $here cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] quasip-ring-noise-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Run the resistor deck, which writes a plot with and one without the summary
puts "running the resistor deck in ngspice"
set deck [file join $cases ring_noise_resistors.sp]
set log [file join $scratch resistors.log]
if {[catch {exec sh -c "cd '$scratch' && ngspice -b '$deck'" > $log 2>@1} message]} {
    puts "ngspice failed on the resistor deck: $message"
}
set summary [file join $scratch summary.raw]
set plain [file join $scratch plain.raw]

# A copy of a file with one change
proc altered {from to pattern replacement {count 1}} {
    set handle [open $from]
    set text [read $handle]
    close $handle
    for {set index 0} {$index < $count} {incr index} {
        if {![regsub $pattern $text $replacement text]} {error "altered: no \"$pattern\" in $from"}
    }
    set handle [open $to w]
    puts -nonewline $handle $text
    close $handle
    return $to
}

# Cycle of inputs sampled at eight phases, offset by a sixteenth
proc cycle {common amplitude dip} {
    set pi [expr {acos(-1)}]
    set points {}
    for {set index 0} {$index < 8} {incr index} {
        set phase [expr {$index / 8.0 + 1 / 16.0}]
        set middle [expr {$common - $dip * cos(4 * $pi * $phase)}]
        set half [expr {$amplitude * sin(2 * $pi * $phase)}]
        lappend points [list $phase [expr {$middle + $half}] [expr {$middle - $half}]]
    }
    return $points
}

set roles {wide {ra} narrow {rb rc}}

test ring-noise-1.1 {the deck ran and completed} -body {
    measure::check_log $log
} -result 1

test ring-noise-1.2 {reads the three resistors and the probe's total current noise} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    set current [lindex [dict get $noise current] 1]
    set expected [expr {4 * 1.380649e-23 * 300.15 / 600.0}]
    list [lsort [dict keys [dict get $noise devices]]] [expr {abs($current / $expected - 1) < 1e-3}] \
        [llength [dict get $noise frequency]]
} -result {{ra rb rc} 1 3}

test ring-noise-1.3 {shares follow the conductances, 60 and 40 percent} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    lassign [ring_noise_shares $noise $roles 0] shares members
    list [format %.4f [dict get $shares wide]] [format %.4f [dict get $shares narrow]] [dict get $members narrow]
} -result {0.6000 0.4000 {rb rc}}

test ring-noise-1.4 {a plot without the summary has no device contributions} -body {
    ring_noise_devices [ring_noise_raw $plain]
} -returnCodes error -match glob -result {*no device contributions*}

test ring-noise-1.5 {a device missing from the sum fails} -body {
    set path [altered $summary [file join $scratch short.raw] {\tonoise_ra\t} "\tonoise_xa\t"]
    ring_noise_devices [ring_noise_raw $path]
} -returnCodes error -match glob -result {*devices add up to 0.4 of the output noise at 1e+09 Hz}

test ring-noise-1.6 {a total that the devices do not add up to fails} -body {
    set path [altered $summary [file join $scratch total.raw] {3\.1536708259854\d+e-09} 3.2e-09]
    ring_noise_devices [ring_noise_raw $path]
} -returnCodes error -match glob -result {*devices add up to 0.97* of the output noise at 1e+09 Hz}

test ring-noise-1.7 {a garbled value fails} -body {
    set path [altered $summary [file join $scratch garbled.raw] {2\.442822917692398e-09} 2.44x-09]
    ring_noise_raw $path
} -returnCodes error -match glob -result {raw * line *: "2.44x-09" is not a value}

test ring-noise-1.8 {a truncated file fails} -body {
    set handle [open $summary]
    set lines [split [read $handle] \n]
    close $handle
    set path [file join $scratch truncated.raw]
    set handle [open $path w]
    puts $handle [join [lrange $lines 0 end-10] \n]
    close $handle
    ring_noise_raw $path
} -returnCodes error -match glob -result {raw *: * values, expected 12 variables times 3 points}

test ring-noise-1.9 {a missing file fails} -body {
    ring_noise_raw [file join $scratch nothing.raw]
} -returnCodes error -match glob -result {raw *nothing.raw: file not found}

test ring-noise-1.10 {an empty file fails} -body {
    ring_noise_raw [file join $cases empty.txt]
} -returnCodes error -match glob -result {raw *empty.txt: file is empty}

test ring-noise-2.1 {a device in no role fails} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    ring_noise_shares $noise {wide {ra} narrow {rb}} 0
} -returnCodes error -result {ring_noise_shares: device rc falls in 0 roles ()}

test ring-noise-2.2 {a device in two roles fails} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    ring_noise_shares $noise {wide {ra} narrow {rb rc} all {r*}} 0
} -returnCodes error -match glob -result {ring_noise_shares: device ra falls in 2 roles (wide, all)}

test ring-noise-2.3 {a role that holds no device fails} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    ring_noise_shares $noise {wide {ra} narrow {rb rc} empty {nx*}} 0
} -returnCodes error -result {ring_noise_shares: no device falls in the role "empty"}

test ring-noise-2.4 {keeping some devices drops none that give noise} -body {
    set noise [ring_noise_devices [ring_noise_raw $summary]]
    ring_noise_keep $noise {ra rb}
} -returnCodes error -match glob -result {ring_noise_keep: devices outside ra rb give 0.2 of the output noise}

test ring-noise-3.1 {inputs cross at the dipped common mode} -body {
    format %.5f [ring_noise_crossing [cycle 0.5 0.1 0.02]]
} -result [format %.5f [expr {0.5 - 0.02 * cos(acos(-1) / 4)}]]

test ring-noise-3.2 {swapped inputs cross at the same level} -body {
    set points [lmap point [cycle 0.5 0.1 0.02] {lassign $point phase p n; list $phase $n $p}]
    format %.5f [ring_noise_crossing $points]
} -result [format %.5f [expr {0.5 - 0.02 * cos(acos(-1) / 4)}]]

test ring-noise-3.3 {inputs that never cross fail} -body {
    ring_noise_crossing [lmap point [cycle 0.5 0.1 0.0] {lassign $point phase p n; list $phase [expr {$p + 0.2}] $n}]
} -returnCodes error -result {ring_noise_crossing: the inputs cross 0 times in a cycle, expected 2}

test ring-noise-3.4 {a non-numeric input level fails} -body {
    ring_noise_crossing [lreplace [cycle 0.5 0.1 0.0] 2 2 {0.3125 0.6 garbled}]
} -returnCodes error -match glob -result {ring_noise_crossing: "garbled" is not a finite number}

test ring-noise-4.1 {writing one section keeps the other} -body {
    set page [file join $scratch page.md]
    ring_noise_page $page Before {{## Before} {} {first run}}
    ring_noise_page $page After {{## After} {} {second run}}
    ring_noise_page $page After {{## After} {} {third run}}
    set handle [open $page]
    set text [read $handle]
    close $handle
    list [string match "# Ring stage noise by device\n\nGenerated by*" $text] \
        [regexp -all {first run} $text] [regexp -all {second run} $text] [regexp -all {third run} $text] \
        [expr {[string first "## Before" $text] < [string first "## After" $text]}]
} -result {1 1 0 1 1}

file delete -force $scratch
cleanupTests
