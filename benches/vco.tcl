# Oscillator bench

# Settling time of a warm start before a figure is taken. At band 0 at ss
# the replica servo takes until about 8 ns to bring the vbp filter
# capacitor back within 0.1 mV after the supply ramp disturbs it.
set vco_settle 10e-9

# Settling time of a steady start, which begins at the operating point with
# the supply at its level. At ss the frequency taken from 0.5 ns after the
# kick agrees within 0.01 % with that taken from 3 ns, in bands 0, 5 and 7.
set vco_steady_settle 1e-9

# Largest change of the mean period between the halves of a measured window
set vco_drift_limit 1e-3

# A three-bit code as supply-tied levels through 1 kohm
proc code_levels {name code} {
    set text ""
    foreach bit {0 1 2} {
        set level [expr {($code >> $bit) & 1 ? "vdd" : "0"}]
        append text "r$name$bit $name$bit $level 1k\n"
    }
    return $text
}

proc band_levels {band} {
    return [code_levels band $band]
}

# Filter started at a control voltage about its common mode
proc filter_start {common vd} {
    return ".ic v(vcp)=[expr {$common + $vd / 2.0}] v(vcn)=[expr {$common - $vd / 2.0}]\n"
}

# Control voltage over a run, vcp - vcn
proc filter_difference {table} {
    return [lmap p [dict get $table v(vcp)] n [dict get $table v(vcn)] {expr {$p - $n}}]
}

# Filter held at a control voltage through 100 ohm a side, or ramped up
# from 0 V with the supply
proc held_control {common vd {ramp 0}} {
    set plus [expr {$common + $vd / 2.0}]
    set minus [expr {$common - $vd / 2.0}]
    if {$ramp} {
        set plus "pwl(0 0 1n $plus)"
        set minus "pwl(0 0 1n $minus)"
    }
    return "vcontrolp cpdrive 0 $plus
vcontroln cndrive 0 $minus
rcontrolp cpdrive vcp 100
rcontroln cndrive vcn 100
xfilter vcp vcn dumpp dumpn vcmref 0 vbn_cp1 vdd 0 lpf
"
}

# Second pump's inputs held idle, up or down through 1 kohm
proc pump_levels {state} {
    switch -- $state {
        idle {set levels {up 0 upb vdd dn 0 dnb vdd}}
        up {set levels {up vdd upb 0 dn 0 dnb vdd}}
        dn {set levels {up 0 upb vdd dn vdd dnb 0}}
        default {error "pump state must be idle, up or dn, got \"$state\""}
    }
    set text ""
    foreach {node level} $levels {
        append text "r$node $node $level 1k\n"
    }
    return $text
}

# Oscillator deck with its real loads; supply overrides the corner's vdd.
# A cold start ramps the control with the supply, presets no node and skips
# the operating point. The bias generator's preset is held high, so its bias
# filters are bypassed as while the band is searched: every run here that
# takes a frequency, a swing or a DC line value (the band table, pushing,
# the ISF and the common-mode probe of the jitter bench) depends on that.
# A warm start ramps the supply and presets the filter capacitors to their
# settled levels; extra holds deck lines of the run that move those levels,
# such as a probe current into the mirror diodes. A steady start holds the
# supply at its level, so the run begins at the operating point with every
# bias line and filter capacitor settled, and a charge kick across the
# first stage's outputs starts the ring from its balanced state.
proc vco_deck {setup band vd common stop step {supply ""} {pump idle} {start warm} {extra ""}} {
    if {$start ni {warm cold steady}} {
        error "start must be warm, cold or steady, got \"$start\""
    }
    set cold [expr {$start eq "cold"}]
    set deck [deck_head $setup "* Quasip oscillator point"]
    if {$start eq "steady"} {
        if {![regsub {vsupply vdd 0 pwl\(0 0 1n \{vdd\}\)} $deck "vsupply vdd 0 {vdd}" deck]} {
            error "vco_deck: the deck head has no supply ramp to replace"
        }
    }
    if {$supply ne ""} {
        append deck ".param vdd=$supply\n"
    }
    append deck [band_levels $band] [held_control $common $vd $cold]
    append deck "xvco vcp vcn band0 band1 band2 preset ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vbn_fast vbn_slow vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vcmref vddring 0 vco
vring vddring vdd 0
rpreset preset vdd 1k
xpump2 up upb dn dnb vdd vdd vbn_fast vbn_slow vbn_slow vbn_fast vbn_cp2 vbp_cp2 vdd 0 cp
[pump_levels $pump]xloads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd 0 ring_loads
renable enable vdd 1k
cspinep clkp 0 40f
cspinen clkn 0 40f
xcounter half 0 0 0 fb vdd 0 tspc_div
$extra"
    if {$cold} {
        if {![regsub {\nxvco (.*) vco\n} $deck "\nxvco \\1 kick sense vco_kick\n" deck]} {
            error "vco_deck: no oscillator instance to bring the kick line out of"
        }
        append deck [vco_kick_level] [zero_current_hold]
        append deck ".tran 1p $stop 0 $step uic\n"
    } elseif {$start eq "steady"} {
        # Shunt every node with 1 Gohm, because without it the operating
        # point fails at every point tried at ff and at some at tt, stuck on
        # the MOS capacitors' internal nodes. It still fails at about one
        # point in 24, which vco_run then takes from a warm start. The shunts
        # raise the frequency by about 0.03 %. The kick is a stimulus of 1.5 fC.
        append deck ".option rshunt=1e9\n"
        append deck "istart ph0n ph0p pulse(0 100u 0 5p 5p 10p)\n"
        append deck [filter_start $common $vd] ".tran 1p $stop 0 $step\n"
    } else {
        set levels [bias_filter_levels $setup $band $vd $common $supply $pump $extra]
        append deck [filter_start $common $vd] [bias_filter_start xvco $levels [expr {$supply eq "" ? [dict get $setup vdd] : $supply}]]
        append deck ".tran 1p $stop 0 $step\n"
    }
    return $deck
}

