# Quasip measurements

package require Tcl 8.6

namespace eval ::measure {
    namespace export read_table check_log crossings frequency duty swing \
        edge_offsets trend lock_status power worst_max worst_min band_overlap \
        largest_step swing_variation check_ndiv require_pdk figure

    variable error_forms {
        Error ERROR error: {simulation(s) aborted} {Timestep too small}
        doAnalyses {no such vector} Fatal
    }
    variable completion_marker "quasip run complete"
    variable divider_ratios {10 12 14 16 18}
}

# Helpers

proc ::measure::is_finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs(double($value))}} magnitude]} {
        return 0
    }
    return [expr {$magnitude < Inf}]
}

proc ::measure::require_numbers {what values} {
    foreach value $values {
        if {![is_finite $value]} {
            error "$what: \"$value\" is not a finite number"
        }
    }
}

proc ::measure::require_waveform {times values} {
    if {[llength $times] < 2} {
        error "waveform needs at least 2 samples, got [llength $times]"
    }
    if {[llength $times] != [llength $values]} {
        error "waveform has [llength $times] times but [llength $values] values"
    }
}

proc ::measure::read_text {what path} {
    if {![file isfile $path]} {
        error "$what $path: file not found"
    }
    set channel [open $path r]
    try {
        set text [read $channel]
    } finally {
        close $channel
    }
    if {[string trim $text] eq ""} {
        error "$what $path: file is empty"
    }
    return $text
}

proc ::measure::mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc ::measure::interpolate {t0 y0 t1 y1 time} {
    if {$t1 == $t0} {
        return $y0
    }
    return [expr {$y0 + ($y1 - $y0) * ($time - $t0) / ($t1 - $t0)}]
}

proc ::measure::after_time {edges from} {
    set kept {}
    foreach edge $edges {
        if {$edge >= $from} {
            lappend kept $edge
        }
    }
    return $kept
}

# Files

proc ::measure::read_table {path} {
    set text [read_text table $path]
    set lines [split [string trimright $text] \n]

    # Skip leading blank lines
    while {[string trim [lindex $lines 0]] eq ""} {
        set lines [lrange $lines 1 end]
    }

    # Check the header
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[string is double -strict [lindex $names 0]]} {
        error "table $path: missing header line of vector names"
    }
    foreach name $names {
        if {[string is double -strict $name]} {
            error "table $path: header field \"$name\" is a number, not a vector name"
        }
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "table $path: header repeats a vector name: $names"
    }

    # Read the rows into columns
    set width [llength $names]
    set columns [lrepeat $width {}]
    set rows 0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            error "table $path line $number: [llength $fields] fields, header has $width"
        }
        set index 0
        foreach field $fields {
            if {![is_finite $field]} {
                error "table $path line $number: \"$field\" is not a finite number"
            }
            lset columns $index end+1 $field
            incr index
        }
        incr rows
    }
    if {$rows < 2} {
        error "table $path: needs at least 2 rows of data, found $rows"
    }

    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc ::measure::check_log {path} {
    variable error_forms
    variable completion_marker
    set text [read_text log $path]

    # Report the first error line
    set complete 0
    set number 0
    foreach line [split $text \n] {
        incr number
        foreach form $error_forms {
            if {[string first $form $line] >= 0} {
                error "log $path line $number: ngspice failed: [string trim $line]"
            }
        }
        if {[string trim $line] eq $completion_marker} {
            set complete 1
        }
    }

    # Require the marker because ngspice can abort with exit code 0
    if {!$complete} {
        error "log $path: completion marker \"$completion_marker\" is missing, the run did not finish"
    }
    return 1
}

# Waveforms

proc ::measure::crossings {times values level edge} {
    require_waveform $times $values
    require_numbers level [list $level]
    if {$edge ni {rise fall}} {
        error "edge must be rise or fall, got \"$edge\""
    }

    # Treat a sample at the level as high so rises and falls alternate
    set result {}
    set t0 [lindex $times 0]
    set y0 [lindex $values 0]
    set high0 [expr {$y0 >= $level}]
    foreach t1 [lrange $times 1 end] y1 [lrange $values 1 end] {
        set high1 [expr {$y1 >= $level}]
        if {$high1 != $high0 && ($edge eq "rise") == $high1} {
            lappend result [expr {$t0 + ($t1 - $t0) * ($level - $y0) / ($y1 - $y0)}]
        }
        set t0 $t1
        set y0 $y1
        set high0 $high1
    }
    return $result
}

