# Static phase offset

namespace eval ::measure {
    namespace export window_charge zero_phase offset_statistic start_for_target
}

# Value of a sampled waveform at one time, interpolated
proc ::measure::value_at {times values time} {
    require_waveform $times $values
    require_numbers time [list $time]
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "value_at: time $time is outside the data ([lindex $times 0] to [lindex $times end])"
    }
    set index [lsearch -sorted -real -bisect $times $time]
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    return [interpolate [lindex $times $index] [lindex $values $index] \
        [lindex $times $index+1] [lindex $values $index+1] $time]
}

# Charge that moves a differential voltage on a capacitance between two times
proc ::measure::window_charge {times difference from to capacitance} {
    require_numbers "window_charge capacitance" [list $capacitance]
    if {$capacitance <= 0} {
        error "window_charge: capacitance must be positive, got $capacitance"
    }
    if {$to <= $from} {
        error "window_charge: empty window from $from to $to"
    }
    set before [value_at $times $difference $from]
    set after [value_at $times $difference $to]
    return [expr {$capacitance * ($after - $before)}]
}

# Phase at which the net charge crosses zero, from a straight-line fit
proc ::measure::zero_phase {phases charges} {
    if {[llength $phases] != [llength $charges]} {
        error "zero_phase: [llength $phases] phases but [llength $charges] charges"
    }
    if {[llength $phases] < 2} {
        error "zero_phase: needs at least 2 points, got [llength $phases]"
    }
    require_numbers "zero_phase phase" $phases
    require_numbers "zero_phase charge" $charges

    # Fit charge = slope * (phase - mean phase) + mean charge
    set phase_mean [mean $phases]
    set charge_mean [mean $charges]
    set numerator 0.0
    set denominator 0.0
    foreach phase $phases charge $charges {
        set numerator [expr {$numerator + ($phase - $phase_mean) * ($charge - $charge_mean)}]
        set denominator [expr {$denominator + ($phase - $phase_mean) ** 2}]
    }
    if {$denominator == 0} {
        error "zero_phase: all points share one phase"
    }
    set slope [expr {$numerator / $denominator}]
    if {$slope == 0} {
        error "zero_phase: the charge does not change with phase"
    }
    return [expr {$phase_mean - $charge_mean / $slope}]
}

# Mean, sample sigma and |mean| + 3 sigma of a set of offsets
proc ::measure::offset_statistic {offsets} {
    if {[llength $offsets] < 2} {
        error "offset_statistic: needs at least 2 offsets, got [llength $offsets]"
    }
    require_numbers offset_statistic $offsets
    set average [mean $offsets]
    set sum 0.0
    foreach offset $offsets {
        set sum [expr {$sum + ($offset - $average) ** 2}]
    }
    set sigma [expr {sqrt($sum / ([llength $offsets] - 1))}]
    return [dict create mean $average sigma $sigma bound [expr {abs($average) + 3.0 * $sigma}]]
}

# Start value that gives a target after a run that moved a start value to a
# held one, scaling by the ratio that the run showed
proc ::measure::start_for_target {target start held} {
    require_numbers start_for_target [list $target $start $held]
    if {$start == 0 || $held == 0} {
        error "start_for_target: start $start and held $held must both be nonzero"
    }
    set ratio [expr {double($held) / $start}]
    if {$ratio < 0.5 || $ratio > 2.0} {
        error "start_for_target: held $held is too far from start $start to correct"
    }
    return [expr {$target / $ratio}]
}