# Settled voltages on both sides of the bias generator's filters at a band
# and control, from an operating point of the generator with the ring's
# load on its lines, the second pump on its diodes and the run's extra deck
# lines, with the preset high (bypassed, as in the search) or low (filters
# in, as in lock). The capacitors charge for several nanoseconds after
# power-up, longer than an oscillator run settles for, so every warm start
# presets them. Each set of conditions runs once.
set bias_filter_cache [dict create]
proc bias_filter_levels {setup band vd common {supply ""} {pump idle} {extra ""} {preset high}} {
    global bias_filter_cache
    if {$preset ni {high low}} {
        error "bias_filter_levels: preset must be high or low, got \"$preset\""
    }
    set key [list [dict get $setup dir] $band $vd $common $supply $pump $extra $preset]
    if {[dict exists $bias_filter_cache $key]} {
        return [dict get $bias_filter_cache $key]
    }
    set deck [jitter_head $setup "* Quasip bias filter levels"]
    if {$supply ne ""} {
        append deck ".param vdd=$supply\n"
    }
    append deck [band_levels $band]
    append deck "vholdp vcp 0 [expr {$common + $vd / 2.0}]
vholdn vcn 0 [expr {$common - $vd / 2.0}]
xbias vcp vcn vbn_fast vbn_slow vbn_cons vbp vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vbp1 vbp2 band0 band1 band2 preset kick sense vcmref vdd 0 biasgen
xstart kick sense vdd 0 startup
[expr {$preset eq "high" ? "rpreset preset vdd 1k" : "vpreset preset 0 0"}]
[ring_bias_load $setup]xpump2 up upb dn dnb vdd vdd vbn_fast vbn_slow vbn_slow vbn_fast vbn_cp2 vbp_cp2 vdd 0 cp
[pump_levels $pump]$extra"
    set name bias_levels[dict size $bias_filter_cache]
    set path [file join [dict get $setup dir] $name.txt]
    file delete -force $path
    jitter_spice $setup $name [jitter_nodeset $setup $name $deck 60e-9 [expr {$preset eq "low" ? "preset" : ""}]] \
        "op\nwrdata $path v(vbp) v(xbias.vbp_servo) v(vbn_cons) v(xbias.cons_diode) v(xbias.consx)\n"
    set values [jitter_op_values $path]
    set levels [dict create vbp [dict get $values v(vbp)] vbp_servo [dict get $values v(xbias.vbp_servo)] \
        vbn_cons [dict get $values v(vbn_cons)] cons_diode [dict get $values v(xbias.cons_diode)] \
        consx [dict get $values v(xbias.consx)]]
    dict set bias_filter_cache $key $levels
    return $levels
}

# Initial conditions of the bias filters of an oscillator instance, on
# both sides of each bypass, so that no charge moves through a closed
# bypass at the start. The supply ramps from 0 V, so the vbp side, whose
# capacitors are referred to vdd, starts at its level less the supply and
# reaches the level with it.
proc bias_filter_start {instance levels vdd} {
    set text ".ic"
    foreach {node level} [list $instance.vbp vbp $instance.xbias.vbp_servo vbp_servo] {
        append text [format " v(%s)=%.6g" $node [expr {[dict get $levels $level] - $vdd}]]
    }
    foreach {node level} [list $instance.vbn_cons vbn_cons $instance.xbias.cons_diode cons_diode $instance.xbias.consx consx] {
        append text [format " v(%s)=%.6g" $node [dict get $levels $level]]
    }
    return "$text\n"
}

# Copy of the oscillator level with its kick and sense lines brought out as
# ports, so that the cold start can hold the bias in its zero-current state
proc vco_kick_level {} {
    global root
    set handle [open [file join $root spice vco.spice]]
    set text [read $handle]
    close $handle
    if {![regexp {(?n)^\.subckt vco (.*(?:\n\+.*)*)\n((?:.*\n)*?)\.ends vco} $text -> ports body]} {
        error "vco_kick_level: spice/vco.spice has no subckt vco"
    }
    foreach line {kick sense} {
        if {![regexp "\\m$line\\M" $body]} {
            error "vco_kick_level: the oscillator level has no $line line"
        }
    }
    return ".subckt vco_kick $ports kick sense\n$body.ends vco_kick\n"
}

# Devices that tie the PMOS gate line to the supply and the sense line to
# ground through the ramp and let go at 3 ns, so the start-up cell must pull
# the bias out of its zero-current state. They are a stimulus, each driven
# through 1 kohm with a 20 ps edge, and each overpowers the one-fin start-up
# switch.
proc zero_current_hold {} {
    return "nholdkick kick holdlow vdd vdd pmos_rvt l=40n nfin=8
nholdsense sense holdhigh 0 0 nmos_rvt l=40n nfin=8
vholdlow holdlowdrive 0 pwl(0 0 3n 0 3.02n {vdd})
vholdhigh holdhighdrive 0 pwl(0 0 1n {vdd} 3n {vdd} 3.02n 0)
rholdlow holdlowdrive holdlow 1k
rholdhigh holdhighdrive holdhigh 1k
"
}

