# Supply pushing bench

# Frequency over a long window at one supply, a DC figure taken with the
# bias generator's preset high
proc push_frequency {setup band vd common supply} {
    global vco_settle
    set name push_b${band}_[format %.4f $supply]
    set table [vco_run $setup $name $band $vd $common [expr {$vco_settle + 5e-9}] $supply]
    set times [dict get $table time]
    set difference {}
    foreach p [dict get $table v(ph0p)] m [dict get $table v(ph0n)] {lappend difference [expr {$p - $m}]}
    set frequency [measure::frequency $times $difference 0.0 $vco_settle]
    puts stderr [format "push band %d vd %+.4f V at %.4f V: %.5f GHz" $band $vd $supply [expr {$frequency / 1e9}]]
    return $frequency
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
    set nominal [push_frequency $setup $band $vd $common $vdd]
    set below [push_frequency $setup $band $vd $common $low]
    set above [push_frequency $setup $band $vd $common $high]
    measure::figure pushing [measure::pushing $nominal $vdd $below $low $above $high]
}
