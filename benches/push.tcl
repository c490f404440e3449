# Supply pushing bench

# Frequency over a long window at one supply, a DC figure taken with the
# bias generator's preset high. A warm start runs longer by the difference
# in settling time, so both are measured over the same settled window.
# Returns the frequency, and in the oscillator with the probed copies of
# stage 0 and the bias generator also the bias chain's currents and
# voltages averaged over the window's whole periods.
proc push_frequency {setup band vd common supply start step {probed 0}} {
    global vco_settle vco_steady_settle
    set name push_b${band}_[format %.4f $supply]_${start}_[string map {. _} $step]
    set extra [expr {$start eq "warm" ? $vco_settle - $vco_steady_settle : 0.0}]
    set stop [expr {$vco_steady_settle + 5e-9 + $extra}]
    set deck [vco_deck $setup $band $vd $common $stop $step $supply idle $start]
    set vectors "v(ph0p) v(ph0n)"
    if {$probed} {
        set deck [probe_deck $setup $deck]
        append vectors " [probe_vectors]"
    }
    set table [vco_shift [run_spice $setup $name $deck $vectors {}] $extra]
    set times [dict get $table time]
    set difference {}
    foreach p [dict get $table v(ph0p)] m [dict get $table v(ph0n)] {lappend difference [expr {$p - $m}]}
    set frequency [vco_frequency $name $times $difference $vco_steady_settle]
    set message [format "push band %d vd %+.4f V at %.4f V: %.5f GHz (%s start, %s step)" \
        $band $vd $supply [expr {$frequency / 1e9}] $start $step]
    set point [dict create frequency $frequency]
    if {$probed} {
        set point [dict merge [push_branches $table $difference] $point]
        append message [format ", Iu %.2f uA, band %.2f uA, mirror diodes %.2f uA, tails %.2f uA" \
            [expr {[dict get $point unit] * 1e6}] [expr {[dict get $point band] * 1e6}] \
            [expr {[dict get $point mirrors] * 1e6}] [expr {[dict get $point tails] * 1e6}]]
    }
    puts stderr $message
    return $point
}

# Currents of each branch of the bias chain and the band slices' and
# steering pair's drain voltages, averaged over the whole periods of a
# probed run after the settling time
proc push_branches {table difference} {
    global vco_steady_settle
    set times [probe_vector $table time]
    set rises [measure::after_time [measure::crossings $times $difference 0.0 rise] $vco_steady_settle]
    if {[llength $rises] < 2} {
        error "push_branches: fewer than 2 rising crossings after the settling time"
    }
    set from [lindex $rises 0]
    set to [lindex $rises end]
    set stage xvco.xstage0
    set bias xvco.xbias
    set means [dict create]
    foreach {key vector} [list unit i(v.$bias.vunit) band i(v.$bias.vband) mirror_fast i(v.$bias.vmirror_fast) \
            mirror_slow i(v.$bias.vmirror_slow) tail_fast i(v.$stage.vtail_fast) tail_slow i(v.$stage.vtail_slow) \
            ib v($bias.ib) pfast v($bias.pfast) pslow v($bias.pslow)] {
        dict set means $key [measure::window_mean $times [probe_vector $table $vector] $from $to]
    }
    foreach key {unit band mirror_fast mirror_slow tail_fast tail_slow} {
        if {[dict get $means $key] <= 0} {
            error [format "push_branches: %s is %.4g, not positive" $key [dict get $means $key]]
        }
    }
    set ib [dict get $means ib]
    return [dict create unit [dict get $means unit] band [dict get $means band] \
        mirrors [expr {[dict get $means mirror_fast] + [dict get $means mirror_slow]}] \
        tails [expr {[dict get $means tail_fast] + [dict get $means tail_slow]}] \
        slice_vds $ib steering_vds [expr {min([dict get $means pfast] - $ib, [dict get $means pslow] - $ib)}]]
}