# Oscillator run with stop counted from a steady start; run_spice repeats
# it at a smaller step if the time step collapses. Where the operating point
# fails, the run is made from a warm start instead, longer by the difference
# in settling time, and its table is shifted by that difference so that the
# caller's window holds the same settled time. Start steady refuses that
# fallback and start warm takes it at once, for runs whose figures are
# compared with each other.
proc vco_run {setup name band vd common stop {supply ""} {pump idle} {start auto} {probed 0}} {
    global vco_settle vco_steady_settle
    if {$start ni {auto steady warm}} {
        error "vco_run: start must be auto, steady or warm, got \"$start\""
    }
    set vectors "v(ph0p) v(ph0n) v(vcmref) i(vring)"
    if {$probed} {
        append vectors " [probe_vectors]"
    }
    if {$start ne "warm"} {
        set deck [vco_deck $setup $band $vd $common $stop 4p $supply $pump steady]
        if {$probed} {set deck [probe_deck $setup $deck]}
        if {![catch {run_spice $setup $name $deck $vectors} table options]} {
            return $table
        }
        set log [file join [dict get $setup dir] $name.log]
        if {$start eq "steady" || ![file exists $log] || ![op_failed $log]} {
            return -options $options $table
        }
    }
    set extra [expr {$vco_settle - $vco_steady_settle}]
    if {$start eq "auto"} {
        puts stderr [format "%s: no operating point at full supply, rerun from the supply ramp for %.3g ns more" \
            $name [expr {$extra * 1e9}]]
    }
    set deck [vco_deck $setup $band $vd $common [expr {$stop + $extra}] 4p $supply $pump warm]
    if {$probed} {set deck [probe_deck $setup $deck]}
    return [vco_shift [run_spice $setup ${name}_ramp $deck $vectors] $extra]
}

# Meters of the probed copies: in stage 0 the drivers of outn and bufn, so
# that each meter carries the current into its node's gates, capacitors and
# wire, and the three tails; in the bias generator the steering pair's
# current into the band slices and the diodes of the share mirrors and of
# the unit current
set probe_stage_meters {
    {out outn node {Nld2 Nlb2 Nla2 Nlc2 Nf1 Ns1}}
    {buf bufn node {Nbd2 Nbb2 Nba2 Nbc2 Nc1}}
    {tail_fast vss source Ntf}
    {tail_slow vss source Nts}
    {tail_buffer vss source Ntc}
}
set probe_bias_meters {
    {band ib source {Nsf Nss}}
    {mirror_fast vss source Ndf}
    {mirror_slow vss source Nds}
    {mirror_buffer vss source Ndcons}
    {unit vss source Nsd}
}

# Probed copies of stage 0 and the bias generator, and an oscillator level
# that uses them, written from the netlist under test for each corner
set probe_cache [dict create]
proc probe_cells {setup} {
    global root probe_cache probe_stage_meters probe_bias_meters
    set netlist [dict get $setup netlist]
    if {[dict exists $probe_cache $netlist]} {
        return [dict get $probe_cache $netlist]
    }
    set cells [measure::read_text netlist $netlist]
    set level [measure::read_text netlist [file join $root spice vco.spice]]
    set text "* Probed copies: every meter is a 0 V source\n"
    append text [measure::probe_subckt $cells vco_stage vco_stage_probe $probe_stage_meters]
    append text [measure::probe_subckt $cells biasgen biasgen_probe $probe_bias_meters]
    append text [measure::swap_cells $level vco vco_probe {xstage0 vco_stage_probe xbias biasgen_probe}]
    dict set probe_cache $netlist $text
    return $text
}

# Oscillator deck with the probed level in place of the plain one
proc probe_deck {setup deck} {
    if {![regsub {\nxvco ([^\n]*) vco\n} $deck "\nxvco \\1 vco_probe\n" deck]} {
        error "probe_deck: the deck has no oscillator instance xvco"
    }
    return "$deck[probe_cells $setup]"
}

# Vectors of the probed copies
proc probe_vectors {} {
    global probe_stage_meters probe_bias_meters
    set vectors "v(ph3p) v(ph3n) v(xvco.xstage0.bufp) v(xvco.xstage0.bufn) v(vdd)
        v(xvco.xbias.vlowref) v(xvco.xbias.ib) v(xvco.xbias.pfast) v(xvco.xbias.pslow)"
    foreach meter $probe_stage_meters {
        append vectors " i(v.xvco.xstage0.v[lindex $meter 0])"
    }
    foreach meter $probe_bias_meters {
        append vectors " i(v.xvco.xbias.v[lindex $meter 0])"
    }
    return [join [regexp -all -inline {\S+} $vectors]]
}

# Table with its first stretch of time dropped and the rest moved back by it
proc vco_shift {table extra} {
    if {$extra == 0} {
        return $table
    }
    set times [dict get $table time]
    set first [lsearch -bisect -real $times $extra]
    if {$first < 0 || [lindex $times $first] < $extra} {incr first}
    set shifted [dict create]
    dict for {vector values} $table {
        set values [lrange $values $first end]
        if {$vector eq "time"} {
            set values [lmap time $values {expr {$time - $extra}}]
        }
        dict set shifted $vector $values
    }
    return $shifted
}

