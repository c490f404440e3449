# Whole-loop bench

# Lock bounds over the judging window
# longest: the most cycles of a whole transistor run that fit 30 minutes;
# beyond that the settling run (behavioural oscillator and dividers, up to
# settling_longest cycles) and a short transistor run started at the lock
# point serve in its place
proc lock_rules {} {
    return [dict create window 20 spread 4e-12 drift 1e-12 step 30e-12 longest 60 frequency 0.1e6 probes 4 \
        drift_margin 0.75 settling_longest 200 short 10]
}

# Probes that correct the control to the loop's own lock point, then the
# run, all at one maximum step; a collapsed time step is returned as an
# error starting with "collapsed:". The lock point is taken again at the
# first probe's control and common mode, and again whenever a probe moves
# the control by more than half a millivolt, because the pumps' offset moves
# with both. Returns the run's table, the probe's frequency error and the
# lock point that the run started from. With fixed the run has that many
# cycles, else as many as the model plans.
proc loop_runs {setup ndiv band kv lock rules scale {fixed ""}} {
    set half [expr {[dict get $setup vdd] / 2.0}]
    set tag [expr {$scale == 1.0 ? "" : "_step[format %.2f $scale]"}]
    set vd [dict get $lock vd]
    set common [dict get $lock common]
    for {set attempt 1} {1} {incr attempt} {
        set table [loop_spice $setup loop_probe$attempt$tag [loop_deck $setup $ndiv $band $vd $common 1 1 16e-9 $scale] \
            "v(fb) v(xpll.ph0p) v(xpll.ph0n) v(xpll.xvco.vbp) v(xpll.xvco.vbn_cons)"]
        set frequency [ring_frequency $table 8e-9]
        if {$attempt == 1 || abs($vd - [dict get $lock vd]) > 0.5e-3} {
            set lock [lock_point $setup $band $common $vd [dict get $lock parameters]]
        }
        set target [expr {$ndiv * 250e6 - [dict get $lock shift]}]
        set miss [expr {$frequency - $target}]
        puts stderr [format "loop probe %d: vd %+.4f V gives %.4f GHz, %+.2f MHz from the lock point" \
            $attempt $vd [expr {$frequency / 1e9}] [expr {$miss / 1e6}]]
        if {abs($miss) <= [dict get $rules frequency] || $attempt == [dict get $rules probes]} {
            break
        }
        # Newton's step on the oscillator's gain, then the secant of the
        # last two probes, which holds the tuning curve's bend
        set gain $kv
        if {$attempt > 1 && $vd != $previous_vd} {
            set secant [expr {($miss - $previous_miss) / ($vd - $previous_vd)}]
            if {$secant * $kv > 0.0} {
                set gain $secant
            }
        }
        set previous_vd $vd
        set previous_miss $miss
        set vd [expr {$vd - $miss / $gain}]
    }
    set frequency_error [expr {$frequency - $ndiv * 250e6}]
    puts stderr [format "loop start: frequency error %+.4f MHz from N f_ref" [expr {$frequency_error / 1e6}]]

    # The bias filters' lines, through their bypass, over the last probe's
    # second half: the levels that the run's lines are held to
    set levels [dict create]
    foreach line {vbp vbn_cons} {
        dict set levels $line [measure::window_mean [dict get $table time] [dict get $table v(xpll.xvco.$line)] 8e-9 16e-9]
    }
    set edges [measure::after_time [measure::crossings [dict get $table time] [dict get $table v(fb)] $half rise] 12e-9]
    if {[llength $edges] < 1} {error "the divider gave no edge in the probe run"}
    set first [lindex $edges 0]

    # Plan the run from the model's response to this start: the step away
    # from the static offset
    set final [dict get $lock final]
    set start [expr {[dict get $rules step] + $final}]
    if {$fixed eq ""} {
        set longest [dict get $rules longest]
        if {[catch {planned_cycles [dict get $lock parameters_file] $start $frequency_error $final $rules $longest} cycles]} {
            if {![string match "the model does not settle*" $cycles]} {
                return -code error -errorinfo $::errorInfo $cycles
            }
            # The probes' frequency error can carry a start that the model
            # settles just within the longest run beyond it; the run then
            # takes that many cycles and is judged on its own
            puts stderr "loop plan: from this start the model does not settle within $longest reference cycles, so the run takes $longest"
            set cycles $longest
        }
        puts stderr "loop plan: $cycles reference cycles from the model's response"
    } else {
        set cycles $fixed
        puts stderr "loop plan: $cycles reference cycles, started at the lock point"
    }

    # Start the reference that far ahead of a divider edge
    set enable_at [expr {$first - 0.5e-9}]
    set ref_delay [expr {$first - $start - 10e-12}]
    set stop [expr {$ref_delay + $cycles * 4e-9 + 1e-9}]
    set started [clock seconds]
    set table [loop_spice $setup loop_n$ndiv$tag \
        [loop_deck $setup $ndiv $band $vd $common $enable_at $ref_delay $stop $scale] \
        "v(ref) v(fb) v(vcp) v(vcn) i(vsupply) v(xpll.xvco.vbp) v(xpll.xvco.vbn_cons)"]
    puts stderr "loop run took [expr {[clock seconds] - $started}] s for $cycles cycles"
    dict set lock levels $levels
    return [list $table $frequency_error $lock]
}