proc ::measure::frequency {times values level {from 0}} {
    set rises [after_time [crossings $times $values $level rise] $from]
    set count [llength $rises]
    if {$count < 3} {
        error "frequency: needs at least 3 rising crossings of $level after $from, found $count"
    }
    return [expr {($count - 1) / ([lindex $rises end] - [lindex $rises 0])}]
}

# Change of the mean period from the earlier to the later half of the whole
# periods after a time, as a share of the mean period; positive where the
# signal slows down. With an odd count the middle period is left out.
proc ::measure::period_drift {times values level {from 0}} {
    set rises [after_time [crossings $times $values $level rise] $from]
    set count [llength $rises]
    if {$count < 3} {
        error "period_drift: needs at least 3 rising crossings of $level after $from, found $count"
    }
    set half [expr {($count - 1) / 2}]
    set early [expr {([lindex $rises $half] - [lindex $rises 0]) / $half}]
    set late [expr {([lindex $rises end] - [lindex $rises end-$half]) / $half}]
    set mean [expr {([lindex $rises end] - [lindex $rises 0]) / ($count - 1)}]
    return [expr {($late - $early) / $mean}]
}

proc ::measure::duty {times values level {from 0}} {
    set rises [after_time [crossings $times $values $level rise] $from]
    set falls [after_time [crossings $times $values $level fall] $from]
    if {[llength $rises] < 2} {
        error "duty: needs a whole period after $from, found [llength $rises] rising crossings"
    }

    # Average the high share of each whole period
    set shares {}
    set index 0
    set count [llength $falls]
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] {
        while {$index < $count && [lindex $falls $index] <= $start} {
            incr index
        }
        set fall [lindex $falls $index]
        if {$fall eq "" || $fall >= $stop} {
            error "duty: no falling crossing between $start and $stop"
        }
        lappend shares [expr {($fall - $start) / ($stop - $start)}]
    }
    return [expr {100.0 * [mean $shares]}]
}

proc ::measure::swing {times plus minus {from 0}} {
    require_waveform $times $plus
    require_waveform $times $minus

    # Form the differential signal
    set difference {}
    foreach high $plus low $minus {
        lappend difference [expr {$high - $low}]
    }

    # Cut periods at the midpoint so a common offset does no harm
    set window {}
    foreach time $times value $difference {
        if {$time >= $from} {
            lappend window $value
        }
    }
    if {[llength $window] == 0} {
        error "swing: no samples after $from"
    }
    set level [expr {([tcl::mathfunc::max {*}$window] + [tcl::mathfunc::min {*}$window]) / 2.0}]
    set rises [after_time [crossings $times $difference $level rise] $from]
    if {[llength $rises] < 3} {
        error "swing: needs 2 whole periods after $from, found [expr {max([llength $rises] - 1, 0)}]"
    }

    # Measure peak to peak in each period in one pass
    set swings {}
    set index 0
    set last [expr {[llength $rises] - 1}]
    set start [lindex $rises 0]
    set stop [lindex $rises 1]
    set top -Inf
    set bottom Inf
    foreach time $times value $difference {
        if {$time < $start} {
            continue
        }
        while {$time > $stop} {
            lappend swings [expr {$top - $bottom}]
            incr index
            if {$index >= $last} {
                break
            }
            set start $stop
            set stop [lindex $rises $index+1]
            set top -Inf
            set bottom Inf
        }
        if {$index >= $last} {
            break
        }
        set top [expr {max($top, $value)}]
        set bottom [expr {min($bottom, $value)}]
    }
    if {$index < $last} {
        lappend swings [expr {$top - $bottom}]
    }
    return [mean $swings]
}

proc ::measure::power {times current vdd {from ""} {to ""}} {
    require_waveform $times $current
    require_numbers vdd [list $vdd]
    foreach bound [list $from $to] {
        if {$bound ne ""} {
            require_numbers "power window" [list $bound]
        }
    }
    set first [lindex $times 0]
    set last [lindex $times end]
    if {$from eq "" || $from < $first} {
        set from $first
    }
    if {$to eq "" || $to > $last} {
        set to $last
    }
    if {$to <= $from} {
        error "power: empty window from $from to $to (data spans $first to $last)"
    }

    # Integrate the current with the window edges interpolated
    set charge 0.0
    set t0 [lindex $times 0]
    set i0 [lindex $current 0]
    foreach t1 [lrange $times 1 end] i1 [lrange $current 1 end] {
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        if {$stop > $start} {
            set a [interpolate $t0 $i0 $t1 $i1 $start]
            set b [interpolate $t0 $i0 $t1 $i1 $stop]
            set charge [expr {$charge + ($a + $b) / 2.0 * ($stop - $start)}]
        }
        set t0 $t1
        set i0 $i1
    }

    # Flip the sign because ngspice reports a delivering source as negative
    return [expr {-$vdd * $charge / ($to - $from)}]
}