# Frequency of the ring over the whole periods after a time, refused where
# its period still moves
proc vco_frequency {what times difference from} {
    global vco_drift_limit
    set frequency [measure::frequency $times $difference 0.0 $from]
    set drift [measure::period_drift $times $difference 0.0 $from]
    if {abs($drift) > $vco_drift_limit} {
        error [format "%s: the period moves by %+.3f %% over the measured window, not settled" \
            $what [expr {100.0 * $drift}]]
    }
    return $frequency
}

# Oscillator with its real loads at one band and control voltage. Each set
# of conditions runs once in a bench.
set vco_point_cache [dict create]
proc vco_point {setup band vd {common 0.457} {pump idle}} {
    global vco_steady_settle vco_point_cache
    set key [list $setup $band $vd $common $pump]
    if {[dict exists $vco_point_cache $key]} {
        return [dict get $vco_point_cache $key]
    }
    set name vco_b${band}_[format %+.3f $vd][expr {$pump eq "idle" ? "" : "_$pump"}]

    # Measure over 2 ns, or over 4 ns where the ring gives fewer than three
    # rising edges in 2 ns, as band 0 at Vd = -0.12 V does at 1.1 GHz with
    # ff transistors and capacitors and resistors at +20 %
    foreach window {2e-9 4e-9} suffix {"" _long} {
        set table [vco_run $setup $name$suffix $band $vd $common [expr {$vco_steady_settle + $window}] "" $pump]
        set times [dict get $table time]
        set plus [dict get $table v(ph0p)]
        set minus [dict get $table v(ph0n)]
        set difference {}
        foreach p $plus m $minus {lappend difference [expr {$p - $m}]}
        set rises [measure::after_time [measure::crossings $times $difference 0.0 rise] $vco_steady_settle]
        if {[llength $rises] >= 3} break
        puts stderr "$name: [llength $rises] rising edges in [expr {$window * 1e9}] ns, so the point runs for longer"
    }
    set frequency [vco_frequency $name $times $difference $vco_steady_settle]
    set swing [measure::swing $times $plus $minus $vco_steady_settle]
    set reference [lindex [dict get $table v(vcmref)] end]
    # Average the ring and bias current as the power drawn at 1 V
    set current [measure::power $times [dict get $table i(vring)] 1.0 $vco_steady_settle]
    puts stderr [format "vco band %d vd %+.3f V: %.3f GHz, swing %.3f V, ring and bias %.0f uA" \
        $band $vd [expr {$frequency / 1e9}] $swing [expr {$current * 1e6}]]
    set result [list $frequency $swing $reference $current]
    dict set vco_point_cache $key $result
    return $result
}

# Oscillator started from the supply ramp with every node discharged. The
# bias settling time comes from the ring and bias current averaged over
# each ring period, and the start-up cell's residual current is taken over
# the final window as a share of the unit current, read from the voltage
# across Rref and Rref's value in the netlist under test.
proc vco_start {setup band vd common stop window} {
    set name vco_start_b${band}_[format %+.3f $vd]
    set vectors "v(ph0p) v(ph0n) v(vcmref) i(vring) v(vdd) v(vcp) v(vcn) v(sense) v(kick)
        v(xvco.xbias.vlowref) i(v.xvco.vstartsupply) i(v.xvco.vstartkick)"
    set vectors [regexp -all -inline {\S+} $vectors]

    # Retry a collapsed time step here, because run_spice reruns only a .tran without uic
    set dir [dict get $setup dir]
    foreach scale {1.0 0.75 0.6 0.5} {
        set step [format %.3gp [expr {4.0 * $scale}]]
        set run [expr {$scale == 1.0 ? $name : "${name}_[string map {. _} $step]"}]
        set deck [vco_deck $setup $band $vd $common $stop $step "" idle cold]
        if {![catch {run_spice $setup $run $deck $vectors {}} table]} {
            break
        }
        set log [file join $dir $run.log]
        if {$scale == 0.5 || ![file exists $log] || ![collapsed $log]} {
            error $table
        }
        puts stderr "$run: time step collapsed at a $step maximum step, rerun at a smaller step"
    }

    # Check the start from zero
    set first {}
    foreach vector $vectors {
        if {[string match v(*) $vector]} {
            dict set first $vector [lindex [dict get $table $vector] 0]
        }
    }
    set times [dict get $table time]
    measure::check_cold_start $deck [file join $dir $run.log] [lindex $times 0] $first

    # Settle the ring and bias current, drawn current positive
    set current [lmap value [dict get $table i(vring)] {expr {-$value}}]
    set difference [lmap p [dict get $table v(ph0p)] m [dict get $table v(ph0n)] {expr {$p - $m}}]
    set periods [measure::period_means $times $current $difference 0.0]
    if {[catch {measure::settle_time $periods 0.01 [measure::spice_value $window]} settle]} {
        error "vco start-up at [dict get $setup name]: the ring and bias current has not settled in $stop: $settle"
    }
    set settle_ns [expr {[dict get $settle time] * 1e9}]

    # Unit current and start-up current over the final window
    set to [lindex $times end]
    set from [expr {$to - [measure::spice_value $window]}]
    set netlist [open [dict get $setup netlist]]
    set text [read $netlist]
    close $netlist
    set rref [measure::element_value $text biasgen rref [dict create rscale [dict get $setup rscale]]]
    set drop [lmap high [dict get $table v(vdd)] low [dict get $table v(xvco.xbias.vlowref)] {expr {$high - $low}}]
    set unit [expr {[measure::window_mean $times $drop $from $to] / $rref}]
    set supply [measure::window_mean $times [dict get $table i(v.xvco.vstartsupply)] $from $to]
    set kick [measure::window_mean $times [dict get $table i(v.xvco.vstartkick)] $from $to]
    set share [expr {100.0 * (abs($supply) + abs($kick)) / $unit}]
    set reference [lindex [dict get $table v(vcmref)] end]

    puts stderr [format "vco start-up band %d vd %+.3f V: ring and bias %.1f uA settled to 1 %% at %.2f ns (spread %.3f %%, drift %+.3f %% over the last %s)" \
        $band $vd [expr {[dict get $settle final] * 1e6}] $settle_ns \
        [expr {100.0 * [dict get $settle spread]}] [expr {100.0 * [dict get $settle drift]}] $window]
    puts stderr [format "vco start-up: Iu %.3f uA (Rref %.4g ohm), start-up supply %.4g nA and kick %.4g nA, %.3f %% of Iu" \
        [expr {$unit * 1e6}] $rref [expr {$supply * 1e9}] [expr {$kick * 1e9}] $share]
    return [dict create settle_ns $settle_ns startup_pct $share unit $unit reference $reference]
}