# The loop's lock point at a control voltage and filter common mode: the
# pumps' static offset there, from the pump bench, and the frequency that
# the second pump's pulses add in lock. The second pump moves, on average,
# the current that the pump bench measured at that offset beyond what it
# moves idle, and raises the output frequency by df/dI times that. Its own
# balance need not lie at zero phase, so this is measured rather than taken
# as Icp2 times the offset's share of a cycle, and the model takes the
# balance at which its pump, with Icp2, moves the same current at the
# offset. Writes the model's parameter file.
proc lock_point {setup band common vd parameters} {
    set static [pfdcp_offset_at $setup [pfdcp_netlist $setup ""] $band {-20e-12 20e-12} $common $vd]
    set final [dict get $static offset]
    lassign [dict get $static phases] early late
    lassign [dict get $static moved] moved_early moved_late
    set moved [expr {[measure::interpolate $early $moved_early $late $moved_late $final] / 8e-9}]
    set shift [expr {[dict get $parameters dfdi_hz_per_a] * $moved}]
    dict set parameters offset_s $final
    dict set parameters balance2_s [expr {$final - $moved * 4e-9 / [dict get $parameters icp2_a]}]
    puts stderr [format "lock point at vd %+.4f V and common mode %.4f V: pumps' static offset %+.2f ps, the second pump moves %+.4g A beyond idle there (balance at %+.2f ps), so the ring sits %.3f MHz below the target" \
        $vd $common [expr {$final * 1e12}] $moved [expr {[dict get $parameters balance2_s] * 1e12}] [expr {$shift / 1e6}]]
    set path [write_parameters [file join [dict get $setup dir] loop_model.txt] $parameters]
    return [dict create vd $vd common $common final $final shift $shift parameters $parameters parameters_file $path]
}

# One run with no retry of its own; a collapse is reported to the caller
proc loop_spice {setup name deck vectors} {
    if {[catch {run_spice $setup $name $deck $vectors {}} table]} {
        set log [file join [dict get $setup dir] $name.log]
        if {[file exists $log] && [collapsed $log]} {
            error "collapsed: the time step of $name collapsed"
        }
        return -code error -errorinfo $::errorInfo $table
    }
    return $table
}

