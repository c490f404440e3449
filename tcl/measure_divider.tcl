# Divider measurements

namespace eval ::measure {
    namespace export period_ratios edge_counts settled_from level_range
}

proc ::measure::period_ratios {edges period} {
    require_numbers "input period" [list $period]
    if {$period <= 0} {
        error "period_ratios: input period $period is not positive"
    }
    if {[llength $edges] < 2} {
        error "period_ratios: needs at least 2 output edges, found [llength $edges]"
    }
    require_numbers "output edges" $edges

    # Divide each output period by the input period
    set ratios {}
    foreach start [lrange $edges 0 end-1] stop [lrange $edges 1 end] {
        if {$stop <= $start} {
            error "period_ratios: edge $stop does not follow edge $start"
        }
        lappend ratios [expr {($stop - $start) / $period}]
    }
    return $ratios
}

# Input edges inside each output period, for an input whose frequency drifts
proc ::measure::edge_counts {input_edges output_edges} {
    if {[llength $output_edges] < 2} {
        error "edge_counts: needs at least 2 output edges, found [llength $output_edges]"
    }
    require_numbers "input edges" $input_edges
    require_numbers "output edges" $output_edges
    foreach list [list $input_edges $output_edges] what {input output} {
        foreach earlier [lrange $list 0 end-1] later [lrange $list 1 end] {
            if {$later <= $earlier} {
                error "edge_counts: $what edge $later does not follow edge $earlier"
            }
        }
    }
    if {[lindex $input_edges 0] eq "" || [lindex $input_edges 0] > [lindex $output_edges 0]
            || [lindex $input_edges end] < [lindex $output_edges end]} {
        error "edge_counts: the input edges do not span the output edges"
    }

    # Count input edges from each output edge up to the next
    set counts {}
    set index 0
    foreach start [lrange $output_edges 0 end-1] stop [lrange $output_edges 1 end] {
        while {[lindex $input_edges $index] < $start} {incr index}
        set count 0
        while {$index < [llength $input_edges] && [lindex $input_edges $index] < $stop} {
            incr count
            incr index
        }
        lappend counts $count
    }
    return $counts
}

# Index of the first output period from which every period has the target ratio,
# or -1 when the last period misses it
proc ::measure::settled_from {ratios target tolerance} {
    if {[llength $ratios] == 0} {
        error "settled_from: empty list of ratios"
    }
    require_numbers "ratios" $ratios
    require_numbers "target and tolerance" [list $target $tolerance]
    if {$tolerance <= 0} {
        error "settled_from: tolerance $tolerance is not positive"
    }

    # Walk back from the last period while the ratio holds
    set index [llength $ratios]
    while {$index > 0 && abs([lindex $ratios $index-1] - $target) <= $tolerance} {
        incr index -1
    }
    if {$index == [llength $ratios]} {
        return -1
    }
    return $index
}

proc ::measure::level_range {times values from to} {
    require_waveform $times $values
    require_numbers "level window" [list $from $to]
    if {$to <= $from} {
        error "level_range: empty window from $from to $to"
    }

    # Keep the samples inside the window
    set low ""
    set high ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        require_numbers "level at $time" [list $value]
        if {$low eq "" || $value < $low} {set low $value}
        if {$high eq "" || $value > $high} {set high $value}
    }
    if {$low eq ""} {
        error "level_range: no sample between $from and $to"
    }
    return [list $low $high]
}