# Each branch's share of the ring current's excess over the unit current,
# as sensitivities (dI/I)/(dV/V) over the low and high supplies: the band
# slices with the steering pair (band current against Iu), the share
# mirrors (mirror diodes against the band current) and the tails (stage
# tails against the mirror diodes). The load term is the total excess
# less the frequency's own sensitivity over the same two supplies.
proc push_excess {low high low_supply high_supply} {
    set result [dict create]
    foreach {name numerator denominator} {unit_sensitivity unit "" excess_slices band unit \
            excess_mirrors mirrors band excess_tails tails mirrors excess_total tails unit} {
        set values {}
        foreach point [list $low $high] {
            set value [dict get $point $numerator]
            if {$denominator ne ""} {
                set value [expr {$value / [dict get $point $denominator]}]
            }
            lappend values $value
        }
        dict set result $name [measure::sensitivity {*}$values $low_supply $high_supply]
    }
    set pushing [measure::sensitivity [dict get $low frequency] [dict get $high frequency] $low_supply $high_supply]
    dict set result pushing_two_step $pushing
    dict set result load_term [expr {[dict get $result excess_total] - $pushing}]
    return $result
}

# The three supplies at one band and control. They share their start and
# maximum step, because a smaller step moves the frequency by about 0.1 %
# at ff and a steady start's shunts by about 0.03 %, each as much as the
# pushing figure's tolerance or more. A collapsed time step reruns all
# three at the next smaller step, and a failed operating point all three
# from the supply ramp. Returns the points of push_frequency at the
# nominal, low and high supply.
proc push_runs {setup band vd common low high {probed 0}} {
    set vdd [dict get $setup vdd]
    set points {}
    foreach start {steady warm} {
        foreach step {4p 3p 2.4p 2p} {
            set points {}
            if {![catch {
                foreach supply [list $vdd $low $high] {
                    lappend points [push_frequency $setup $band $vd $common $supply $start $step $probed]
                }
            } message options]} {
                break
            }
            set name push_b${band}_[format %.4f $supply]_${start}_[string map {. _} $step]
            set log [file join [dict get $setup dir] $name.log]
            if {![file exists $log]} {
                return -options $options $message
            }
            if {$start eq "steady" && [op_failed $log]} {
                puts stderr "$name: no operating point at full supply, all three supplies rerun from the supply ramp"
                break
            }
            if {$step eq "2p" || ![collapsed $log]} {
                return -options $options $message
            }
            puts stderr "$name: time step collapsed at a $step maximum step, all three supplies rerun at a smaller step"
        }
        if {[llength $points] == 3} {
            break
        }
    }
    return $points
}

# Bench push: oscillator near 4.5 GHz with the supply moved by 1 %
proc bench_push {} {
    set setup [corner]
    set vdd [dict get $setup vdd]

    # Find the common mode, then the band and control nearest 4.5 GHz
    set common [common_reference $setup]
    set point [operating_point $setup 4.5e9 $common 0 1]
    set band [dict get $point band]
    set vd [dict get $point vd]

    # Hold the control voltages and move the supply
    set low [expr {$vdd * 0.99}]
    set high [expr {$vdd * 1.01}]
    lassign [push_runs $setup $band $vd $common $low $high 1] nominal below above
    measure::figure pushing [measure::pushing [dict get $nominal frequency] $vdd [dict get $below frequency] $low \
        [dict get $above frequency] $high]

    # Split the ring current's excess over Iu by branch
    set excess [push_excess $below $above $low $high]
    puts stderr [format "push: frequency sensitivity over both steps %.4f, so the load term is the total excess %.4f less it" \
        [dict get $excess pushing_two_step] [dict get $excess excess_total]]
    foreach name {unit_sensitivity excess_slices excess_mirrors excess_tails excess_total load_term} {
        measure::figure $name [dict get $excess $name]
    }
    measure::figure steering_vds_v [dict get $nominal steering_vds]
    measure::figure slice_vds_v [dict get $nominal slice_vds]
}