# Whole transistor loop deck. The run starts in ACQUIRING with the preset
# low and the bias generator's preset high, as the logic holds them until it
# claims lock, so the bias filters are bypassed; both sides of each filter
# start at the levels that the bias generator settles to with its preset
# high at the same band and control, and the boosted servo takes them from
# there to the switching ring's levels within a few nanoseconds.
proc loop_deck {setup ndiv band vd common enable_at ref_delay stop {scale 1.0}} {
    set select [expr {$ndiv / 2 - 5}]
    set levels [bias_filter_levels $setup $band $vd $common]
    set deck [deck_head $setup "* Quasip loop at N = $ndiv"]
    append deck [band_levels $band] [code_levels nsel $select]
    append deck "
vreference refsource 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
rreference refsource ref 1k
[driven enable [rising $enable_at]]rpreset preset 0 1k
xpll ref enable preset bias_preset nsel0 nsel1 nsel2 band0 band1 band2 clkp clkn fb vcp vcn vdd 0 quasip_pll
rbiaspreset bias_preset vdd 1k
cspinep clkp 0 40f
cspinen clkn 0 40f
[filter_start $common $vd][bias_filter_start xpll.xvco $levels [dict get $setup vdd]].tran 2p $stop 0 [format %.3gp [expr {$scale * 1e12 / (50.0 * 4.5e9)}]]
"
    return $deck
}

# Ring frequency over a window of a run
proc ring_frequency {table from} {
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(xpll.ph0p)] m [dict get $table v(xpll.ph0n)] {expr {$p - $m}}]
    return [measure::frequency $times $difference 0.0 $from]
}

# Cycles the transistor run needs: the fewest after which the model's own
# last window stays within half the spread bound of its final value and
# drifts by at most the drift margin's share of the drift bound, so the run
# has margin
proc planned_cycles {parameters_file step frequency_error final rules longest} {
    set response [model_step $parameters_file $step $frequency_error $longest]
    set window [dict get $rules window]
    for {set cycles $window} {$cycles <= $longest} {incr cycles} {
        set span [lrange $response [expr {$cycles - $window}] [expr {$cycles - 1}]]
        set largest [tcl::mathfunc::max {*}[lmap offset $span {expr {abs($offset - $final)}}]]
        if {$largest <= [dict get $rules spread] / 2.0 && abs([measure::trend $span]) <= [dict get $rules drift] * [dict get $rules drift_margin]} {
            return $cycles
        }
    }
    error "the model does not settle within $longest reference cycles"
}

# Model offsets at each reference edge, in seconds
proc model_step {parameters_file step frequency_error cycles} {
    global root
    set python [model_python]
    set command [list env PYTHONPATH=$root $python -m model step $parameters_file \
        --phase-ps [expr {$step * 1e12}] --freq-hz $frequency_error --cycles $cycles]
    if {[catch {exec {*}$command 2>@1} output]} {
        error "model step failed: $output"
    }
    set offsets {}
    foreach line [split $output \n] {
        if {[regexp {^(\d+)\s+(\S+)$} [string trim $line] -> cycle value]} {
            if {$cycle != [llength $offsets] + 1} {
                error "model step printed cycle $cycle out of order"
            }
            lappend offsets [expr {$value * 1e-12}]
        }
    }
    if {[llength $offsets] != $cycles} {
        error "model step gave [llength $offsets] offsets for $cycles cycles"
    }
    return $offsets
}

