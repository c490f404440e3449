# Node charge, swing and the split of a frequency ratio

# Single-ended peak-to-peak swing of one node, averaged over the whole
# periods after a time
proc ::measure::node_swing {times values {from 0}} {
    require_waveform $times $values
    return [swing $times $values [lrepeat [llength $values] 0.0] $from]
}

# Mean charge that a node's drivers deliver over its rising edges after a
# time. Each edge runs from the node's lowest sample since its last falling
# midpoint crossing to its highest before its next one, and current is the
# drivers' current into the node. The midpoint lies halfway between the
# highest and lowest samples after from.
proc ::measure::edge_charge {times voltage current {from 0}} {
    require_waveform $times $voltage
    require_waveform $times $current
    require_numbers edge_charge [concat $voltage $current [list $from]]

    # Find the midpoint crossings
    set window {}
    foreach time $times value $voltage {
        if {$time >= $from} {lappend window $value}
    }
    if {[llength $window] < 2} {
        error "edge_charge: fewer than 2 samples after $from"
    }
    set level [expr {([tcl::mathfunc::max {*}$window] + [tcl::mathfunc::min {*}$window]) / 2.0}]
    set rises [after_time [crossings $times $voltage $level rise] $from]
    set falls [after_time [crossings $times $voltage $level fall] $from]

    # Integrate each rising edge between its extremes
    set charges {}
    foreach rise $rises {
        set before {}
        foreach fall $falls {
            if {$fall < $rise} {set before $fall}
        }
        set after {}
        foreach fall $falls {
            if {$fall > $rise} {set after $fall; break}
        }
        if {$before eq "" || $after eq ""} continue
        set low ""
        set high ""
        set index 0
        foreach time $times value $voltage {
            if {$time >= $before && $time <= $rise && ($low eq "" || $value < [lindex $voltage $low])} {
                set low $index
            }
            if {$time >= $rise && $time <= $after && ($high eq "" || $value > [lindex $voltage $high])} {
                set high $index
            }
            incr index
        }
        if {$low eq "" || $high eq ""} continue
        set charge 0.0
        for {set k $low} {$k < $high} {incr k} {
            set charge [expr {$charge + ([lindex $current $k] + [lindex $current $k+1]) / 2.0 \
                * ([lindex $times $k+1] - [lindex $times $k])}]
        }
        lappend charges $charge
    }
    if {[llength $charges] < 2} {
        error "edge_charge: needs 2 whole rising edges after $from, found [llength $charges]"
    }
    return [mean $charges]
}

# Sensitivity (dX/X)/(dV/V) over a low and a high supply, as the ratio of
# the logarithms, so that the sensitivities of the factors of a product add
# up to that of the product
proc ::measure::sensitivity {low high low_supply high_supply} {
    require_numbers sensitivity [list $low $high $low_supply $high_supply]
    foreach value [list $low $high $low_supply $high_supply] {
        if {$value <= 0} {
            error "sensitivity: $value is not positive"
        }
    }
    if {$low_supply == $high_supply} {
        error "sensitivity: the two supplies are equal"
    }
    return [expr {log($high / $low) / log($high_supply / $low_supply)}]
}

# Mean time from each rising zero crossing of one signal after a time to
# the next rising zero crossing of another, which must come within the
# first signal's period
proc ::measure::crossing_delay {times first second {from 0}} {
    require_waveform $times $first
    require_waveform $times $second
    set starts [after_time [crossings $times $first 0.0 rise] $from]
    set ends [crossings $times $second 0.0 rise]
    if {[llength $starts] < 3} {
        error "crossing_delay: needs 3 rising crossings after $from, found [llength $starts]"
    }
    set period [expr {([lindex $starts end] - [lindex $starts 0]) / ([llength $starts] - 1)}]
    set delays {}
    foreach start $starts {
        foreach end $ends {
            if {$end >= $start} {
                if {$end - $start >= $period} {
                    error [format "crossing_delay: no crossing of the second signal within a period of %.6g s" $start]
                }
                lappend delays [expr {$end - $start}]
                break
            }
        }
    }
    if {[llength $delays] < 2} {
        error "crossing_delay: the second signal crosses after fewer than 2 of the first signal's crossings"
    }
    return [mean $delays]
}

# Split of a frequency ratio between two states of one node into its
# terms: the current's ratio, the inverse of the swing's ratio and the
# inverse of the capacitance's ratio, the capacitance being charge over
# swing. Each state is a dict with current, swing and charge.
proc ::measure::ratio_split {reference state} {
    set ratios {}
    foreach key {current swing charge} {
        foreach which {reference state} {
            set values [set $which]
            if {![dict exists $values $key]} {
                error "ratio_split: the $which has no $key"
            }
            set value [dict get $values $key]
            require_numbers "ratio_split $key" [list $value]
            if {$value <= 0} {
                error "ratio_split: the $which's $key $value is not positive"
            }
        }
        dict set ratios $key [expr {[dict get $state $key] / [dict get $reference $key]}]
    }
    set current [dict get $ratios current]
    set swing [expr {1.0 / [dict get $ratios swing]}]
    set capacitance [expr {[dict get $ratios swing] / [dict get $ratios charge]}]
    return [dict create current $current swing $swing capacitance $capacitance \
        product [expr {$current * $swing * $capacitance}]]
}

# Splits of several nodes combined as a geometric mean with the given
# weights, which must add up to 1
proc ::measure::weighted_split {splits weights} {
    if {[llength $splits] == 0 || [llength $splits] != [llength $weights]} {
        error "weighted_split: [llength $splits] splits and [llength $weights] weights"
    }
    require_numbers weighted_split $weights
    if {abs([tcl::mathop::+ {*}$weights] - 1.0) > 1e-9} {
        error "weighted_split: the weights add up to [tcl::mathop::+ {*}$weights], not 1"
    }
    set result {}
    foreach term {current swing capacitance product} {
        set total 0.0
        foreach split $splits weight $weights {
            if {![dict exists $split $term]} {
                error "weighted_split: a split has no $term term"
            }
            set total [expr {$total + $weight * log([dict get $split $term])}]
        }
        dict set result $term [expr {exp($total)}]
    }
    return $result
}
