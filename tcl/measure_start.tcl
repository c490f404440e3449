# Start-up and settling

proc ::measure::require_rising {what times} {
    set previous -Inf
    foreach time $times {
        if {$time <= $previous} {
            error "$what: times must rise, $time follows $previous"
        }
        set previous $time
    }
}

# Mean of a waveform over each whole period of a signal, cut at the
# signal's rising crossings of a level, as {start stop mean} triples
proc ::measure::period_means {times values signal level} {
    require_waveform $times $values
    require_waveform $times $signal
    require_numbers period_means $times
    require_numbers period_means $values
    require_rising period_means $times
    set rises [crossings $times $signal $level rise]
    if {[llength $rises] < 2} {
        error "period_means: needs a whole period, found [llength $rises] rising crossings of $level"
    }

    # Integrate once from the first sample
    set charges [list 0.0]
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        set total [expr {$total + ($y0 + $y1) / 2.0 * ($t1 - $t0)}]
        lappend charges $total
    }

    # Read the integral at each crossing
    set last [expr {[llength $times] - 2}]
    set index 0
    set marks {}
    foreach rise $rises {
        while {$index < $last && [lindex $times $index+1] < $rise} {
            incr index
        }
        set t0 [lindex $times $index]
        set y0 [lindex $values $index]
        set y [interpolate $t0 $y0 [lindex $times $index+1] [lindex $values $index+1] $rise]
        lappend marks [expr {[lindex $charges $index] + ($y0 + $y) / 2.0 * ($rise - $t0)}]
    }

    set result {}
    foreach start [lrange $rises 0 end-1] stop [lrange $rises 1 end] \
            first [lrange $marks 0 end-1] second [lrange $marks 1 end] {
        lappend result [list $start $stop [expr {($second - $first) / ($stop - $start)}]]
    }
    return $result
}

# Time after which every period mean stays within a tolerance (a share)
# of the final value, the mean over the window at the end. A run whose
# window is not flat had not settled and fails, because its final value is
# not yet known: the means in the window may spread by at most the
# tolerance and drift by at most a quarter of it. Where no period lies
# outside, the first period's start is returned, the earliest time the
# periods can show.
proc ::measure::settle_time {periods tolerance window} {
    if {[llength $periods] < 2} {
        error "settle_time: needs at least 2 periods, got [llength $periods]"
    }
    require_numbers "settle_time tolerance" [list $tolerance]
    require_numbers "settle_time window" [list $window]
    if {$tolerance <= 0 || $tolerance >= 1} {
        error "settle_time: tolerance $tolerance must lie between 0 and 1"
    }
    if {$window <= 0} {
        error "settle_time: window $window is not positive"
    }
    set index 0
    foreach period $periods {
        if {[llength $period] != 3} {
            error "settle_time: period $index is \"$period\", expected {start stop mean}"
        }
        require_numbers "settle_time period $index" $period
        if {[lindex $period 1] <= [lindex $period 0]} {
            error "settle_time: period $index ends at [lindex $period 1], not after its start [lindex $period 0]"
        }
        incr index
    }

    # Final value over the window at the end
    set end [lindex $periods end 1]
    set from [expr {$end - $window}]
    set tail {}
    foreach period $periods {
        if {[lindex $period 0] >= $from} {
            lappend tail [lindex $period 2]
        }
    }
    if {[llength $tail] < 3} {
        error "settle_time: the last $window s hold [llength $tail] whole periods, need at least 3"
    }
    set final [mean $tail]
    if {$final == 0} {
        error "settle_time: final value is zero"
    }

    # Check that the window is flat
    set spread [expr {([tcl::mathfunc::max {*}$tail] - [tcl::mathfunc::min {*}$tail]) / abs($final)}]
    set drift [expr {[trend $tail] / abs($final)}]
    if {$spread > $tolerance || abs($drift) > $tolerance / 4.0} {
        error [format "settle_time: not settled by the end, the last %.3g s spread by %.3g %% and drift by %+.3g %% of %.6g" \
            $window [expr {100.0 * $spread}] [expr {100.0 * $drift}] $final]
    }

    # Find the last period outside the band
    set time [lindex $periods 0 0]
    foreach period $periods {
        lassign $period start stop value
        if {abs($value - $final) > $tolerance * abs($final)} {
            set time $stop
        }
    }
    if {$time > $from} {
        error [format "settle_time: the period ending at %.6g s lies outside the band inside the final window" $time]
    }
    return [dict create time $time final $final spread $spread drift $drift]
}