# Bench loop: preset near lock, a phase error, then settle
proc bench_loop {} {
    global env
    if {![info exists env(SIGNOFF_NDIV)]} {error "SIGNOFF_NDIV is not set"}
    set ndiv [measure::ndiv_setting $env(SIGNOFF_NDIV)]
    set setup [corner]
    set dir [dict get $setup dir]
    set rules [lock_rules]
    set half [expr {[dict get $setup vdd] / 2.0}]

    # Measure the loop's parameters at this corner
    set common [common_reference $setup]
    set parameters [loop_parameters $setup $ndiv $common]
    bias_figures $setup $parameters $common ""
    set band [dict get $parameters band]
    set vd [dict get $parameters vd]
    set kv [dict get $parameters kv_hz_per_v]

    # The lock point at the oscillator bench's control and common mode,
    # from which the model plans
    set lock [lock_point $setup $band $common $vd $parameters]
    set final [dict get $lock final]
    set shift [dict get $lock shift]

    # Plan from a start exactly at the lock point first: a corner whose
    # model settles within the longest whole transistor run takes that run,
    # and one that needs more takes the settling run and the short run
    set step [expr {[dict get $rules step] + $final}]
    set cycles [planned_cycles [dict get $lock parameters_file] $step [expr {-$shift}] $final $rules \
        [dict get $rules settling_longest]]
    puts stderr "loop: the model needs $cycles reference cycles from the lock point"
    set whole [expr {$cycles <= [dict get $rules longest]}]

    # Start the filter at the common mode that the pumps settle to in lock,
    # because that loop takes up to 170 cycles from power-up at ss
    dict set lock common [lock_common $setup $band $final $vd $common 800e-9]

    if {$whole} {
        puts stderr "loop: one whole transistor run"
        lassign [transistor_run $setup $ndiv $band $kv $lock $rules ""] table frequency_error lock
        set edges [run_edges $table $half loop]
        bias_filter_drift $table $edges loop [dict get $lock levels]
        set status [judge_window $edges [dict get $rules window] $rules loop]
        measure::figure locked [dict get $status locked]
        if {[dict get $status static_phase] ne ""} {
            measure::figure static_phase_ps [expr {[dict get $status static_phase] * 1e12}]
        }
        measure::figure power_mw [window_power $setup $table $edges [dict get $rules window]]
        measure::figure step_error_pct [step_error $dir loop [dict get $lock parameters_file] $edges $frequency_error]
        return
    }

    # Two runs in place of one over 30 minutes. The settling run keeps the
    # detector, both pumps, the filter and the bias generator as transistors,
    # with the oscillator and dividers behavioural and fitted to this corner's
    # oscillator bench; the short run is the whole transistor loop for ten
    # reference cycles from the lock point, which must keep its count and
    # correct its offset. Each figure names its run.
    puts stderr "loop: $cycles cycles do not fit a whole transistor run of [dict get $rules longest], so the settling run and the short transistor run serve"
    set settling [settling_run $setup $ndiv $parameters [dict get $lock common] $step $final $shift $cycles]
    set status [judge_window $settling [dict get $rules window] $rules settling]
    if {[dict get $status static_phase] ne ""} {
        measure::figure static_phase_ps [expr {[dict get $status static_phase] * 1e12}]
    }
    measure::figure settling_locked [dict get $status locked]
    measure::figure settling_cycles $cycles
    measure::figure settling_step_error_pct [step_error $dir settling [dict get $lock parameters_file] $settling [expr {-$shift}]]

    set short [dict get $rules short]
    lassign [transistor_run $setup $ndiv $band $kv $lock $rules $short] table frequency_error lock
    set final [dict get $lock final]
    set edges [run_edges $table $half short]
    bias_filter_drift $table $edges short [dict get $lock levels]
    set counts [measure::lock_status [dict get $edges ref] [dict get $edges fb] $short \
        [dict get $rules spread] [dict get $rules drift]]
    set offsets [lmap offset [measure::edge_offsets [dict get $edges ref] [dict get $edges fb]] {expr {$offset - $final}}]
    set corrected [measure::correction_check $offsets [dict get $counts count_ref] [dict get $counts count_fb]]
    puts stderr [format "short run: %d ref and %d fb edges over its last %d cycles, offset from the lock point %+.2f ps first and %+.2f ps last, corrected %d" \
        [dict get $counts count_ref] [dict get $counts count_fb] $short \
        [expr {[lindex $offsets 0] * 1e12}] [expr {[lindex $offsets end] * 1e12}] $corrected]
    measure::figure short_corrected $corrected
    measure::figure power_mw [window_power $setup $table $edges $short]
    measure::figure step_error_pct [step_error $dir short [dict get $lock parameters_file] $edges $frequency_error]
    measure::figure locked [expr {[dict get $status locked] && $corrected}]
}

