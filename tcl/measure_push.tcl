# Supply pushing and temperature drift

# Larger magnitude of (df/f)/(dV/V) over the two supply steps
proc ::measure::pushing {frequency supply low_frequency low_supply high_frequency high_supply} {
    set values [list $frequency $supply $low_frequency $low_supply $high_frequency $high_supply]
    require_numbers pushing $values
    foreach value [list $frequency $low_frequency $high_frequency] {
        if {$value <= 0} {
            error "pushing: frequency $value is not positive"
        }
    }
    if {$supply <= 0} {
        error "pushing: nominal supply $supply is not positive"
    }
    set worst 0.0
    foreach {step_frequency step_supply} [list $low_frequency $low_supply $high_frequency $high_supply] {
        if {$step_supply == $supply} {
            error "pushing: supply step to $step_supply equals the nominal supply"
        }
        set ratio [expr {(($step_frequency - $frequency) / $frequency) / (($step_supply - $supply) / $supply)}]
        set worst [expr {max($worst, abs($ratio))}]
    }
    return $worst
}

# Spread of frequencies over temperature as a share of the reference point
proc ::measure::drift {reference frequencies} {
    if {[llength $frequencies] < 2} {
        error "drift: needs at least 2 frequencies, got [llength $frequencies]"
    }
    require_numbers drift [concat [list $reference] $frequencies]
    if {$reference <= 0} {
        error "drift: reference frequency $reference is not positive"
    }
    set spread [expr {[tcl::mathfunc::max {*}$frequencies] - [tcl::mathfunc::min {*}$frequencies]}]
    return [expr {100.0 * $spread / $reference}]
}