# Bench vco: every band over the control range
proc bench_vco {} {
    set setup [corner]

    # The cold start runs 30 ns, because the bias filter capacitors charge
    # through their boosted bypass for about 10 ns after the supply ramp at
    # ss and the last 10 ns must show the current flat
    set start [vco_start $setup 0 0.0 0.457 30n 10n]
    set common [dict get $start reference]
    puts stderr [format "vco common-mode reference %.4f V" $common]
    set controls {-0.12 0.0 0.12}
    set bands {}
    set swings {}
    set table {}
    for {set band 0} {$band < 8} {incr band} {
        set frequencies {}
        foreach vd $controls {
            lassign [vco_point $setup $band $vd $common] frequency swing
            lappend frequencies $frequency
            if {$frequency >= 2.5e9 && $frequency <= 4.5e9} {lappend swings $swing}
        }
        lappend bands [list [measure::worst_min $frequencies] [measure::worst_max $frequencies]]
        lappend table [list $band {*}$frequencies]
    }

    # Log the band table
    puts stderr "vco band table at [dict get $setup name] (GHz): band fmin centre fmax"
    foreach row $table {
        lassign $row band low centre high
        puts stderr [format "  %d %.3f %.3f %.3f" $band [expr {min($low, $high) / 1e9}] \
            [expr {$centre / 1e9}] [expr {max($low, $high) / 1e9}]]
    }

    # Log the largest step between adjacent band centres
    lassign [measure::largest_step [lmap row $table {lindex $row 2}]] step lower
    puts stderr [format "vco largest step between band centres at %s: %.4f, band %d to band %d" \
        [dict get $setup name] $step $lower [expr {$lower + 1}]]

    measure::figure fmin_ghz [expr {[lindex $bands 0 0] / 1e9}]
    measure::figure fmax_ghz [expr {[lindex $bands end 1] / 1e9}]
    measure::figure overlap_pct [measure::band_overlap $bands]
    if {[llength $swings] == 0} {error "no sweep point fell between 2.5 and 4.5 GHz"}
    measure::figure swing_var_pct [measure::swing_variation $swings]
    measure::figure centre_low_ghz [expr {[lindex $table 0 2] / 1e9}]
    measure::figure centre_high_ghz [expr {[lindex $table end 2] / 1e9}]
    measure::figure largest_step $step
    measure::figure bias_settle_ns [dict get $start settle_ns]
    measure::figure startup_current_pct [dict get $start startup_pct]
}

# Window of the drift runs after the steady start's settling, long enough
# for three whole edges of every node at band 0 cold
set drift_window 3e-9

# Vector of a probed run's table
proc probe_vector {table name} {
    if {![dict exists $table $name]} {
        error "the probed run's table has no vector $name"
    }
    return [dict get $table $name]
}

# One fixed band at zero control in the probed oscillator: frequency,
# currents, swings, edge charges and crossing delays of stage 0 and the
# bias generator over the whole periods after the settling time
proc drift_point {setup band common} {
    global vco_steady_settle drift_window
    set name drift_b$band
    set table [vco_run $setup $name $band 0.0 $common [expr {$vco_steady_settle + $drift_window}] "" idle auto 1]
    set point [drift_measure $name $table]
    puts stderr [format "drift band %d: %.4f GHz, tails %.1f + %.1f uA, buffer tail %.1f uA, Iu %.1f uA, buffer %.3f V and %.2f fC, output %.3f V and %.2f fC" \
        $band [expr {[dict get $point frequency] / 1e9}] [expr {[dict get $point tail_fast] * 1e6}] [expr {[dict get $point tail_slow] * 1e6}] \
        [expr {[dict get $point tail_buffer] * 1e6}] [expr {[dict get $point unit] * 1e6}] \
        [dict get $point buf_swing] [expr {[dict get $point buf_charge] * 1e15}] \
        [dict get $point out_swing] [expr {[dict get $point out_charge] * 1e15}]]
    return $point
}

