# Divider measurements

namespace eval ::measure {
    namespace export period_ratios settled_from level_range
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
