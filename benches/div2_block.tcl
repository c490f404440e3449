# div2 block testbench

# Ring with its loads and the counter, enable raised partway through. The
# bias generator's preset is high, so its filters are bypassed, and their
# capacitors start at the oscillator bench's settled levels, which include
# the idle second pump that this deck leaves out.
proc div2_ring_deck {setup band vd common nsel enable_at stop} {
    set deck [deck_head $setup "* div2 on the ring, band $band"]
    append deck [band_levels $band] [code_levels nsel $nsel] [held_control $common $vd]
    append deck "xvco vcp vcn band0 band1 band2 preset ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vbn_fast vbn_slow vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vcmref vdd 0 vco
rpreset preset vdd 1k
xloads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd 0 ring_loads
[driven enable [rising $enable_at]]cspinep clkp 0 40f
cspinen clkn 0 40f
xcounter half nsel0 nsel1 nsel2 fb vdd 0 tspc_div
cfeedback fb 0 {cscale*1.5f}
[filter_start $common $vd][bias_filter_start xvco [bias_filter_levels $setup $band $vd $common] [dict get $setup vdd]].tran 1p $stop 0 2p
"
    return $deck
}

# Ring edges from the start up to the divider's first edge. That edge is
# looked for from the start itself, not 0.1 ns later as the counts are,
# because above 8 GHz 0.1 ns is most of a ring period and skipping it can
# drop the first edge and count three ring edges before a working divider.
proc div2_lead {ring_edges divider_edges start} {
    set first [lindex [measure::after_time $divider_edges $start] 0]
    if {$first eq ""} {
        error "div2_lead: no divider edge after [format %.4g $start] s"
    }
    if {$first == $start} {
        return 0
    }
    return [measure::edge_counts $ring_edges [list $start $first]]
}

# Divide ratio of the ring-driven divider and the buffer's levels
proc div2_ring_case {setup band vd common nsel} {
    set start 5e-9
    set enable_at 8.5e-9
    set stop 13e-9
    set name div2_ring_b${band}_[format %+.3f $vd]
    set table [run_spice $setup $name [div2_ring_deck $setup $band $vd $common $nsel $enable_at $stop] \
        "v(ph0p) v(ph0n) v(half) v(fb) v(clkp) v(clkn)"]
    set times [dict get $table time]
    set vdd [dict get $setup vdd]

    # Measure the ring on its own differential output, whose frequency can
    # still drift while the bias settles
    set difference [lmap p [dict get $table v(ph0p)] m [dict get $table v(ph0n)] {expr {$p - $m}}]
    set ring_edges [measure::after_time [measure::crossings $times $difference 0.0 rise] $start]

    # Start where every ring period stays within 5 % of the last, because the
    # ring takes up to 6 ns to reach its amplitude at ss, -40 C
    set periods [measure::period_ratios $ring_edges [expr {[lindex $ring_edges end] - [lindex $ring_edges end-1]}]]
    set steady [measure::settled_from $periods 1.0 0.05]
    if {$steady < 0 || [llength $ring_edges] - $steady < 8} {
        error "div2 ring band $band: the ring never settles after [format %.1f [expr {$start * 1e9}]] ns"
    }
    set ring_edges [lrange $ring_edges $steady end]
    set start [lindex $ring_edges 0]
    set ring [measure::frequency $times $difference 0.0 $start]
    lassign [measure::level_range $times [dict get $table v(ph0p)] $start $stop] plus_low plus_high
    lassign [measure::level_range $times [dict get $table v(ph0n)] $start $stop] minus_low minus_high

    # Count ring periods in every divider period
    set edges [measure::after_time [measure::crossings $times [dict get $table v(half)] [expr {$vdd / 2}] rise] [expr {$start + 0.1e-9}]]
    set edges [lmap edge $edges {if {$edge < [lindex $ring_edges end]} {set edge} else continue}]
    if {[llength $edges] < 4} {
        puts stderr [format "div2 ring band %d vd %+.3f: ring %.3f GHz, only %d divider edges" $band $vd [expr {$ring / 1e9}] [llength $edges]]
        return [dict create ring $ring divides 0]
    }
    set counts [measure::edge_counts $ring_edges $edges]

    # Take the ring's slowest and fastest period over the divider's span
    set span [lmap edge $ring_edges {if {$edge >= [lindex $edges 0] && $edge <= [lindex $edges end]} {set edge} else continue}]
    set ring_periods [measure::period_ratios $span 1.0]
    set slowest [expr {1.0 / [measure::worst_max $ring_periods]}]
    set fastest [expr {1.0 / [measure::worst_min $ring_periods]}]
    set divides [expr {[measure::settled_from $counts 2 0.5] == 0}]

    # Fail a divider that stays silent for the first ring periods
    set lead [div2_lead $ring_edges [measure::crossings $times [dict get $table v(half)] [expr {$vdd / 2}] rise] $start]
    if {$lead > 2} {set divides 0}

    # Check the buffer holds low before enable and toggles after it
    lassign [measure::level_range $times [dict get $table v(clkp)] 2e-9 [expr {$enable_at - 0.1e-9}]] - held_p
    lassign [measure::level_range $times [dict get $table v(clkn)] 2e-9 [expr {$enable_at - 0.1e-9}]] - held_n
    set after [expr {$enable_at + 1e-9}]
    set buffer [measure::frequency $times [dict get $table v(clkp)] [expr {$vdd / 2}] $after]
    lassign [measure::level_range $times [dict get $table v(clkp)] $after $stop] clock_low clock_high

    puts stderr [format "div2 ring band %d vd %+.3f: ring %.3f to %.3f GHz, taps %.3f to %.3f and %.3f to %.3f V, %d divider periods of %s ring periods (%s)" \
        $band $vd [expr {$slowest / 1e9}] [expr {$fastest / 1e9}] $plus_low $plus_high $minus_low $minus_high \
        [llength $counts] [join [lsort -unique $counts] " or "] [expr {$divides ? "divides" : "fails"}]]
    puts stderr [format "outbuf on the ring: held at %.3f and %.3f V before enable, then %.3f GHz from %.3f to %.3f V" \
        $held_p $held_n [expr {$buffer / 1e9}] $clock_low $clock_high]
    return [dict create ring $ring slowest $slowest fastest $fastest divides $divides held [expr {max($held_p, $held_n)}] buffer $buffer]
}