# Mean of a waveform over a window inside its data
proc ::measure::window_mean {times values from to} {
    require_waveform $times $values
    require_numbers window_mean [list $from $to]
    require_numbers window_mean $values
    if {$to <= $from} {
        error "window_mean: empty window from $from to $to"
    }
    if {$from < [lindex $times 0] || $to > [lindex $times end]} {
        error "window_mean: window $from to $to lies outside the data, [lindex $times 0] to [lindex $times end]"
    }

    # Integrate with the window edges interpolated
    set total 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] \
            y0 [lrange $values 0 end-1] y1 [lrange $values 1 end] {
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        if {$stop > $start} {
            set a [interpolate $t0 $y0 $t1 $y1 $start]
            set b [interpolate $t0 $y0 $t1 $y1 $stop]
            set total [expr {$total + ($a + $b) / 2.0 * ($stop - $start)}]
        }
    }
    return [expr {$total / ($to - $from)}]
}

# Value of one resistor or capacitor of a subcircuit, with a {name*value}
# form evaluated from the corner's parameters
proc ::measure::element_value {netlist cell element params} {
    set found {}
    foreach line [subckt_lines $netlist $cell element_value] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string equal -nocase [lindex $fields 0] $element]} {
            lappend found [lindex $fields 3]
        }
    }
    if {[llength $found] != 1} {
        error "element_value: $cell holds [llength $found] elements named $element"
    }
    set value [lindex $found 0]
    if {[regexp {^\{\s*(\w+)\s*\*\s*([^\s\}]+)\s*\}$} $value -> name number]} {
        if {![dict exists $params $name]} {
            error "element_value: $element in $cell uses parameter $name, which is not given"
        }
        require_numbers "element_value $name" [list [dict get $params $name]]
        set value [expr {[dict get $params $name] * [spice_value $number]}]
    } else {
        set value [spice_value $value]
    }
    if {$value <= 0} {
        error "element_value: $element in $cell is $value, not positive"
    }
    return $value
}

# Proof that a run started with every node discharged: the deck presets
# no node and skips the operating point, the log says that ngspice skipped
# it, and every voltage in the first sample, taken within 1 ps of the
# start, is within 1 mV of zero
proc ::measure::check_cold_start {deck log time first} {
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.(ic|nodeset)\M} $line]} {
            error "cold start: the deck presets nodes: [string trim $line]"
        }
    }
    if {![regexp -nocase -line {^\s*\.tran\s.*\muic\s*$} $deck]} {
        error "cold start: the deck's .tran line does not skip the operating point (uic)"
    }
    set text [read_text log $log]
    if {[string first "Initial Transient Solution" $text] >= 0} {
        error "cold start: log $log shows an initial operating point"
    }
    if {![regexp {Operating point simulation skipped by 'uic'} $text]} {
        error "cold start: log $log does not say that the operating point was skipped"
    }
    require_numbers "cold start time" [list $time]
    if {$time < 0 || $time > 1e-12} {
        error "cold start: the first sample is at $time s, not within 1 ps of the start"
    }
    if {[dict size $first] == 0} {
        error "cold start: no first sample given"
    }
    dict for {name value} $first {
        require_numbers "cold start $name" [list $value]
        if {abs($value) > 1e-3} {
            error [format "cold start: %s starts at %.4g V, not at zero" $name $value]
        }
    }
    return 1
}
