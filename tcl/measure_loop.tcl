# Loop measurements

namespace eval ::measure {
    namespace export control_for slope_at segment_slope
}

# Check a tuning curve: pairs {vd f}, at least 2, distinct vd, f rising with vd
proc ::measure::require_curve {what points} {
    if {[llength $points] < 2} {
        error "$what: needs at least 2 points, got [llength $points]"
    }
    foreach point $points {
        if {[llength $point] != 2} {
            error "$what: point \"$point\" is not a pair {vd f}"
        }
        require_numbers $what $point
    }
    set points [lsort -real -index 0 $points]
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        if {[lindex $upper 0] == [lindex $lower 0]} {
            error "$what: two points at vd = [lindex $lower 0]"
        }
        if {[lindex $upper 1] <= [lindex $lower 1]} {
            error "$what: frequency does not rise from vd = [lindex $lower 0] to [lindex $upper 0]"
        }
    }
    return $points
}

# Control voltage that gives a target frequency, by linear interpolation
proc ::measure::control_for {points target} {
    set points [require_curve control_for $points]
    require_numbers control_for [list $target]
    set low [lindex $points 0 1]
    set high [lindex $points end 1]
    if {$target < $low || $target > $high} {
        error "control_for: target $target lies outside the curve's $low to $high"
    }
    foreach lower [lrange $points 0 end-1] upper [lrange $points 1 end] {
        lassign $lower v0 f0
        lassign $upper v1 f1
        if {$target <= $f1} {
            return [expr {$v0 + ($v1 - $v0) * ($target - $f0) / ($f1 - $f0)}]
        }
    }
}

# The parabola through the three points nearest vd, as its value, slope
# and half its second derivative at vd: f(x) = f + slope (x - vd) + curve (x - vd)^2
proc ::measure::parabola_at {points vd} {
    set points [require_curve parabola_at $points]
    require_numbers parabola_at [list $vd]
    if {[llength $points] < 3} {
        error "parabola_at: needs at least 3 points, got [llength $points]"
    }
    set nearest [lrange [lsort -real -index 1 [lmap point $points {
        list $point [expr {abs([lindex $point 0] - $vd)}]
    }]] 0 2]
    lassign [lmap entry $nearest {lindex $entry 0}] a b c
    lassign $a x0 y0
    lassign $b x1 y1
    lassign $c x2 y2

    # Lagrange form and its derivatives at vd
    set w0 [expr {$y0 / (($x0 - $x1) * ($x0 - $x2))}]
    set w1 [expr {$y1 / (($x1 - $x0) * ($x1 - $x2))}]
    set w2 [expr {$y2 / (($x2 - $x0) * ($x2 - $x1))}]
    set value [expr {$w0 * ($vd - $x1) * ($vd - $x2) + $w1 * ($vd - $x0) * ($vd - $x2) + $w2 * ($vd - $x0) * ($vd - $x1)}]
    set slope [expr {$w0 * (2.0 * $vd - $x1 - $x2) + $w1 * (2.0 * $vd - $x0 - $x2) + $w2 * (2.0 * $vd - $x0 - $x1)}]
    set curve [expr {$w0 + $w1 + $w2}]
    return [list $value $slope $curve]
}

# Slope df/dvd at vd, from the parabola through the three nearest points
proc ::measure::slope_at {points vd} {
    if {[catch {parabola_at $points $vd} parabola]} {
        error [string map {parabola_at slope_at} $parabola]
    }
    return [lindex $parabola 1]
}

# Slope of the first or last segment of a curve, the gain at a range end
proc ::measure::segment_slope {points end} {
    set points [require_curve segment_slope $points]
    switch -- $end {
        low {lassign [lrange $points 0 1] a b}
        high {lassign [lrange $points end-1 end] a b}
        default {error "segment_slope: end must be low or high, got \"$end\""}
    }
    return [expr {([lindex $b 1] - [lindex $a 1]) / ([lindex $b 0] - [lindex $a 0])}]
}