# Divider driven at the ring's levels behind 1 kohm; mode sine, apart or equal
proc div2_driven_case {setup frequency swing mode} {
    set vdd [dict get $setup vdd]
    set period [expr {1.0 / $frequency}]
    set start 1.5e-9
    set stop [expr {$start + 32 * $period}]
    set step [expr {min($period / 50.0, 2e-12)}]
    set common [expr {$vdd - $swing / 2.0}]
    set amplitude [expr {$mode eq "sine" ? $swing / 2.0 : 0.0}]
    set offset [expr {$mode eq "apart" ? $swing / 2.0 : 0.0}]
    set deck [deck_head $setup "* div2 driven at [format %.2f [expr {$frequency / 1e9}]] GHz"]
    append deck "
vlevel level 0 pwl(0 0 1n $common)
vdrivep sourcep level sin($offset $amplitude $frequency 1n 0 0)
vdriven sourcen level sin([expr {-$offset}] $amplitude $frequency 1n 0 180)
rdrivep sourcep inp 1k
rdriven sourcen inn 1k
xdivider inp inn half vbias vdd 0 div2
rbias vbias 0 1meg
vcounter vcount 0 pwl(0 0 1n {vdd})
xcounter half 0 0 0 fb vcount 0 tspc_div
cfeedback fb 0 {cscale*1.5f}
.tran $step $stop 0 $step
"
    set name div2_${mode}_[format %.2f [expr {$frequency / 1e9}]]_[format %.2f $swing]
    set table [run_spice $setup $name $deck "v(half) i(vsupply)"]
    set times [dict get $table time]
    set edges [measure::after_time [measure::crossings $times [dict get $table v(half)] [expr {$vdd / 2}] rise] [expr {$start + 8 * $period}]]
    set power [measure::power $times [dict get $table i(vsupply)] $vdd [expr {$start + 8 * $period}] $stop]
    if {$mode ne "sine"} {
        return [dict create toggles [llength $edges] power $power]
    }
    set divides 0
    if {[llength $edges] >= 4} {
        set ratios [measure::period_ratios $edges $period]
        set divides [expr {[measure::settled_from $ratios 2.0 0.1] == 0}]
    }
    return [dict create divides $divides power $power]
}

