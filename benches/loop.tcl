# Whole-loop bench

# Lock bounds over the judging window
proc lock_rules {} {
    return [dict create window 20 spread 4e-12 drift 1e-12 step 30e-12 longest 60 frequency 0.1e6 probes 3 \
        drift_margin 0.75]
}

# Probes that correct the control to the loop's own lock point, then the
# planned run, all at one maximum step; a collapsed time step is returned as
# an error starting with "collapsed:". In lock the pumps' pulses are as wide
# as the static offset, and the second pump's pulses raise the frequency by
# shift on average, so the lock point's control sits that much lower.
proc loop_runs {setup ndiv band vd kv common parameters_file final shift rules scale} {
    set target [expr {$ndiv * 250e6 - $shift}]
    set half [expr {[dict get $setup vdd] / 2.0}]
    set tag [expr {$scale == 1.0 ? "" : "_step[format %.2f $scale]"}]
    for {set attempt 1} {1} {incr attempt} {
        set table [loop_spice $setup loop_probe$attempt$tag [loop_deck $setup $ndiv $band $vd $common 1 1 16e-9 $scale] \
            "v(fb) v(xpll.ph0p) v(xpll.ph0n)"]
        set frequency [ring_frequency $table 8e-9]
        set miss [expr {$frequency - $target}]
        puts stderr [format "loop probe %d: vd %+.4f V gives %.4f GHz, %+.2f MHz from the lock point" \
            $attempt $vd [expr {$frequency / 1e9}] [expr {$miss / 1e6}]]
        if {abs($miss) <= [dict get $rules frequency] || $attempt == [dict get $rules probes]} {
            break
        }
        set vd [expr {$vd - $miss / $kv}]
    }
    set frequency_error [expr {$frequency - $ndiv * 250e6}]
    set edges [measure::after_time [measure::crossings [dict get $table time] [dict get $table v(fb)] $half rise] 12e-9]
    if {[llength $edges] < 1} {error "the divider gave no edge in the probe run"}
    set first [lindex $edges 0]

    # Plan the run from the model's response to this start: the step away
    # from the static offset
    set start [expr {[dict get $rules step] + $final}]
    set cycles [planned_cycles $parameters_file $start $frequency_error $final $rules]
    puts stderr "loop plan: $cycles reference cycles from the model's response"

    # Start the reference that far ahead of a divider edge
    set enable_at [expr {$first - 0.5e-9}]
    set ref_delay [expr {$first - $start - 10e-12}]
    set stop [expr {$ref_delay + $cycles * 4e-9 + 1e-9}]
    set started [clock seconds]
    set table [loop_spice $setup loop_n$ndiv$tag \
        [loop_deck $setup $ndiv $band $vd $common $enable_at $ref_delay $stop $scale] \
        "v(ref) v(fb) v(vcp) v(vcn) i(vsupply)"]
    puts stderr "loop run took [expr {[clock seconds] - $started}] s for $cycles cycles"
    return [list $table $frequency_error]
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

# Whole transistor loop deck
proc loop_deck {setup ndiv band vd common enable_at ref_delay stop {scale 1.0}} {
    set select [expr {$ndiv / 2 - 5}]
    set deck [deck_head $setup "* Quasip loop at N = $ndiv"]
    append deck [band_levels $band] [code_levels nsel $select]
    append deck "
vreference refsource 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
rreference refsource ref 1k
[driven enable [rising $enable_at]]rpreset preset 0 1k
xpll ref enable preset nsel0 nsel1 nsel2 band0 band1 band2 clkp clkn fb vcp vcn vdd 0 quasip_pll
cspinep clkp 0 40f
cspinen clkn 0 40f
[filter_start $common $vd].tran 2p $stop 0 [format %.3gp [expr {$scale * 1e12 / (50.0 * 4.5e9)}]]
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
proc planned_cycles {parameters_file step frequency_error final rules} {
    set longest [dict get $rules longest]
    set response [model_step $parameters_file $step $frequency_error $longest]
    set window [dict get $rules window]
    for {set cycles $window} {$cycles <= $longest} {incr cycles} {
        set span [lrange $response [expr {$cycles - $window}] [expr {$cycles - 1}]]
        set largest [tcl::mathfunc::max {*}[lmap offset $span {expr {abs($offset - $final)}}]]
        if {$largest <= [dict get $rules spread] / 2.0 && abs([measure::trend $span]) <= [dict get $rules drift] * [dict get $rules drift_margin]} {
            return $cycles
        }
    }
    error "the model does not settle within $longest reference cycles, the longest whole transistor run that fits 30 minutes, and the two-run substitute is not built"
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
    set ndiv [measure::check_ndiv $env(SIGNOFF_NDIV)]
    set setup [corner]
    set dir [dict get $setup dir]
    set rules [lock_rules]
    set half [expr {[dict get $setup vdd] / 2.0}]

    # Measure the loop's parameters at this corner
    set common [common_reference $setup]
    set parameters [loop_parameters $setup $ndiv $common]
    set band [dict get $parameters band]
    set vd [dict get $parameters vd]
    set kv [dict get $parameters kv_hz_per_v]

    # Take the pumps' static offset at this control voltage into the model,
    # because the chopped sources leak across the filter in proportion to Vd
    set static [pfdcp_offset_at $setup [pfdcp_netlist $setup ""] $band {-20e-12 20e-12} $common $vd]
    dict set parameters offset_s [dict get $static offset]
    puts stderr [format "loop: pumps' static offset %+.2f ps at vd %+.4f V" [expr {[dict get $static offset] * 1e12}] $vd]
    set parameters_file [write_parameters [file join $dir loop_model.txt] $parameters]

    # In lock the second pump's pulses, as wide as that offset, add this
    # much to the output frequency on average
    set shift [expr {[dict get $parameters dfdi_hz_per_a] * [dict get $parameters icp2_a] \
        * [dict get $static offset] * 250e6}]
    puts stderr [format "loop: lock point %+.3f MHz below the open-loop frequency" [expr {$shift / 1e6}]]

    # Plan from a start exactly at the lock point first, so that a corner
    # that needs more cycles than fit stops before the presets' runs
    set cycles [planned_cycles $parameters_file [expr {[dict get $rules step] + [dict get $static offset]}] \
        [expr {-$shift}] [dict get $static offset] $rules]
    puts stderr "loop: the model needs $cycles reference cycles from the lock point"

    # Start the filter at the common mode that the pumps settle to with the
    # detector running, because that loop takes up to 60 cycles at ss
    lassign [pfdcp_settling $setup [pfdcp_netlist $setup ""] $band 40e-9 800e-9] settled common
    puts stderr [format "loop start: filter common mode %.4f V, settled %.0f ns after power-up in the pump bench" \
        $common [expr {$settled * 1e9}]]

    # Probe, plan and run at one maximum step, because the ring's simulated
    # frequency moves by about 0.1 % with it. A collapsed time step moves
    # all three to the next smaller step.
    set table ""
    foreach scale {1.0 0.75 0.6 0.5} {
        set outcome [catch {loop_runs $setup $ndiv $band $vd $kv $common $parameters_file \
            [dict get $parameters offset_s] $shift $rules $scale} table]
        if {$outcome == 0} {
            break
        }
        if {![string match "collapsed:*" $table]} {
            return -code error -errorinfo $::errorInfo $table
        }
        puts stderr "loop: [string range $table 11 end], so probe and run again at a smaller step"
        set table ""
    }
    if {$table eq ""} {
        error "the loop's time step collapsed at every maximum step tried"
    }
    lassign $table table frequency_error

    # Judge lock on the last window
    set times [dict get $table time]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
    set fb_edges [measure::crossings $times [dict get $table v(fb)] $half rise]
    set offsets [measure::edge_offsets $ref_edges $fb_edges]
    set cycle 0
    foreach offset $offsets {
        puts stderr [format "loop cycle %3d: fb - ref %+8.2f ps" [incr cycle] [expr {$offset * 1e12}]]
    }
    set window [dict get $rules window]
    set status [measure::lock_status $ref_edges $fb_edges $window [dict get $rules spread] [dict get $rules drift]]
    puts stderr [format "loop window: spread %.2f ps, drift %+.2f ps, counts %d ref %d fb" \
        [expr {[dict get $status spread] * 1e12}] [expr {[dict get $status drift] * 1e12}] \
        [dict get $status count_ref] [dict get $status count_fb]]
    measure::figure locked [dict get $status locked]
    if {[dict get $status static_phase] ne ""} {
        measure::figure static_phase_ps [expr {[dict get $status static_phase] * 1e12}]
    }
    set from [lindex $ref_edges end-$window]
    set to [lindex $ref_edges end]
    measure::figure power_mw [expr {[measure::power $times [dict get $table i(vsupply)] [dict get $setup vdd] $from $to] * 1e3}]

    # Compare the transistors' response with the model's from the same start
    set matched [measure::match_edges $ref_edges $fb_edges]
    if {[lsearch -exact $matched ""] >= 0} {
        error "a reference edge has no divider edge near it, so the step can't be compared"
    }
    set path [file join $dir loop_offsets.txt]
    set handle [open $path w]
    puts $handle [join $matched \n]
    close $handle
    set start [expr {[lindex $matched 0] * 1e12}]
    set figures [run_model compare $parameters_file $path --phase-ps $start --freq-hz $frequency_error]
    measure::figure step_error_pct [dict get $figures step_error_pct]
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