# Filter common mode in lock: the pump bench's blocks with the detector
# running and the feedback edge at the static offset, the filter started at
# the lock's control about the common-mode reference. The common mode loop
# settles over hundreds of nanoseconds at ss, so its final value is
# extrapolated from three samples 180 ns apart at the end of the run.
proc lock_common {setup band phase vd common stop} {
    set netlist [pfdcp_netlist $setup ""]
    set deck [pfdcp_head $setup $netlist "* Quasip filter common mode in lock"]
    append deck [pfdcp_blocks $setup $band 1 1.5e-9]
    set start 2e-9
    set cycles [expr {int(($stop - $start) / 4e-9)}]
    append deck [pfdcp_clock ref $start [lrepeat $cycles 0.0]]
    append deck [pfdcp_clock fb $start [lrepeat $cycles $phase]]
    append deck [driven enable [rising 1.5e-9]]
    append deck "rpreset preset 0 1k\n"
    append deck [filter_start $common $vd]
    append deck ".tran 2p $stop 0 80p\n"
    set table [run_spice $setup lock_common $deck "v(vcp) v(vcn)"]
    set times [dict get $table time]
    set middle [lmap p [dict get $table v(vcp)] n [dict get $table v(vcn)] {expr {($p + $n) / 2.0}}]
    set end [lindex $times end]

    # Average each sample over one reference cycle, so the pulses' ripple cancels
    set samples [lmap back {360e-9 180e-9 4e-9} {
        pfdcp_average $times $middle [expr {$end - $back - 4e-9}] [expr {$end - $back}]
    }]
    set final [measure::settled_value $samples 0.05e-3]
    puts stderr [format "lock common mode: from %.4f V, %.4f, %.4f and %.4f V at the end of %.0f ns, so %.4f V settled; control %+.5f V from %+.5f V" \
        $common {*}$samples [expr {$stop * 1e9}] $final [lindex [filter_difference $table] end] $vd]
    return $final
}

# The transistor loop's probes and run at one maximum step, moving to a
# smaller step when the time step collapses; fixed sets the cycles, else the
# model plans them
proc transistor_run {setup ndiv band kv lock rules fixed} {
    foreach scale {1.0 0.75 0.6 0.5} {
        set outcome [catch {loop_runs $setup $ndiv $band $kv $lock $rules $scale $fixed} result]
        if {$outcome == 0} {
            return $result
        }
        if {![string match "collapsed:*" $result]} {
            return -code error -errorinfo $::errorInfo $result
        }
        puts stderr "loop: [string range $result 11 end], so probe and run again at a smaller step"
    }
    error "the loop's time step collapsed at every maximum step tried"
}

# Reference and feedback edges of a run, each cycle's offset logged
proc run_edges {table half run} {
    set times [dict get $table time]
    set edges [dict create ref [measure::crossings $times [dict get $table v(ref)] $half rise] \
        fb [measure::crossings $times [dict get $table v(fb)] $half rise] times $times]
    set cycle 0
    foreach offset [measure::edge_offsets [dict get $edges ref] [dict get $edges fb]] {
        puts stderr [format "%s cycle %3d: fb - ref %+8.2f ps" $run [incr cycle] [expr {$offset * 1e12}]]
    }
    return $edges
}

# Start and drift of the bias filter lines over a transistor run: their
# mean over its first reference cycle against their levels over the second
# half of the last probe run, which starts the same way, and from there to
# their mean over its last cycle. Half a millivolt on vbp moves the ring by
# about 16 MHz at band 7 at ss, which the loop follows within a run; more
# means that the lines had not settled through the bypass, so the run is
# refused.
set loop_filter_drift_bound 0.5e-3
proc bias_filter_drift {table edges run levels} {
    global loop_filter_drift_bound
    set ref [dict get $edges ref]
    if {[llength $ref] < 3} {
        error "$run: fewer than 3 reference edges, so the bias filters' drift can't be taken"
    }
    set times [dict get $table time]
    set first [list [lindex $ref 0] [lindex $ref 1]]
    set last [list [lindex $ref end-1] [lindex $ref end]]
    foreach line {vbp vbn_cons} {
        set values [dict get $table v(xpll.xvco.$line)]
        set start [expr {[measure::window_mean $times $values {*}$first] - [dict get $levels $line]}]
        set drift [measure::window_drift $times $values $first $last]
        puts stderr [format "%s: %s starts %+.4f mV from its level and moves by %+.4f mV from the first reference cycle to the last" \
            $run $line [expr {$start * 1e3}] [expr {$drift * 1e3}]]
        measure::figure ${run}_start_${line}_mv [expr {$start * 1e3}]
        measure::figure ${run}_drift_${line}_mv [expr {$drift * 1e3}]
        foreach {what value} [list "starts off its level" $start "drifts over the run" $drift] {
            if {abs($value) > $loop_filter_drift_bound} {
                error [format "%s: the bias filter line %s %s by %.3f mV, more than %.1f mV" \
                    $run $line $what [expr {$value * 1e3}] [expr {$loop_filter_drift_bound * 1e3}]]
            }
        }
    }
}