# Bench div2_block: the ring's own waveform at both band ends, then a driven sweep
proc bench_div2_block {} {
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    puts stderr "div2 block bench at $label"
    set common [lindex [vco_point $setup 0 0.0] 2]
    set lowest ""
    set highest ""
    set failures 0
    foreach {band vd nsel} {0 -0.12 0 7 0.12 4} {
        set result [div2_ring_case $setup $band $vd $common $nsel]
        if {![dict get $result divides]} {
            incr failures
            continue
        }
        set slowest [dict get $result slowest]
        set fastest [dict get $result fastest]
        if {$lowest eq "" || $slowest < $lowest} {set lowest $slowest}
        if {$highest eq "" || $fastest > $highest} {set highest $fastest}
        if {[dict get $result held] > 0.1 * [dict get $setup vdd]} {
            puts stderr "outbuf output rose while enable was low"
            incr failures
        }
    }
    if {$lowest ne ""} {
        puts stderr [format "div2 on the ring at %s: divides from %.3f to %.3f GHz" $label [expr {$lowest / 1e9}] [expr {$highest / 1e9}]]
        measure::figure ring_low_ghz [expr {$lowest / 1e9}]
        measure::figure ring_high_ghz [expr {$highest / 1e9}]
    }

    # Sweep the driven input at the narrowest and widest ring swing
    set frequencies {1.0e9 1.5e9 2.0e9 3.0e9 4.5e9 6.0e9 7.0e9 8.4e9 10.0e9 12.0e9}
    foreach swing {0.15 0.35} {
        set passing {}
        foreach frequency $frequencies {
            set result [div2_driven_case $setup $frequency $swing sine]
            puts stderr [format "div2 driven, swing %.2f V, %.2f GHz: %s, %.0f uW" $swing [expr {$frequency / 1e9}] \
                [expr {[dict get $result divides] ? "divides" : "fails"}] [expr {[dict get $result power] * 1e6}]]
            if {[dict get $result divides]} {lappend passing $frequency}
        }

        # Take the unbroken passing range around 2 to 7 GHz
        set low ""
        set high ""
        set inside 1
        foreach frequency $frequencies {
            set passes [expr {$frequency in $passing}]
            if {$frequency >= 2.0e9 && $frequency <= 7.0e9 && !$passes} {set inside 0}
        }
        if {$inside} {
            set low 2.0e9
            set high 7.0e9
            foreach frequency [lsort -real -decreasing $frequencies] {
                if {$frequency < 2.0e9} {
                    if {$frequency in $passing} {set low $frequency} else break
                }
            }
            foreach frequency $frequencies {
                if {$frequency > 7.0e9} {
                    if {$frequency in $passing} {set high $frequency} else break
                }
            }
            puts stderr [format "div2 driven at swing %.2f V: divides at every step from %.2f to %.2f GHz (sweep 1 to 12 GHz)" $swing [expr {$low / 1e9}] [expr {$high / 1e9}]]
            set millivolts [format %.0f [expr {$swing * 1e3}]]
            measure::figure driven_low_ghz_${millivolts}mv [expr {$low / 1e9}]
            measure::figure driven_high_ghz_${millivolts}mv [expr {$high / 1e9}]
        } else {
            puts stderr [format "div2 driven at swing %.2f V: fails inside 2 to 7 GHz" $swing]
            incr failures
        }
    }

    # Hold the inputs still and look for self-oscillation
    foreach mode {apart equal} {
        set result [div2_driven_case $setup 4.5e9 0.25 $mode]
        puts stderr "div2 with inputs held $mode: [dict get $result toggles] output edges"
        measure::figure held_${mode}_edges [dict get $result toggles]
        if {[dict get $result toggles] > 1} {incr failures}
    }
    puts stderr "div2 block bench at $label: $failures failures"
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}