# Value of a SPICE number with its scale suffix (15p, 2.5meg, 1e-12)
proc ::measure::spice_value {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set text [string tolower [string trim $text]]
    if {![regexp {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*$} $text -> number suffix]} {
        error "spice_value: \"$text\" is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales $suffix]}]
}

# Lines of one subcircuit of a netlist, with continuation lines joined
proc ::measure::subckt_lines {netlist cell caller} {
    regsub -all -line {\n\+} $netlist { } netlist
    set inside 0
    set found 0
    set result {}
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            incr found
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend result $line
        }
    }
    if {$found != 1} {
        error "$caller: the netlist holds $found subcircuits named $cell"
    }
    return $result
}

# Capacitance from a node to ground inside one subcircuit of a netlist
proc ::measure::node_capacitance {netlist cell node params} {
    set total 0.0
    foreach line [subckt_lines $netlist $cell node_capacitance] {
        if {![regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b value]} {
            continue
        }
        if {[string tolower $value] eq "{cwire}"} {
            continue
        }
        if {!([string equal -nocase $a $node] || [string equal -nocase $b $node])} {
            continue
        }

        # Evaluate {name*value} with the corner's parameters
        if {[regexp {^\{\s*(\w+)\s*\*\s*([^\s\}]+)\s*\}$} $value -> name number]} {
            if {![dict exists $params $name]} {
                error "node_capacitance: $cell uses parameter $name, which is not given"
            }
            set value [expr {[dict get $params $name] * [spice_value $number]}]
        } else {
            set value [spice_value $value]
        }
        set total [expr {$total + $value}]
    }
    if {$total <= 0} {
        error "node_capacitance: no capacitor on $node in $cell"
    }
    return $total
}

# Devices of one subcircuit whose gate is on one of the given nets, as
# lists {gate model l nfin}
proc ::measure::gate_devices {netlist cell nets} {
    set result {}
    foreach line [subckt_lines $netlist $cell gate_devices] {
        if {![regexp -nocase {^n\S*\s+\S+\s+(\S+)\s+\S+\s+\S+\s+(\S+)\s+(.*)$} $line -> gate model rest]} {
            continue
        }
        if {[string tolower $gate] ni $nets} {
            continue
        }
        if {![regexp {(?:^|\s)l=(\S+)} $rest -> length] || ![regexp {(?:^|\s)nfin=(\d+)} $rest -> fins]} {
            error "gate_devices: no l or nfin on \"$line\""
        }
        lappend result [list [string tolower $gate] $model $length $fins]
    }
    return $result
}

# Final value of an exponential settling from three samples equally spaced
# in time (Aitken's extrapolation). Steps below the tolerance count as
# settled and give the last sample; a step that does not shrink, or changes
# sign, is not an exponential settling and fails.
proc ::measure::settled_value {samples tolerance} {
    if {[llength $samples] != 3} {
        error "settled_value: needs 3 samples, got [llength $samples]"
    }
    require_numbers settled_value [concat $samples [list $tolerance]]
    lassign $samples a b c
    set first [expr {$b - $a}]
    set second [expr {$c - $b}]
    if {abs($second) <= $tolerance} {
        return $c
    }
    set ratio [expr {$first == 0 ? 2.0 : $second / $first}]
    if {$ratio <= 0 || $ratio >= 0.95} {
        error [format "settled_value: steps %.4g then %.4g do not settle" $first $second]
    }
    return [expr {$c + $second * $ratio / (1.0 - $ratio)}]
}

# Steering pair of a bias generator: the two devices whose gates are the
# given control nets and whose sources meet, as {first second} instance
# names in lower case
proc ::measure::steering_pair {netlist cell first second} {
    set devices [dict create]
    foreach line [subckt_lines $netlist $cell steering_pair] {
        if {![regexp -nocase {^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+} $line -> name drain gate source]} {
            continue
        }
        set gate [string tolower $gate]
        if {$gate in [list $first $second]} {
            dict lappend devices $gate [list [string tolower $name] [string tolower $drain] [string tolower $source]]
        }
    }
    set pairs {}
    if {[dict exists $devices $first] && [dict exists $devices $second]} {
        foreach a [dict get $devices $first] {
            foreach b [dict get $devices $second] {
                if {[lindex $a 2] eq [lindex $b 2] && [lindex $a 1] ne [lindex $b 1]} {
                    lappend pairs [list [lindex $a 0] [lindex $b 0]]
                }
            }
        }
    }
    if {[llength $pairs] != 1} {
        error "steering_pair: $cell has [llength $pairs] pairs on $first and $second with a common source and separate drains, expected 1"
    }
    return [lindex $pairs 0]
}