# Phase lock

proc ::measure::ref_period {ref_edges} {
    if {[llength $ref_edges] < 2} {
        error "reference needs at least 2 edges to set its period, got [llength $ref_edges]"
    }
    set period [expr {([lindex $ref_edges end] - [lindex $ref_edges 0]) / ([llength $ref_edges] - 1.0)}]
    if {$period <= 0} {
        error "reference edges must be in increasing time order"
    }
    return $period
}

# Return one entry for each ref edge, the offset or "" when no fb edge is near
proc ::measure::match_edges {ref_edges fb_edges} {
    set half [expr {[ref_period $ref_edges] / 2.0}]
    set fb_edges [lsort -real $fb_edges]
    set last [expr {[llength $fb_edges] - 1}]
    set index 0
    set offsets {}
    foreach ref $ref_edges {
        while {$index < $last && [lindex $fb_edges $index+1] <= $ref} {
            incr index
        }
        set best [expr {[lindex $fb_edges $index] - $ref}]
        if {$index < $last} {
            set next [expr {[lindex $fb_edges $index+1] - $ref}]
            if {abs($next) < abs($best)} {
                set best $next
            }
        }
        if {abs($best) <= $half} {
            lappend offsets $best
        } else {
            lappend offsets ""
        }
    }
    return $offsets
}

proc ::measure::edge_offsets {ref_edges fb_edges} {
    require_numbers "ref edge" $ref_edges
    require_numbers "fb edge" $fb_edges
    if {[llength $fb_edges] == 0} {
        error "edge_offsets: no fb edges"
    }
    set result {}
    foreach offset [match_edges $ref_edges $fb_edges] {
        if {$offset ne ""} {
            lappend result $offset
        }
    }
    return $result
}

# Least-squares change of a sequence from its first to its last entry
proc ::measure::trend {values} {
    set count [llength $values]
    if {$count < 2} {
        error "trend: needs at least 2 values, got $count"
    }
    require_numbers trend $values
    set middle [expr {($count - 1) / 2.0}]
    set average [mean $values]
    set numerator 0.0
    set denominator 0.0
    set index 0
    foreach value $values {
        set numerator [expr {$numerator + ($index - $middle) * ($value - $average)}]
        set denominator [expr {$denominator + ($index - $middle) ** 2}]
        incr index
    }
    return [expr {$numerator / $denominator * ($count - 1)}]
}

proc ::measure::lock_status {ref_edges fb_edges cycles bound drift_bound} {
    if {[llength $ref_edges] == 0 || [llength $fb_edges] == 0} {
        error "lock_status: empty edge list ([llength $ref_edges] ref, [llength $fb_edges] fb)"
    }
    require_numbers "ref edge" $ref_edges
    require_numbers "fb edge" $fb_edges
    if {![string is integer -strict $cycles] || $cycles < 1} {
        error "lock_status: cycles must be a positive integer, got \"$cycles\""
    }
    require_numbers bound [list $bound $drift_bound]

    # Take the window of the last ref edges
    set half [expr {[ref_period $ref_edges] / 2.0}]
    set window [lrange $ref_edges end-[expr {$cycles - 1}] end]
    set offsets [lrange [match_edges $ref_edges $fb_edges] end-[expr {$cycles - 1}] end]
    set matched [lsearch -all -inline -not -exact $offsets ""]

    # Count fb edges from half a period before to half a period after
    set low [expr {[lindex $window 0] - $half}]
    set high [expr {[lindex $window end] + $half}]
    set count_fb 0
    foreach edge $fb_edges {
        if {$edge >= $low && $edge < $high} {
            incr count_fb
        }
    }
    set count_ref [llength $window]

    # Summarize the phase
    if {[llength $matched] > 0} {
        set static_phase [mean $matched]
        set spread [expr {[tcl::mathfunc::max {*}$matched] - [tcl::mathfunc::min {*}$matched]}]
        set drift [expr {[llength $matched] > 1 ? [trend $matched] : ""}]
    } else {
        set static_phase ""
        set spread ""
        set drift ""
    }
    set locked [expr {
        [llength $ref_edges] >= $cycles
        && [llength $matched] == $cycles
        && $count_ref == $count_fb
        && $spread <= $bound
        && abs($drift) <= $drift_bound
    }]
    return [dict create locked $locked static_phase $static_phase spread $spread \
        drift $drift count_ref $count_ref count_fb $count_fb]
}