# Lock judged on a run's last window
proc judge_window {edges window rules run} {
    set status [measure::lock_status [dict get $edges ref] [dict get $edges fb] $window \
        [dict get $rules spread] [dict get $rules drift]]
    puts stderr [format "%s window: spread %.2f ps, drift %+.2f ps, counts %d ref %d fb, locked %d" $run \
        [expr {[dict get $status spread] * 1e12}] [expr {[dict get $status drift] * 1e12}] \
        [dict get $status count_ref] [dict get $status count_fb] [dict get $status locked]]
    return $status
}

# Supply power in mW over a run's last cycles
proc window_power {setup table edges cycles} {
    set ref [dict get $edges ref]
    return [expr {[measure::power [dict get $table time] [dict get $table i(vsupply)] [dict get $setup vdd] \
        [lindex $ref end-$cycles] [lindex $ref end]] * 1e3}]
}

# Largest difference between a run's response and the model's from the
# same start, as a share of the start
proc step_error {dir run parameters_file edges frequency_error} {
    set matched [measure::match_edges [dict get $edges ref] [dict get $edges fb]]
    if {[lsearch -exact $matched ""] >= 0} {
        error "$run: a reference edge has no divider edge near it, so the step can't be compared"
    }
    set path [file join $dir ${run}_offsets.txt]
    set handle [open $path w]
    puts $handle [join $matched \n]
    close $handle
    set start [expr {[lindex $matched 0] * 1e12}]
    set figures [run_model compare $parameters_file $path --phase-ps $start --freq-hz $frequency_error]
    puts stderr [format "%s: largest difference from the model %.1f %% of the start" $run [dict get $figures step_error_pct]]
    return [dict get $figures step_error_pct]
}

# Settling run: the detector, both pumps, the filter, the bias generator and
# the ring stages' load on the bias lines as transistors, as in the pump
# bench, with a behavioural oscillator and dividers fitted to this corner's
# oscillator bench. The ring's frequency is the tuning curve at the band (the
# parabola through the three points nearest the operating point) plus df/dI
# times the current that the second pump moves between the mirror diodes
# beyond what it moves idle. Its excess over N f_ref, integrated, is how far
# the feedback edge runs ahead. A probe with the detector held off measures
# the idle current and the control that the filter holds when the detector
# starts, at the lock point's control, as the tuning curve was measured; the
# run then starts with the feedback edge the step behind the reference.
proc settling_run {setup ndiv parameters common step final shift cycles} {
    set half [expr {[dict get $setup vdd] / 2.0}]
    set target [expr {$ndiv * 250e6}]
    set x0 [dict get $parameters vd]
    set tuning [measure::parabola_at [dict get $parameters points] $x0]
    lassign $tuning f0 slope curve
    set vd $x0
    foreach iteration {1 2 3} {
        set u [expr {$vd - $x0}]
        set vd [expr {$vd - ($f0 + $slope * $u + $curve * $u * $u - ($target - $shift)) / ($slope + 2.0 * $curve * $u)}]
    }
    puts stderr [format "settling run: tuning %.4f GHz %+.4g Hz/V %+.4g Hz/V2 about vd %+.4f V, lock point at vd %+.4f V" \
        [expr {$f0 / 1e9}] $slope $curve $x0 $vd]

    set enable_at 12e-9
    set first [expr {$enable_at + 0.5e-9}]
    set ref_delay [expr {$first - $step}]
    set netlist [pfdcp_netlist $setup ""]
    set start $vd
    foreach attempt {1 2 3} {
        set probe [settling_deck $setup $ndiv $parameters $netlist $tuning $common $start 0.0 1.0 $first $ref_delay $enable_at]
        set table [run_spice $setup settling_probe${attempt}_n$ndiv $probe \
            "v(vcp) v(vcn) i(vfastout) i(vfastdump) i(vslowout) i(vslowdump)"]
        set times [dict get $table time]
        set moved [pump2_moved $table]
        set idle [pfdcp_average $times $moved [expr {$enable_at - 3e-9}] $enable_at]
        set held [lindex [filter_difference $table] end]
        puts stderr [format "settling probe %d: from a start at vd %+.5f V the filter holds %+.5f V, and the second pump moves %.4g A idle" \
            $attempt $start $held $idle]
        if {abs($held - $vd) <= 20e-6} {
            break
        }
        set start [expr {$start + $vd - $held}]
    }
    set stop [expr {$ref_delay + $cycles * 4e-9 + 1e-9}]
    set deck [settling_deck $setup $ndiv $parameters $netlist $tuning $common $start $idle $enable_at $first $ref_delay $stop]
    set started [clock seconds]
    set table [run_spice $setup settling_n$ndiv $deck "v(ref) v(fb) v(vcp) v(vcn) v(tau)"]
    puts stderr "settling run took [expr {[clock seconds] - $started}] s for $cycles cycles"
    return [run_edges $table $half settling]
}