# Band current and steering transconductance from the pair's currents at
# three or more control voltages: Ib is the sum at the middle control, K the
# first device's share, and gm = 2 Ib dK/dVd from the least-squares slope
proc ::measure::steering_gm {controls first second} {
    set count [llength $controls]
    if {$count < 3 || $count % 2 == 0} {
        error "steering_gm: needs an odd number of at least 3 control voltages, got $count"
    }
    if {[llength $first] != $count || [llength $second] != $count} {
        error "steering_gm: [llength $first] and [llength $second] currents for $count control voltages"
    }
    require_numbers steering_gm [concat $controls $first $second]
    set points [lsort -real -index 0 [lmap vd $controls a $first b $second {list $vd $a $b}]]

    # Shares of the first device, in rising control
    set xs {}
    set shares {}
    foreach point $points {
        lassign $point vd a b
        if {$a <= 0 || $b <= 0} {
            error "steering_gm: a pair current is not positive ($a, $b)"
        }
        if {[llength $xs] > 0 && $vd == [lindex $xs end]} {
            error "steering_gm: control voltage $vd is given twice"
        }
        lappend xs $vd
        lappend shares [expr {$a / ($a + $b)}]
    }

    # Least-squares slope of the share
    set x0 [mean $xs]
    set y0 [mean $shares]
    set numerator 0.0
    set denominator 0.0
    foreach x $xs y $shares {
        set numerator [expr {$numerator + ($x - $x0) * ($y - $y0)}]
        set denominator [expr {$denominator + ($x - $x0) ** 2}]
    }
    set slope [expr {$numerator / $denominator}]
    if {$slope <= 0} {
        error "steering_gm: the first device's share does not rise with the control"
    }
    lassign [lindex $points [expr {$count / 2}]] vd a b
    set band [expr {$a + $b}]
    return [dict create ib $band k [expr {$a / $band}] gm [expr {2.0 * $band * $slope}]]
}

# Change of a waveform's mean from one window to a later one, each window
# given as {from to}
proc ::measure::window_drift {times values first last} {
    foreach window [list $first $last] {
        if {[llength $window] != 2} {
            error "window_drift: a window is {from to}, got \"$window\""
        }
    }
    lassign $first from to
    lassign $last later end
    if {$later < $from} {
        error "window_drift: the last window starts at $later, before the first at $from"
    }
    set before [window_mean $times $values $from $to]
    return [expr {[window_mean $times $values $later $end] - $before}]
}

# Control voltage at which the parabola through the three points nearest
# near reaches the target, by Newton's rule from near
proc ::measure::parabola_control {points near target} {
    require_numbers parabola_control [list $near $target]
    lassign [parabola_at $points $near] value slope curve
    set vd $near
    for {set iteration 0} {$iteration < 20} {incr iteration} {
        set offset [expr {$vd - $near}]
        set gain [expr {$slope + 2.0 * $curve * $offset}]
        if {$gain <= 0} {
            error "parabola_control: the parabola about $near does not rise at $vd"
        }
        set move [expr {($value + $slope * $offset + $curve * $offset * $offset - $target) / $gain}]
        set vd [expr {$vd - $move}]
        if {abs($move) < 1e-9} {
            return $vd
        }
    }
    error "parabola_control: no control for $target on the parabola about $near"
}

# First cycle, counted from 1, from which every offset stays within bound
# of the final value. An unmatched cycle ("") is never within.
proc ::measure::settle_cycle {offsets final bound} {
    if {[llength $offsets] == 0} {
        error "settle_cycle: no offsets"
    }
    require_numbers settle_cycle [concat [list $final $bound] [lsearch -all -inline -not -exact $offsets ""]]
    set first ""
    for {set index [expr {[llength $offsets] - 1}]} {$index >= 0} {incr index -1} {
        set offset [lindex $offsets $index]
        if {$offset eq "" || abs($offset - $final) > $bound} {
            break
        }
        set first [expr {$index + 1}]
    }
    if {$first eq ""} {
        error "settle_cycle: the last offset lies more than $bound from $final"
    }
    return $first
}

