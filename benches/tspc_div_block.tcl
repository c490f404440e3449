# tspc_div block testbench

# Counters, each clocked through its own copy of the div2 output stage and
# started from its own state on q0 to q4. The run skips the operating point
# (uic), because it does not converge with the dynamic nodes held, so the
# precharged nodes and the clock path get their clock-low levels as well.
proc tspc_deck {setup selects states frequency stop} {
    set period [expr {1.0 / $frequency}]
    set step [expr {min($period / 50.0, 4e-12)}]
    set deck [deck_head $setup "* tspc_div at [format %.2f [expr {$frequency / 1e9}]] GHz"]

    # Power the counters at full supply from the start, so that the start states hold
    append deck "
vcounter vcount 0 {vdd}
vclock clocksource 0 pulse(0 {vdd} 0.3n 20p 20p [expr {$period / 2.0 - 20e-12}] $period)
"
    set index 0
    foreach nsel $selects state $states {
        foreach bit {0 1 2} {
            set level [expr {($nsel >> $bit) & 1 ? "vcount" : "0"}]
            append deck "rnsel${index}_$bit nsel${index}_$bit $level 1k\n"
        }
        append deck "rclock$index clocksource clock$index 1k
Nclockp$index clockb$index clock$index vcount vcount pmos_slvt l=20n nfin=2
Nclockn$index clockb$index clock$index 0 0 nmos_slvt l=20n nfin=1
Nbufferp$index in$index clockb$index vcount vcount pmos_slvt l=20n nfin=3
Nbuffern$index in$index clockb$index 0 0 nmos_slvt l=20n nfin=2
xcounter$index in$index nsel${index}_0 nsel${index}_1 nsel${index}_2 out$index vcount 0 tspc_div
cfeedback$index out$index 0 {cscale*1.5f}
"
        set vdd [dict get $setup vdd]
        set conditions [list "v(clockb$index)=$vdd" "v(in$index)=0"]
        for {set bit 0} {$bit < 5} {incr bit} {
            lappend conditions "v(xcounter$index.q$bit)=[expr {($state >> $bit) & 1 ? $vdd : 0}]"
            lappend conditions "v(xcounter$index.b$bit)=$vdd"
        }
        append deck ".ic [join $conditions]\n"
        incr index
    }
    append deck ".tran $step $stop 0 $step uic\n"
    return $deck
}

# Periods until each counter holds its ratio; -1 where it never does
proc tspc_settling {setup name selects states frequency} {
    set period [expr {1.0 / $frequency}]
    set longest [expr {5 + [measure::worst_max $selects]}]
    set stop [expr {0.3e-9 + (5 * $longest + 2) * $period}]
    set vectors [lmap index [lsearch -all $selects *] {string cat "v(out$index)"}]
    set table [run_spice $setup $name [tspc_deck $setup $selects $states $frequency $stop] [join $vectors]]
    set times [dict get $table time]
    set half [expr {[dict get $setup vdd] / 2.0}]
    set results {}
    set index 0
    foreach nsel $selects {
        set ratio [expr {5 + $nsel}]
        set edges [measure::crossings $times [dict get $table v(out$index)] $half rise]
        set settled -1
        if {[llength $edges] >= 3} {
            set ratios [measure::period_ratios $edges $period]
            set settled [measure::settled_from $ratios $ratio 0.1]

            # Ask for at least two good periods after settling
            if {$settled >= 0 && [llength $ratios] - $settled < 2} {set settled -1}
        }
        lappend results $settled
        incr index
    }
    return $results
}

# Output periods a counter may take to settle
set tspc_allowed 3

# Counter's top input frequency
proc tspc_top_frequency {} {
    global env
    return [expr {[info exists env(QUASIP_COUNTER_GHZ)] ? $env(QUASIP_COUNTER_GHZ) * 1e9 : 3.5e9}]
}

# Bench tspc_div_block: every start state, then the speed sweep
proc bench_tspc_div_block {} {
    global tspc_allowed
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    set frequency [tspc_top_frequency]
    set allowed $tspc_allowed
    set failures 0
    puts stderr "tspc_div block bench at $label"

    # Start from all 32 states of the five flip-flops, one select a run
    set states {}
    for {set state 0} {$state < 32} {incr state} {lappend states $state}
    foreach nsel {0 1 2 3 4} {
        set selects [lrepeat 32 $nsel]
        set results [tspc_settling $setup tspc_states_nsel$nsel $selects $states $frequency]
        set worst 0
        set missed {}
        foreach state $states settled $results {
            if {$settled < 0 || $settled > $allowed} {
                lappend missed [format %05b $state]
            } elseif {$settled > $worst} {
                set worst $settled
            }
        }
        if {[llength $missed] > 0} {
            puts stderr [format "tspc_div nsel %d at %.2f GHz: no steady divide by %d from states %s" $nsel [expr {$frequency / 1e9}] [expr {5 + $nsel}] [join $missed]]
            incr failures [llength $missed]
        } else {
            puts stderr [format "tspc_div nsel %d at %.2f GHz: divides by %d from all 32 states, at the latest after %d output periods" $nsel [expr {$frequency / 1e9}] [expr {5 + $nsel}] $worst]
        }
    }

    incr failures [tspc_sweep $setup $frequency $allowed]
    puts stderr "tspc_div block bench at $label: $failures failures"
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}

# Clock sweep from state 0, every select in one run; a select that fails at
# or below the counter's top frequency is a failure
proc tspc_sweep {setup frequency allowed} {
    set failures 0
    set top 0.0
    set unbroken 1
    foreach sweep {0.75e9 3.5e9 5.0e9 7.0e9 9.0e9} {
        set results [tspc_settling $setup tspc_speed_[format %.2f [expr {$sweep / 1e9}]] {0 1 2 3 4} {0 0 0 0 0} $sweep]
        set text {}
        foreach nsel {0 1 2 3 4} settled $results {
            lappend text [expr {$settled >= 0 && $settled <= $allowed ? "/[expr {5 + $nsel}] ok" : "/[expr {5 + $nsel}] fails"}]
        }
        puts stderr [format "tspc_div at %.2f GHz: %s" [expr {$sweep / 1e9}] [join $text {, }]]
        if {[string match "*fails*" $text]} {
            set unbroken 0
            if {$sweep <= $frequency} {incr failures}
        } elseif {$unbroken} {
            set top $sweep
        }
    }
    measure::figure top_ghz [expr {$top / 1e9}]
    return $failures
}

# Bench tspc_div_sweep: the clock sweep alone, the counter's short check
proc bench_tspc_div_sweep {} {
    global tspc_allowed
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    puts stderr "tspc_div sweep bench at $label"
    set failures [tspc_sweep $setup [tspc_top_frequency] $tspc_allowed]
    puts stderr "tspc_div sweep bench at $label: $failures failures"
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}