# Figures of one probed drift run from its table
proc drift_measure {name table} {
    global vco_steady_settle
    set times [probe_vector $table time]
    set stage xvco.xstage0
    set bias xvco.xbias
    set ph0p [probe_vector $table v(ph0p)]
    set ph0n [probe_vector $table v(ph0n)]
    set bufp [probe_vector $table v($stage.bufp)]
    set bufn [probe_vector $table v($stage.bufn)]
    set output [lmap p $ph0p n $ph0n {expr {$p - $n}}]
    set buffer [lmap p $bufp n $bufn {expr {$p - $n}}]
    set input [lmap p [probe_vector $table v(ph3p)] n [probe_vector $table v(ph3n)] {expr {$n - $p}}]

    # Average over the whole periods
    set frequency [vco_frequency $name $times $output $vco_steady_settle]
    set rises [measure::after_time [measure::crossings $times $output 0.0 rise] $vco_steady_settle]
    set from [lindex $rises 0]
    set to [lindex $rises end]
    set point [dict create frequency $frequency]
    foreach {key vector} [list tail_fast i(v.$stage.vtail_fast) tail_slow i(v.$stage.vtail_slow) \
            tail_buffer i(v.$stage.vtail_buffer) band i(v.$bias.vband) mirror_fast i(v.$bias.vmirror_fast) \
            mirror_slow i(v.$bias.vmirror_slow) mirror_buffer i(v.$bias.vmirror_buffer) unit i(v.$bias.vunit)] {
        dict set point $key [measure::window_mean $times [probe_vector $table $vector] $from $to]
    }
    set drop [lmap high [probe_vector $table v(vdd)] low [probe_vector $table v($bias.vlowref)] {expr {$high - $low}}]
    dict set point dc_swing [measure::window_mean $times $drop $from $to]

    # Take the swings at speed, edge charges and crossing delays
    dict set point out_swing [expr {([measure::node_swing $times $ph0p $from] + [measure::node_swing $times $ph0n $from]) / 2.0}]
    dict set point buf_swing [expr {([measure::node_swing $times $bufp $from] + [measure::node_swing $times $bufn $from]) / 2.0}]
    dict set point out_charge [measure::edge_charge $times $ph0n [probe_vector $table i(v.$stage.vout)] $from]
    dict set point buf_charge [measure::edge_charge $times $bufn [probe_vector $table i(v.$stage.vbuf)] $from]
    dict set point buf_delay [measure::crossing_delay $times $input $buffer $from]
    dict set point stage_delay [measure::crossing_delay $times $input $output $from]
    foreach key {tail_fast tail_slow tail_buffer band mirror_fast mirror_slow mirror_buffer unit out_charge buf_charge} {
        if {[dict get $point $key] <= 0} {
            error [format "%s: %s is %.4g, not positive" $name $key [dict get $point $key]]
        }
    }
    return $point
}

# Share of the stage delay that passes before the buffer crosses, taken as
# at most the whole delay
proc drift_buffer_share {point} {
    return [expr {min(1.0, [dict get $point buf_delay] / [dict get $point stage_delay])}]
}

# Splits of the frequency ratio between two points of one band: the
# buffer node, the output node, and both with the buffer's share of the
# stage delay, averaged over the two points, as the buffer's weight
proc drift_splits {reference point} {
    set nodes {}
    foreach {node current swing charge} {buffer tail_buffer buf_swing buf_charge output tails out_swing out_charge} {
        set states {}
        foreach state [list $reference $point] {
            dict set state tails [expr {[dict get $state tail_fast] + [dict get $state tail_slow]}]
            lappend states [dict create current [dict get $state $current] swing [dict get $state $swing] \
                charge [dict get $state $charge]]
        }
        dict set nodes $node [measure::ratio_split {*}$states]
    }
    set weight [expr {([drift_buffer_share $reference] + [drift_buffer_share $point]) / 2.0}]
    dict set nodes both [measure::weighted_split [list [dict get $nodes buffer] [dict get $nodes output]] \
        [list $weight [expr {1.0 - $weight}]]]
    dict set nodes weight $weight
    return $nodes
}

# Bench drift: fixed bands and zero control at tt process and 0.70 V over
# temperature, with the frequency ratios split into their terms
proc bench_drift {} {
    global env root
    set bands {0 4 7}
    set temperatures {-40 25 125}
    set base [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build run drift]}]
    if {[catch {exec git -C $root describe --always --dirty --abbrev=7} commit]} {
        error "drift: cannot name the commit under test: $commit"
    }
    set env(SIGNOFF_CORNER) tt
    set env(SIGNOFF_VDD) 0.70
    set results {}
    foreach temperature $temperatures {
        set env(SIGNOFF_TEMP) $temperature
        set env(SIGNOFF_DIR) [file join $base t$temperature]
        set setup [corner]

        # Take the common mode at this temperature, as the filter's feedback would
        set common [lindex [vco_point $setup [lindex $bands 0] 0.0] 2]
        foreach band $bands {
            dict set results $band $temperature [drift_point $setup $band $common]
        }
    }
    set folder [expr {[string first $root $base] == 0 ? [string range $base [expr {[string length $root] + 1}] end] : [file tail $base]}]
    set page [drift_page $results $bands $temperatures $commit $folder]
    set handle [open [file join $root doc results drift.md] w]
    puts $handle [dict get $page text]
    close $handle
    measure::figure drift_pct [dict get $page worst]
}

