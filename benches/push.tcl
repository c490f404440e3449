# Supply pushing bench

# Frequency over a long window at one supply, a DC figure taken with the
# bias generator's preset high. A warm start runs longer by the difference
# in settling time, so both are measured over the same settled window.
proc push_frequency {setup band vd common supply start step} {
    global vco_settle vco_steady_settle
    set name push_b${band}_[format %.4f $supply]_${start}_[string map {. _} $step]
    set extra [expr {$start eq "warm" ? $vco_settle - $vco_steady_settle : 0.0}]
    set stop [expr {$vco_steady_settle + 5e-9 + $extra}]
    set deck [vco_deck $setup $band $vd $common $stop $step $supply idle $start]
    set table [vco_shift [run_spice $setup $name $deck "v(ph0p) v(ph0n)" {}] $extra]
    set times [dict get $table time]
    set difference {}
    foreach p [dict get $table v(ph0p)] m [dict get $table v(ph0n)] {lappend difference [expr {$p - $m}]}
    set frequency [vco_frequency $name $times $difference $vco_steady_settle]
    puts stderr [format "push band %d vd %+.4f V at %.4f V: %.5f GHz (%s start, %s step)" \
        $band $vd $supply [expr {$frequency / 1e9}] $start $step]
    return $frequency
}

# The three supplies at one band and control. They share their start and
# maximum step, because a smaller step moves the frequency by about 0.1 %
# at ff and a steady start's shunts by about 0.03 %, each as much as the
# pushing figure's tolerance or more. A collapsed time step reruns all
# three at the next smaller step, and a failed operating point all three
# from the supply ramp. Returns the frequencies at the nominal, low and
# high supply.
proc push_runs {setup band vd common low high} {
    set vdd [dict get $setup vdd]
    set frequencies {}
    foreach start {steady warm} {
        foreach step {4p 3p 2.4p 2p} {
            set frequencies {}
            if {![catch {
                foreach supply [list $vdd $low $high] {
                    lappend frequencies [push_frequency $setup $band $vd $common $supply $start $step]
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
        if {[llength $frequencies] == 3} {
            break
        }
    }
    return $frequencies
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
    lassign [push_runs $setup $band $vd $common $low $high] nominal below above
    measure::figure pushing [measure::pushing $nominal $vdd $below $low $above $high]
}