# Deck of the settling run, the detector enabled at enable_at
proc settling_deck {setup ndiv parameters netlist tuning common vd idle enable_at first ref_delay stop} {
    lassign $tuning f0 slope curve
    set x0 [dict get $parameters vd]
    set scale [expr {1.0 / ($ndiv * 250e6)}]
    set deck [pfdcp_head $setup $netlist "* Quasip settling run at N = $ndiv: transistor detector, pumps, filter and bias with a behavioural oscillator and dividers"]
    append deck [pfdcp_blocks $setup [dict get $parameters band] 1 $enable_at]
    append deck [format {
* Behavioural oscillator and dividers, for the settling run alone
btau 0 tau i = (time > %.6g) ? 1e-3 * (%.10g + %.10g * (v(vcp) - v(vcn) - %.10g) + %.10g * (v(vcp) - v(vcn) - %.10g) * (v(vcp) - v(vcn) - %.10g) + %.10g * ((i(vslowout) + i(vslowdump) - i(vfastout) - i(vfastdump)) / 2 - %.10g)) : 0
ctau tau 0 1f
rtau tau 0 1e12
bcycle cycle 0 v = 250e6 * (time + v(tau) * 1e-12 - %.10g)
bdivider fbsource 0 v = {vdd} * (min(max((v(cycle) - floor(v(cycle))) / 0.005, 0), 1) - min(max((v(cycle) - floor(v(cycle)) - 0.5) / 0.005, 0), 1))
rdivider fbsource fb 1k
} $enable_at [expr {$f0 * $scale - 1.0}] [expr {$slope * $scale}] $x0 [expr {$curve * $scale}] $x0 $x0 \
        [expr {[dict get $parameters dfdi_hz_per_a] * $scale}] $idle $first]
    append deck "vreference refsource 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
rreference refsource ref 1k
[driven enable [rising $enable_at]]rpreset preset 0 1k
[filter_start $common $vd].ic v(tau)=0
.tran 2p $stop 0 20p
"
    return $deck
}

# The four stages' devices on the bias lines, lumped into one device a line
proc ring_bias_load {setup} {
    set handle [open [dict get $setup netlist]]
    set text [read $handle]
    close $handle
    set lines {vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2}
    set groups [dict create]
    foreach device [measure::gate_devices $text vco_stage $lines] {
        lassign $device gate model length fins
        dict incr groups [list $gate $model $length] [expr {4 * $fins}]
    }
    if {[dict size $groups] == 0} {
        error "vco_stage has no device on the bias lines"
    }
    set deck "* Ring stages' load on the bias lines\n"
    set index 0
    dict for {key fins} $groups {
        lassign $key gate model length
        if {[string match -nocase p* $model]} {
            append deck "nringload[incr index] 0 $gate vdd vdd $model l=$length nfin=$fins\n"
        } else {
            append deck "nringload[incr index] vdd $gate 0 0 $model l=$length nfin=$fins\n"
        }
    }
    return $deck
}