# Drift page from the points of every band and temperature
proc drift_page {results bands temperatures commit folder} {
    set lines [list "# Frequency drift over temperature" "" \
        "This page is generated by `make drift` (bench_drift in `benches/vco.tcl`) on commit $commit. It runs the oscillator with its bias generator and real loads from the schematic (exported leaves with 0.15 fF on every net) at tt process, 0.70 V, a fixed band code and zero differential control, with the control common mode taken from the common-mode reference at each temperature. Stage 0 and the bias generator are probed copies, written from the exported cells for each run, in which every ammeter is a 0 V source, so every figure below, the frequency among them, is that of the probed ring. Decks and logs are in `$folder`. Do not edit this page by hand." ""]

    # Tabulate the frequency and drift
    lappend lines "## Frequency" "" "| Band | -40 C (GHz) | 25 C (GHz) | 125 C (GHz) | Drift (%) |" "|---|---|---|---|---|"
    set worst 0.0
    foreach band $bands {
        set frequencies [lmap temperature $temperatures {dict get $results $band $temperature frequency}]
        set drift [measure::drift [dict get $results $band 25 frequency] $frequencies]
        set worst [expr {max($worst, $drift)}]
        lappend lines [format "| %d | %.3f | %.3f | %.3f | %.1f |" $band \
            {*}[lmap frequency $frequencies {expr {$frequency / 1e9}}] $drift]
        puts stderr [format "drift band %d: %.1f %%" $band $drift]
    }
    lappend lines "" "Drift is the spread of the three frequencies as a share of the 25 C frequency. The limit is 5 %. The worst band here gives [format %.1f $worst] %." ""

    # List the currents and their chain of ratios
    lappend lines "## Currents" "" \
        "The tails are those of stage 0: the fast path's `Ntf`, the slow path's `Nts` and the constant-delay buffer's `Ntc`. The band current flows from the steering pair into the band slices, the mirror diodes are `Ndf`, `Nds` and `Ndcons`, and Iu is the current of the unit diode `Nsd`, which the reference resistor sets. Every current is the mean over the whole periods of the run." "" \
        "| Band | Temperature (C) | Ntf (uA) | Nts (uA) | Ntf + Nts (uA) | Ntc (uA) | Iu (uA) | Band current (uA) | Ndf (uA) | Nds (uA) | Ndcons (uA) |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach band $bands {
        foreach temperature $temperatures {
            set point [dict get $results $band $temperature]
            set values [lmap key {tail_fast tail_slow tails tail_buffer unit band mirror_fast mirror_slow mirror_buffer} {
                expr {1e6 * ($key eq "tails" ? [dict get $point tail_fast] + [dict get $point tail_slow] : [dict get $point $key])}
            }]
            lappend lines [format "| %d | %d | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f | %.1f |" $band $temperature {*}$values]
        }
    }
    lappend lines "" "The chain of current ratios shows where the ring current's change comes from: the band slices against Iu, the two mirror diodes of the stage's tails against the band current, and the tails against those diodes, with the buffer's diode and tail beside them. The last row of each band is the ratio of 125 C to -40 C." "" \
        "| Band | Temperature (C) | Band / Iu | (Ndf + Nds) / band | (Ntf + Nts) / (Ndf + Nds) | (Ntf + Nts) / Iu | Ndcons / band | Ntc / Ndcons |" \
        "|---|---|---|---|---|---|---|---|"
    foreach band $bands {
        set chains {}
        foreach temperature $temperatures {
            set point [dict get $results $band $temperature]
            set tails [expr {[dict get $point tail_fast] + [dict get $point tail_slow]}]
            set mirrors [expr {[dict get $point mirror_fast] + [dict get $point mirror_slow]}]
            set chain [list [expr {[dict get $point band] / [dict get $point unit]}] [expr {$mirrors / [dict get $point band]}] \
                [expr {$tails / $mirrors}] [expr {$tails / [dict get $point unit]}] \
                [expr {[dict get $point mirror_buffer] / [dict get $point band]}] \
                [expr {[dict get $point tail_buffer] / [dict get $point mirror_buffer]}]]
            dict set chains $temperature $chain
            lappend lines [format "| %d | %d | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $band $temperature {*}$chain]
        }
        set ratios [lmap hot [dict get $chains 125] cold [dict get $chains -40] {expr {$hot / $cold}}]
        lappend lines [format "| %d | 125 / -40 | %.3f | %.3f | %.3f | %.3f | %.3f | %.3f |" $band {*}$ratios]
    }
    lappend lines ""

    # List the swings and charges
    lappend lines "## Swing and charge" "" \
        "The DC swing is the one that the replica sets, vdd less `vlowref`, which is Iu times the reference resistor. The swings at speed are peak to peak and single-ended, the mean of the two outputs of stage 0 (`ph0p`, `ph0n`) and of its two buffer outputs (`bufp`, `bufn`). The charge of a node is the current of its drivers (the loads and the pair drains on `ph0n`, the loads and `Nc1` on `bufn`) integrated over a rising edge, from the node's lowest point to its next highest, and averaged over the edges. It is the charge that the drivers put into everything else on the node (the gates it drives, its MOS capacitor and its wire), so the drivers' own drain and gate capacitance is counted in their current. The capacitance is that charge over the swing at speed. The buffer's share is the time from the stage input's zero crossing to the buffer's, over the stage delay from the input's crossing to the output's." "" \
        "| Band | Temperature (C) | DC swing (V) | Output swing (V) | Buffer swing (V) | Output charge (fC) | Buffer charge (fC) | Output capacitance (fF) | Buffer capacitance (fF) | Stage delay (ps) | Buffer's share |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    foreach band $bands {
        foreach temperature $temperatures {
            set point [dict get $results $band $temperature]
            lappend lines [format "| %d | %d | %.3f | %.3f | %.3f | %.2f | %.2f | %.1f | %.1f | %.2f | %.3f |" $band $temperature \
                [dict get $point dc_swing] [dict get $point out_swing] [dict get $point buf_swing] \
                [expr {[dict get $point out_charge] * 1e15}] [expr {[dict get $point buf_charge] * 1e15}] \
                [expr {[dict get $point out_charge] / [dict get $point out_swing] * 1e15}] \
                [expr {[dict get $point buf_charge] / [dict get $point buf_swing] * 1e15}] \
                [expr {[dict get $point stage_delay] * 1e12}] \
                [expr {[dict get $point buf_delay] / [dict get $point stage_delay]}]]
        }
    }
    lappend lines ""

    # Split the frequency ratios
    lappend lines "## Split of the frequency ratio" "" \
        "A node that a current I charges through a swing V on a capacitance C takes a time that goes as C V / I, so the ratio of two frequencies splits into a current term (the ratio of the currents), a swing term (the inverse ratio of the swings at speed) and a capacitance term (the inverse ratio of the capacitances), whose product is the inverse ratio of the edge charges times the ratio of the currents. The buffer node is charged by `Ntc`, the output node by `Ntf` and `Nts`. The row for both nodes takes the geometric mean of the two nodes' terms, weighted by the buffer's share of the stage delay (averaged over the two temperatures, and at most 1) and the output's share, the rest. The split agrees when its product lies within 2 % of the frequency ratio." "" \
        "| Band | Ratio | Node | Weight | Current term | Swing term | Capacitance term | Product | Frequency ratio | Product / ratio - 1 (%) | Within 2 % |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"
    set agreed [dict create buffer 0 output 0 both 0]
    set misses [dict create buffer 0.0 output 0.0 both 0.0]
    set count 0
    set largest {}
    foreach band $bands {
        set reference [dict get $results $band -40]
        foreach temperature {25 125} {
            set point [dict get $results $band $temperature]
            set splits [drift_splits $reference $point]
            set ratio [expr {[dict get $point frequency] / [dict get $reference frequency]}]
            set weight [dict get $splits weight]
            incr count
            foreach node {buffer output both} label {"buffer" "output" "both"} node_weight [list 1 1 $weight] {
                set split [dict get $splits $node]
                set miss [expr {100.0 * ([dict get $split product] / $ratio - 1.0)}]
                set within [expr {abs($miss) <= 2.0}]
                if {$within} {dict incr agreed $node}
                if {abs($miss) >= abs([dict get $misses $node])} {
                    dict set misses $node $miss
                    dict set largest $node [list $band $temperature]
                }
                lappend lines [format "| %d | %d / -40 | %s | %s | %.4f | %.4f | %.4f | %.4f | %.4f | %+.1f | %s |" \
                    $band $temperature $label [expr {$node eq "both" ? [format %.3f $node_weight] : ""}] \
                    [dict get $split current] [dict get $split swing] [dict get $split capacitance] \
                    [dict get $split product] $ratio $miss [expr {$within ? "yes" : "no"}]]
                if {$node eq "both" && $temperature == 125} {
                    dict set terms $band [dict create current [dict get $split current] swing [dict get $split swing] \
                        capacitance [dict get $split capacitance]]
                }
            }
        }
    }
    lappend lines ""

    # State the closure and the largest term
    set summary {}
    foreach node {both buffer output} label {"The split of both nodes" "The buffer node alone" "The output node alone"} {
        lassign [dict get $largest $node] band temperature
        lappend summary [format "%s agrees within 2 %% in %d of %d ratios, and its largest miss is %+.1f %% (band %d, %d C against -40 C)." \
            $label [dict get $agreed $node] $count [dict get $misses $node] $band $temperature]
    }
    set closing {}
    foreach node {both buffer output} label {"both nodes" "the buffer node" "the output node"} {
        if {[dict get $agreed $node] == $count} {lappend closing $label}
    }
    if {[llength $closing] == 0} {
        lappend summary "No split on this page closes within 2 % in every band."
    } else {
        lappend summary "The split of [join $closing { and of }] closes within 2 % in every band."
    }
    set terms_text {}
    set drops [lmap band $bands {
        expr {100.0 * (1.0 - [dict get $results $band 125 buf_swing] / [dict get $results $band -40 buf_swing])}
    }]
    lappend terms_text [format "From -40 C to 125 C the replica's DC swing falls by %.1f %%, while the buffer's swing at speed falls by %.1f to %.1f %% over these bands." \
        [expr {100.0 * (1.0 - [dict get $results [lindex $bands 0] 125 dc_swing] / [dict get $results [lindex $bands 0] -40 dc_swing])}] \
        [tcl::mathfunc::min {*}$drops] [tcl::mathfunc::max {*}$drops]]
    foreach band $bands {
        set sizes [dict create]
        dict for {term value} [dict get $terms $band] {
            dict set sizes $term [expr {abs(log($value))}]
        }
        set order [lsort -real -decreasing -stride 2 -index 1 $sizes]
        set values [dict get $terms $band]
        lappend terms_text [format "In band %d, from -40 C to 125 C, the %s term is the largest (%.3f), then the %s term (%.3f) and the %s term (%.3f)." \
            $band [lindex $order 0] [dict get $values [lindex $order 0]] [lindex $order 2] [dict get $values [lindex $order 2]] \
            [lindex $order 4] [dict get $values [lindex $order 4]]]
    }
    lappend lines [join $summary " "] "" [join $terms_text " "]
    return [dict create text [join $lines \n] worst $worst]
}