# Figures of merit

proc ::measure::worst_max {values} {
    if {[llength $values] == 0} {
        error "worst_max: empty list"
    }
    require_numbers worst_max $values
    return [tcl::mathfunc::max {*}$values]
}

proc ::measure::worst_min {values} {
    if {[llength $values] == 0} {
        error "worst_min: empty list"
    }
    require_numbers worst_min $values
    return [tcl::mathfunc::min {*}$values]
}

proc ::measure::band_overlap {bands} {
    if {[llength $bands] < 2} {
        error "band_overlap: needs at least 2 bands, got [llength $bands]"
    }
    set index 0
    foreach band $bands {
        if {[llength $band] != 2} {
            error "band_overlap: band $index is \"$band\", expected {fmin fmax}"
        }
        require_numbers "band $index" $band
        lassign $band fmin fmax
        if {$fmax <= $fmin} {
            error "band_overlap: band $index has fmax $fmax not above fmin $fmin"
        }
        incr index
    }

    # Take the least overlap of each band with the one above
    set overlaps {}
    foreach lower [lrange $bands 0 end-1] upper [lrange $bands 1 end] {
        lassign $lower fmin fmax
        set next_fmin [lindex $upper 0]
        lappend overlaps [expr {100.0 * ($fmax - $next_fmin) / ($fmax - $fmin)}]
    }
    return [tcl::mathfunc::min {*}$overlaps]
}

# Largest ratio of a band centre to the one below, and the lower band of
# that pair. A centre that falls gives a ratio below 1, which is kept as it
# is rather than turned round.
proc ::measure::largest_step {centres} {
    if {[llength $centres] < 2} {
        error "largest_step: needs at least 2 band centres, got [llength $centres]"
    }
    require_numbers largest_step $centres
    set index 0
    foreach centre $centres {
        if {$centre <= 0} {
            error "largest_step: band $index has centre $centre, not above zero"
        }
        incr index
    }
    set largest ""
    set band 0
    foreach lower [lrange $centres 0 end-1] upper [lrange $centres 1 end] {
        set step [expr {double($upper) / $lower}]
        if {$largest eq "" || $step > $largest} {
            set largest $step
            set at $band
        }
        incr band
    }
    return [list $largest $at]
}

proc ::measure::swing_variation {swings} {
    if {[llength $swings] == 0} {
        error "swing_variation: empty list"
    }
    require_numbers swing_variation $swings
    set average [mean $swings]
    if {$average == 0} {
        error "swing_variation: mean swing is zero"
    }
    set range [expr {[tcl::mathfunc::max {*}$swings] - [tcl::mathfunc::min {*}$swings]}]
    return [expr {100.0 * $range / $average}]
}

# Arguments and reporting

proc ::measure::check_ndiv {n} {
    variable divider_ratios
    if {$n ni $divider_ratios} {
        error "N must be one of [join $divider_ratios {, }] (got \"$n\")"
    }
    return $n
}

# N as the sign-off command passes it: a whole number, which signoff sim
# writes as a real (18.0) and signoff run as an integer
proc ::measure::ndiv_setting {text} {
    if {![string is double -strict $text] || $text != floor($text)} {
        error "N must be a whole number (got \"$text\")"
    }
    return [check_ndiv [expr {int($text)}]]
}

proc ::measure::require_pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, point it at the folder that contains asap7"
    }
    set folder [file join $::env(PDK_ROOT) asap7 models ngspice]
    if {![file isfile [file join $folder 7nm_TT.pm]]} {
        error "PDK_ROOT: $folder does not contain 7nm_TT.pm"
    }
    return $folder
}

proc ::measure::figure {name value} {
    if {$name eq ""} {
        error "figure: empty name"
    }
    if {![is_finite $value]} {
        error "figure $name: \"$value\" is not a finite number"
    }
    puts "$name = [format %.6g $value]"
}

package provide quasip::measure 1.0
