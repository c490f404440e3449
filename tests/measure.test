# Measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0

set cases [file join $here cases]

# Waveform builders

proc sine {frequency cycles points offset amplitude} {
    set pi [expr {acos(-1)}]
    set times {}
    set values {}
    set step [expr {1.0 / ($frequency * $points)}]
    for {set index 0} {$index <= $cycles * $points} {incr index} {
        set time [expr {$index * $step}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time)}]
    }
    return [list $times $values]
}

proc square {period share cycles} {
    set edge 10e-12
    set times {}
    set values {}
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        set start [expr {$cycle * $period}]
        set fall [expr {$start + $share * $period}]
        lappend times $start [expr {$start + $edge}] $fall [expr {$fall + $edge}]
        lappend values 0.0 0.7 0.7 0.0
    }
    return [list $times $values]
}

proc edges {count period first offsets} {
    set result {}
    for {set index 0} {$index < $count} {incr index} {
        lappend result [expr {$first + $index * $period + [apply $offsets $index]}]
    }
    return $result
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set ref_edges [edges 60 4e-9 10e-9 {index {expr {0.0}}}]

# Tables

test table-1.1 {reads names and columns of a real ngspice table} -body {
    set table [measure::read_table [file join $cases good_table.txt]]
    list [dict keys $table] [llength [dict get $table time]] \
        [lindex [dict get $table i(vdd)] 0] [lindex [dict get $table time] end]
} -result {{time v(a) v(y) i(vdd)} 5 -2.94846814e-09 8.00000000e-14}

test table-1.2 {missing file} -body {
    measure::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {table *no_such_table.txt: file not found}

test table-1.3 {empty file} -body {
    measure::read_table [file join $cases empty.txt]
} -returnCodes error -match glob -result {table *empty.txt: file is empty}

test table-1.4 {blank file counts as empty} -body {
    measure::read_table [file join $cases blank.txt]
} -returnCodes error -match glob -result {table *blank.txt: file is empty}

test table-1.5 {missing header} -body {
    measure::read_table [file join $cases no_header.txt]
} -returnCodes error -match glob -result {table *no_header.txt: missing header*}

test table-1.6 {row with a missing field} -body {
    measure::read_table [file join $cases short_row.txt]
} -returnCodes error -match glob -result {table *short_row.txt line 4: 3 fields, header has 4}

test table-1.7 {garbled number} -body {
    measure::read_table [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {table *garbled_table.txt line 4: "6.9999e-01x" is not a finite number}

test table-1.8 {NaN from a failed run} -body {
    measure::read_table [file join $cases nan_table.txt]
} -returnCodes error -match glob -result {table *nan_table.txt line 4: "nan" is not a finite number}

test table-1.9 {fewer than 2 rows} -body {
    measure::read_table [file join $cases one_row.txt]
} -returnCodes error -match glob -result {table *one_row.txt: needs at least 2 rows of data, found 1}

# Logs

test log-1.1 {clean run passes} -body {
    measure::check_log [file join $cases clean_run.log]
} -result 1

test log-1.2 {aborted run with exit code 0 and the marker fails} -body {
    measure::check_log [file join $cases aborted_run.log]
} -returnCodes error -match glob -result {log *aborted_run.log line 38: ngspice failed: doAnalyses: TRAN:  Timestep too small*}

test log-1.3 {missing vector fails} -body {
    measure::check_log [file join $cases missing_vector.log]
} -returnCodes error -match glob -result {log *missing_vector.log line 36: ngspice failed: Error: no such vector nope}

test log-1.4 {truncated log without the marker fails} -body {
    measure::check_log [file join $cases no_marker.log]
} -returnCodes error -match glob -result {log *no_marker.log: completion marker "quasip run complete" is missing*}

test log-1.5 {missing log} -body {
    measure::check_log [file join $cases no_such.log]
} -returnCodes error -match glob -result {log *no_such.log: file not found}

test log-1.6 {empty log} -body {
    measure::check_log [file join $cases empty.txt]
} -returnCodes error -match glob -result {log *empty.txt: file is empty}

# Crossings

test crossings-1.1 {rising crossings are interpolated} -body {
    measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 rise
} -result {0.25 2.25}

test crossings-1.2 {falling crossings are interpolated} -body {
    measure::crossings {0 1 2 3 4} {0 1 0 1 0} 0.25 fall
} -result {1.75 3.75}

test crossings-1.3 {a sample on the level counts once} -body {
    list [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise] \
        [measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall]
} -result {1.0 3.0}

test crossings-1.4 {bad edge name} -body {
    measure::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -result {edge must be rise or fall, got "up"}

test crossings-1.5 {unequal lengths} -body {
    measure::crossings {0 1 2} {0 1} 0.5 rise
} -returnCodes error -result {waveform has 3 times but 2 values}

# Frequency

test frequency-1.1 {4.5 GHz sine at 50 points a cycle} -body {
    lassign [sine 4.5e9 20 50 0.35 0.35] times values
    near [measure::frequency $times $values 0.35] 4.5e9 4.5e6
} -result 1

test frequency-1.2 {2.5 GHz sine at 50 points a cycle} -body {
    lassign [sine 2.5e9 20 50 0.35 0.35] times values
    near [measure::frequency $times $values 0.35] 2.5e9 2.5e6
} -result 1

test frequency-1.3 {crossings before the start time are ignored} -body {
    lassign [sine 1e9 10 50 0.35 0.35] slow_times slow_values
    lassign [sine 3e9 30 50 0.35 0.35] fast_times fast_values
    set times $slow_times
    set values $slow_values
    foreach time [lrange $fast_times 1 end] value [lrange $fast_values 1 end] {
        lappend times [expr {10e-9 + $time}]
        lappend values $value
    }
    near [measure::frequency $times $values 0.35 10.1e-9] 3e9 3e6
} -result 1

test frequency-1.4 {fewer than 3 rising crossings} -body {
    lassign [sine 1e9 2 50 0.35 0.35] times values
    measure::frequency $times $values 0.35 0.5e-9
} -returnCodes error -match glob -result {frequency: needs at least 3 rising crossings*found 1}

# Period drift

# Triangle wave whose rising zero crossings fall at the given times
proc triangle {rises} {
    set times {}
    set values {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        set period [expr {$stop - $start}]
        foreach share {0.0 0.25 0.5 0.75} value {0.0 1.0 0.0 -1.0} {
            lappend times [expr {$start + $share * $period}]
            lappend values $value
        }
    }
    lappend times [lindex $rises end]
    lappend values 0.0
    return [list $times $values]
}

test period-drift-1.1 {steady periods give no drift} -body {
    lassign [triangle {0 200e-12 400e-12 600e-12 800e-12}] times values
    near [measure::period_drift $times $values 0.0] 0.0 1e-12
} -result 1

test period-drift-1.2 {a ring that slows down drifts by the change between the halves over the mean} -body {
    lassign [triangle {0 100e-12 300e-12 500e-12 710e-12 930e-12}] times values
    near [measure::period_drift $times $values 0.0] [expr {15.0 / 207.5}] 1e-9
} -result 1

test period-drift-1.3 {a ring that speeds up drifts negative} -body {
    lassign [triangle {0 100e-12 320e-12 530e-12 730e-12 930e-12}] times values
    near [measure::period_drift $times $values 0.0] [expr {-15.0 / 207.5}] 1e-9
} -result 1

test period-drift-1.7 {an odd count leaves the middle period out} -body {
    lassign [triangle {0 100e-12 300e-12 550e-12 760e-12}] times values
    near [measure::period_drift $times $values 0.0] [expr {10.0 / 220.0}] 1e-9
} -result 1

test period-drift-1.4 {periods before the start time are ignored} -body {
    lassign [triangle {0 100e-12 400e-12 600e-12 800e-12 1000e-12}] times values
    near [measure::period_drift $times $values 0.0 250e-12] 0.0 1e-12
} -result 1

test period-drift-1.5 {fewer than 3 rising crossings} -body {
    lassign [triangle {0 200e-12 400e-12}] times values
    measure::period_drift $times $values 0.0 100e-12
} -returnCodes error -match glob -result {period_drift: needs at least 3 rising crossings*found 2}

test period-drift-1.6 {a waveform with fewer values than times} -body {
    measure::period_drift {0 1e-10 2e-10} {0.0 1.0} 0.0
} -returnCodes error -result {waveform has 3 times but 2 values}

# Duty cycle

test duty-1.1 {30 % square gives 30, not 70} -body {
    lassign [square 1e-9 0.3 10] times values
    near [measure::duty $times $values 0.35] 30.0 0.01
} -result 1

test duty-1.2 {start time skips the first periods} -body {
    lassign [square 1e-9 0.3 5] times values
    foreach time [lindex [square 1e-9 0.6 5] 0] value [lindex [square 1e-9 0.6 5] 1] {
        lappend times [expr {5e-9 + $time}]
        lappend values $value
    }
    near [measure::duty $times $values 0.35 5e-9] 60.0 0.01
} -result 1

test duty-1.3 {no whole period} -body {
    measure::duty {0 1 2} {0 1 0} 0.5
} -returnCodes error -match glob -result {duty: needs a whole period*}

# Differential swing

test swing-1.1 {differential peak to peak is twice the single-ended amplitude} -body {
    lassign [sine 4e9 10 50 0.5 0.2] times plus
    lassign [sine 4e9 10 50 0.5 -0.2] times minus
    near [measure::swing $times $plus $minus] 0.8 0.008
} -result 1

test swing-1.2 {common offset between the two sides is ignored} -body {
    lassign [sine 4e9 10 50 0.55 0.2] times plus
    lassign [sine 4e9 10 50 0.45 -0.1] times minus
    near [measure::swing $times $plus $minus] 0.6 0.006
} -result 1

test swing-1.3 {only periods after the start time count} -body {
    lassign [sine 4e9 10 50 0.5 0.1] times small
    lassign [sine 4e9 10 50 0.5 0.3] times large
    set plus [concat [lrange $small 0 249] [lrange $large 250 end]]
    set minus [lrepeat [llength $plus] 0.5]
    near [measure::swing $times $plus $minus 1.3e-9] 0.6 0.006
} -result 1

test swing-1.4 {fewer than 2 whole periods} -body {
    lassign [sine 4e9 2 50 0.5 0.2] times plus
    measure::swing $times $plus [lrepeat [llength $plus] 0.5] 0.1e-9
} -returnCodes error -match glob -result {swing: needs 2 whole periods after 0.1e-9, found *}

# Edge offsets

test offsets-1.1 {fb leading ref by 7 ps gives -7 ps} -body {
    set fb [edges 60 4e-9 10e-9 {index {expr {-7e-12}}}]
    set offsets [measure::edge_offsets $::ref_edges $fb]
    list [llength $offsets] [near [lindex $offsets 0] -7e-12 1e-16] \
        [near [measure::worst_max $offsets] -7e-12 1e-16]
} -result {60 1 1}

test offsets-1.2 {ref edges without a near fb edge are left out} -body {
    set fb [lreplace [edges 60 4e-9 10e-9 {index {expr {3e-12}}}] 20 29]
    llength [measure::edge_offsets $::ref_edges $fb]
} -result 50

test offsets-1.3 {nearest fb edge is taken} -body {
    measure::edge_offsets {0 4} {-1.5 0.5 2.5 3.0}
} -result {0.5 -1.0}

# Lock

test lock-1.1 {settling loop locks} -body {
    set fb [edges 60 4e-9 10e-9 {index {expr {-3e-12 + 200e-12 * exp(-$index / 3.0)}}}]
    set status [measure::lock_status $::ref_edges $fb 20 1e-12 1e-12]
    list [dict get $status locked] [near [dict get $status static_phase] -3e-12 1e-14] \
        [dict get $status count_ref] [dict get $status count_fb]
} -result {1 1 20 20}

test lock-1.2 {count slip unlocks} -body {
    set fb [edges 60 4e-9 10e-9 {index {expr {-3e-12}}}]
    lappend fb [expr {[lindex $::ref_edges 50] + 1.6e-9}]
    set status [measure::lock_status $::ref_edges [lsort -real $fb] 20 1e-12 1e-12]
    list [dict get $status locked] [dict get $status count_ref] [dict get $status count_fb] \
        [near [dict get $status spread] 0 1e-15]
} -result {0 20 21 1}

test lock-1.3 {drifting phase unlocks} -body {
    set fb [edges 60 4e-9 10e-9 {index {expr {0.5e-12 * $index}}}]
    set status [measure::lock_status $::ref_edges $fb 20 1e-12 1e-12]
    list [dict get $status locked] [near [dict get $status spread] 9.5e-12 1e-15] \
        [dict get $status count_ref] [dict get $status count_fb]
} -result {0 1 20 20}

test lock-1.4 {too few ref edges} -body {
    set ref [lrange $::ref_edges 0 9]
    dict get [measure::lock_status $ref $ref 20 1e-12 1e-12] locked
} -result 0

test lock-1.5 {empty edge lists} -body {
    measure::lock_status $::ref_edges {} 20 1e-12 1e-12
} -returnCodes error -match glob -result {lock_status: empty edge list*}

test lock-1.6 {a slow tail inside the spread bound is not locked} -body {
    # The tail ends near -7.4 ps and spreads 2.5 ps over the window.
    set fb [edges 60 4e-9 10e-9 {index {expr {-9.9e-12 + 2.5e-12 * ($index - 40) / 19.0}}}]
    set status [measure::lock_status $::ref_edges $fb 20 4e-12 1e-12]
    list [dict get $status locked] [near [dict get $status spread] 2.5e-12 1e-15] \
        [near [dict get $status drift] 2.5e-12 1e-15]
} -result {0 1 1}

test lock-1.7 {the drift bound holds in both directions} -body {
    set rising [edges 60 4e-9 10e-9 {index {expr {0.1e-12 * $index}}}]
    set falling [edges 60 4e-9 10e-9 {index {expr {-0.1e-12 * $index}}}]
    list [dict get [measure::lock_status $::ref_edges $rising 20 4e-12 1e-12] locked] \
        [dict get [measure::lock_status $::ref_edges $falling 20 4e-12 1e-12] locked] \
        [dict get [measure::lock_status $::ref_edges $rising 20 4e-12 3e-12] locked] \
        [dict get [measure::lock_status $::ref_edges $falling 20 4e-12 3e-12] locked]
} -result {0 0 1 1}

test trend-1.1 {a straight line gives its change over the window} -body {
    list [near [measure::trend {1 2 3 4 5}] 4.0 1e-12] [near [measure::trend {5 4 3 2 1}] -4.0 1e-12] \
        [near [measure::trend {2 2 2}] 0.0 1e-12]
} -result {1 1 1}

test trend-1.2 {a single value fails} -body {
    measure::trend {3}
} -returnCodes error -match glob -result {trend: needs at least 2 values*}

test trend-1.3 {a garbled value fails} -body {
    measure::trend {1 x 3}
} -returnCodes error -match glob -result {*trend*}

# Power

test power-1.1 {a delivering supply gives positive power} -body {
    near [measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 0.7] 0.7e-3 1e-9
} -result 1

test power-1.2 {mean is weighted by time, not by sample} -body {
    set times {}
    set current {}
    for {set index 0} {$index <= 100} {incr index} {
        lappend times [expr {$index * 1e-11}]
        lappend current -1e-3
    }
    lappend times 1.001e-9 2e-9
    lappend current -3e-3 -3e-3
    near [measure::power $times $current 0.7] 1.39965e-3 1e-9
} -result 1

test power-1.3 {window edges are interpolated} -body {
    near [measure::power {0 1e-9 2e-9 3e-9 4e-9} {0 -1e-3 -2e-3 -3e-3 -4e-3} 0.7 0.5e-9 2.5e-9] \
        1.05e-3 1e-9
} -result 1

test power-1.4 {empty window} -body {
    measure::power {0 1e-9 2e-9} {-1e-3 -1e-3 -1e-3} 0.7 3e-9
} -returnCodes error -match glob -result {power: empty window*}

# Worst cases

test worst-1.1 {largest in both orders} -body {
    list [measure::worst_max {1.5 3.5 2.5}] [measure::worst_max {3.5 1.5 2.5}] \
        [measure::worst_max {2.5 1.5 3.5}]
} -result {3.5 3.5 3.5}

test worst-1.2 {smallest in both orders} -body {
    list [measure::worst_min {1.5 3.5 2.5}] [measure::worst_min {3.5 2.5 1.5}] \
        [measure::worst_min {2.5 1.5 3.5}]
} -result {1.5 1.5 1.5}

test worst-1.3 {empty list} -body {
    measure::worst_max {}
} -returnCodes error -result {worst_max: empty list}

test worst-1.4 {non-numeric value} -body {
    measure::worst_min {1.0 fail 2.0}
} -returnCodes error -result {worst_min: "fail" is not a finite number}

# Band overlap

test bands-1.1 {least overlap is in the first pair} -body {
    measure::band_overlap {{2.0e9 3.0e9} {2.8e9 3.8e9} {3.3e9 4.6e9}}
} -result 20.0

test bands-1.2 {least overlap is in the last pair} -body {
    measure::band_overlap {{2.0e9 3.0e9} {2.5e9 3.5e9} {3.4e9 4.6e9}}
} -result 10.0

test bands-1.3 {share is of the lower band span} -body {
    measure::band_overlap {{2.0e9 4.0e9} {3.5e9 4.5e9}}
} -result 25.0

test bands-1.4 {gap gives a negative overlap} -body {
    measure::band_overlap {{2.0e9 3.0e9} {3.1e9 4.0e9}}
} -result -10.0

test bands-1.5 {one band} -body {
    measure::band_overlap {{2.0e9 3.0e9}}
} -returnCodes error -result {band_overlap: needs at least 2 bands, got 1}

test bands-1.6 {inverted band} -body {
    measure::band_overlap {{2.0e9 3.0e9} {3.5e9 2.5e9}}
} -returnCodes error -match glob -result {band_overlap: band 1 has fmax*not above fmin*}

# Largest step between band centres

test step-1.1 {largest ratio and its lower band} -body {
    lassign [measure::largest_step {2.0e9 2.4e9 3.0e9 3.3e9}] step band
    list [near $step 1.25 1e-12] $band
} -result {1 1}

test step-1.2 {first of two equal steps} -body {
    lassign [measure::largest_step {1.0 1.2 1.44}] step band
    list [near $step 1.2 1e-12] $band
} -result {1 0}

test step-1.3 {falling centres give a step below 1} -body {
    lassign [measure::largest_step {3.0e9 2.0e9 1.0e9}] step band
    list [near $step [expr {2.0 / 3.0}] 1e-12] $band
} -result {1 0}

test step-1.4 {one band} -body {
    measure::largest_step {2.0e9}
} -returnCodes error -result {largest_step: needs at least 2 band centres, got 1}

test step-1.5 {centre at zero} -body {
    measure::largest_step {2.0e9 0.0 3.0e9}
} -returnCodes error -result {largest_step: band 1 has centre 0.0, not above zero}

test step-1.6 {centre that is not a number} -body {
    measure::largest_step {2.0e9 nan 3.0e9}
} -returnCodes error -result {largest_step: "nan" is not a finite number}

# Swing variation

test variation-1.1 {range over mean in both orders} -body {
    lmap swings {{0.4 0.5 0.6} {0.6 0.5 0.4} {0.5 0.6 0.4}} {
        near [measure::swing_variation $swings] 40.0 1e-9
    }
} -result {1 1 1}

test variation-1.2 {empty list} -body {
    measure::swing_variation {}
} -returnCodes error -result {swing_variation: empty list}

# Arguments

test ndiv-1.1 {valid ratios pass} -body {
    lmap n {10 12 14 16 18} {measure::check_ndiv $n}
} -result {10 12 14 16 18}

test ndiv-1.2 {N = 11 fails} -body {
    measure::check_ndiv 11
} -returnCodes error -result {N must be one of 10, 12, 14, 16, 18 (got "11")}

test ndiv-1.3 {non-integer N fails} -body {
    measure::check_ndiv 12.0
} -returnCodes error -match glob -result {N must be one of 10, 12, 14, 16, 18*}

test ndiv-1.4 {a whole N written as a real is taken as that N} -body {
    list [measure::ndiv_setting 18.0] [measure::ndiv_setting 10]
} -result {18 10}

test ndiv-1.5 {a fraction, an unknown ratio or a word fails} -body {
    list [catch {measure::ndiv_setting 17.5} one] $one [catch {measure::ndiv_setting 11.0} two] $two \
        [catch {measure::ndiv_setting x} three] $three
} -result {1 {N must be a whole number (got "17.5")} 1 {N must be one of 10, 12, 14, 16, 18 (got "11")} 1 {N must be a whole number (got "x")}}

test pdk-1.1 {missing PDK_ROOT fails} -setup {
    set saved [array get ::env PDK_ROOT]
    unset -nocomplain ::env(PDK_ROOT)
} -body {
    measure::require_pdk
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {PDK_ROOT is not set*}

test pdk-1.2 {PDK_ROOT without the models fails} -setup {
    set saved [array get ::env PDK_ROOT]
    set ::env(PDK_ROOT) [file join $cases no_pdk]
} -body {
    measure::require_pdk
} -cleanup {
    unset -nocomplain ::env(PDK_ROOT)
    array set ::env $saved
} -returnCodes error -match glob -result {PDK_ROOT: *no_pdk/asap7/models/ngspice does not contain 7nm_TT.pm}

test pdk-1.3 {the installed kit is found through PDK_ROOT} -body {
    measure::require_pdk
} -result [file join $::env(PDK_ROOT) asap7 models ngspice]

# Figures

test figure-1.1 {prints name and value} -body {
    measure::figure fvco 4.5e9
    measure::figure static_phase -7.123456789e-12
} -output "fvco = 4.5e+09\nstatic_phase = -7.12346e-12\n"

test figure-1.2 {NaN fails} -body {
    measure::figure fvco NaN
} -returnCodes error -result {figure fvco: "NaN" is not a finite number}

test figure-1.3 {text fails} -body {
    measure::figure fvco 4.5GHz
} -returnCodes error -result {figure fvco: "4.5GHz" is not a finite number}

# Report and exit non-zero on failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