# CPU seconds of a process and its finished children from the text of its
# /proc/PID/stat: utime, stime, cutime and cstime in clock ticks
proc ::measure::stat_cpu_seconds {text ticks} {
    set close [string last ")" $text]
    if {$close < 0} {
        error "stat_cpu_seconds: no command name in the stat text"
    }
    set fields [regexp -all -inline {\S+} [string range $text [expr {$close + 1}] end]]
    if {[llength $fields] < 15} {
        error "stat_cpu_seconds: [llength $fields] fields after the command name, expected at least 15"
    }
    set times [lrange $fields 11 14]
    foreach value $times {
        if {![string is wideinteger -strict $value] || $value < 0} {
            error "stat_cpu_seconds: \"$value\" is not a tick count"
        }
    }
    if {![string is integer -strict $ticks] || $ticks <= 0} {
        error "stat_cpu_seconds: \"$ticks\" is not a tick rate"
    }
    return [expr {[tcl::mathop::+ {*}$times] / double($ticks)}]
}

# Largest time step of a deck's one .tran line (.tran step stop start largest)
proc ::measure::tran_largest_step {deck} {
    set lines [regexp -all -inline -line -nocase {^\.tran\s.*$} $deck]
    if {[llength $lines] != 1} {
        error "tran_largest_step: the deck has [llength $lines] .tran lines, expected 1"
    }
    set words [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $words] < 5} {
        error "tran_largest_step: \"[lindex $lines 0]\" gives no largest step"
    }
    return [spice_value [lindex $words 4]]
}

# Log check of a run that the control script paused at breakpoints and
# resumed. ngspice reports each pause on the line after its "condition
# met", as "pause requested" or, at the first pause of some decks, as "Too
# many iterations without convergence", so that one line is not taken for a
# failure; every other line is checked as check_log does. From the tenth
# pause on, ngspice drops the space before the colon of "condition met".
proc ::measure::check_paused_log {path} {
    variable error_forms
    variable completion_marker
    set text [read_text log $path]
    set complete 0
    set number 0
    set paused 0
    foreach line [split $text \n] {
        incr number
        set trimmed [string trim $line]
        if {[regexp {\d+\s*: condition met: stop\s+when time > \S+$} $trimmed]} {
            set paused 1
            continue
        }
        if {$paused && [string match "doAnalyses:*" $trimmed]} {
            set paused 0
            continue
        }
        if {$trimmed ne ""} {
            set paused 0
        }
        foreach form $error_forms {
            if {[string first $form $line] >= 0} {
                error "log $path line $number: ngspice failed: $trimmed"
            }
        }
        if {$trimmed eq $completion_marker} {
            set complete 1
        }
    }
    if {!$complete} {
        error "log $path: completion marker \"$completion_marker\" is missing, the run did not finish"
    }
    return 1
}

# Check that a paused run's table ends where its log says it should: at its
# stop time, or at the last pause, where the common mode had moved by no
# more than the tolerance
proc ::measure::check_paused_end {text end stop tolerance} {
    require_numbers check_paused_end [list $end $stop $tolerance]
    set pauses [regexp -all -inline -line {^pause at (\S+): common mode moved (\S+) V$} $text]
    if {$end >= $stop - 1e-12} {
        return $end
    }
    if {[llength $pauses] == 0} {
        error "check_paused_end: the run ends at $end, before its stop at $stop, with no pause logged"
    }
    lassign [lrange $pauses end-1 end] time moved
    require_numbers check_paused_end [list $time $moved]
    if {abs($end - $time) > 1e-5 * abs($time) || $moved > $tolerance} {
        error "check_paused_end: the run ends at $end, but its last pause was at $time with the common mode moving $moved V"
    }
    return $end
}
