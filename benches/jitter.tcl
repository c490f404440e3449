# Jitter estimate bench

# Kicks into ph0p: count (even), spacing in periods, charge, settling time
# and unkicked periods before the first kick. The settling time is the
# oscillator bench's, which the bias filter capacitors need after the
# supply ramp.
set jitter_kick_count 20
set jitter_kick_spacing 2
set jitter_kick_charge 4e-18
set jitter_settle 10e-9
set jitter_lead 4

# Bias-line sensitivity run: step on each line, its first and last unstepped
# windows, settling after each change and the span whose frequency is taken.
# At the ring's scale of ten the held ring drifts by about 1 MHz over this
# run at ff, and its frequency is curved in vbn_cons there, by about
# 5e12 Hz/V^2; the model refuses a drift above 5 % of the largest gain
# times the step and one-sided slopes more than 10 % of it apart, so the
# step must lie between about 0.55 and 0.7 mV at ff. 0.6 mV. Each window
# settles for 0.8 ns after 6 ns of lead.
set jitter_line_step 0.6e-3
set jitter_line_lead 6e-9
set jitter_line_settle 0.8e-9
set jitter_line_window 0.7e-9

# Lines that the bias generator drives into every ring stage
set jitter_lines {vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2}

# Noise sweep of every .noise run. The ring term reads the stage's noise at
# the ring's harmonics, up to the sixth at 4.5 GHz at ss, so the sweep runs
# to 100 GHz; the kit's devices stay within a few dB of their 20 GHz level
# up to 1 THz at the stage's outputs.
set jitter_sweep "dec 10 1e3 1e11"

# Offset at which the bias generator's frequency noise is broken down by
# device, near the loop's bandwidth, where most of its jitter comes from
set jitter_device_hz 1e7

# Frequency of one volt at the frequency probe's output. The probe reads in
# MHz so that its output stays near the kit's node voltages in size.
set jitter_probe_hz 1e6

# DC current into each mirror diode, and then drawn from each, that checks
# the frequency probe against the oscillator; 2 to 4 % of the diode currents
# at band 7 at ss
set jitter_common_probe 1e-6

# Deck head with the supply at its DC value, for operating-point analyses,
# and the sparse solver, because KLU breaks .noise
proc jitter_head {setup title} {
    set deck [deck_head $setup $title]
    # A shunt of 1 Gohm on every node, as the oscillator points have, and
    # more DC iterations, because the pump deck's operating point with the
    # common-mode probe current fails at ff with 1 Tohm. Each shunt's noise
    # current, 4kT/R, is about 1.6e-29 A^2/Hz, far below the devices'.
    if {![regsub {vsupply vdd 0 pwl\(0 0 1n \{vdd\}\)} $deck "vsupply vdd 0 {vdd}\n.option sparse\n.option rshunt=1e9 itl1=400" deck]} {
        error "jitter_head: the deck head has no supply ramp to replace"
    }
    return $deck
}

# Run a deck that carries its own control section
proc jitter_spice {setup name deck control} {
    set dir [dict get $setup dir]
    set log [file join $dir $name.log]
    set handle [open [file join $dir $name.sp] w]
    puts $handle "$deck.control\nset wr_singlescale\nset wr_vecnames\noption numdgt=10\n$control\necho quasip run complete\n.endc\n.end"
    close $handle
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1}]} {
        error "ngspice failed on $name: see $log"
    }
    measure::check_log $log
}

# One .noise analysis and its input-referred or output spectrum written
# out; the k-th analysis of a run leaves its spectra in plot noise(2k-1)
proc jitter_noise_command {count output probe path {spectrum inoise_spectrum}} {
    global jitter_sweep
    upvar $count analyses
    incr analyses
    return "noise $output $probe $jitter_sweep\nsetplot noise[expr {2 * $analyses - 1}]\nwrdata $path $spectrum\n"
}

# Values of one operating point, written by wrdata as a header and one row
proc jitter_op_values {path} {
    set lines [lmap line [split [measure::read_text "operating point" $path] \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set values [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $lines] != 2 || [llength $names] != [llength $values]} {
        error "jitter_op_values: $path is not one header and one row of values"
    }
    set result {}
    foreach name $names value $values {
        if {![measure::is_finite $value]} {error "jitter_op_values: $name in $path is \"$value\""}
        dict set result $name $value
    }
    return $result
}

# The deck with every node set near the state that a supply ramp settles
# to. The bias generator's start-up loop has more than one DC solution, and
# at ff the operating point of the pump deck fails to converge from zero.
# A preset that the deck holds low by a source of that name rises with the
# supply in the settling run, so that filtered lines settle as well.
proc jitter_nodeset {setup name deck settle {preset ""}} {
    set ramped [string map [list "vsupply vdd 0 {vdd}\n" "vsupply vdd 0 pwl(0 0 1n {vdd})\n"] $deck]
    if {$preset ne ""} {
        set held [string map [list "v$preset $preset 0 0\n" "v$preset $preset 0 pwl(0 0 1n {vdd})\n"] $ramped]
        if {$held eq $ramped} {
            error "jitter_nodeset: the deck holds no $preset low to raise"
        }
        set ramped $held
    }
    if {$ramped eq $deck} {
        error "jitter_nodeset: the deck has no DC supply to ramp"
    }
    set dir [dict get $setup dir]
    set raw [file join $dir ${name}_settle.raw]
    file delete -force $raw
    set start [expr {$settle - 50e-12}]
    jitter_spice $setup ${name}_settle "$ramped.tran 2p $settle $start 20p\n" "run\nset filetype=ascii\nwrite $raw"
    if {![file exists $raw]} {
        error "jitter_nodeset: ${name}_settle wrote no $raw"
    }
    set handle [open $raw]
    set lines [split [read $handle] \n]
    close $handle

    # Names from the variable list, values from the last point
    set names {}
    set values {}
    set part ""
    foreach line $lines {
        if {[string match Variables:* $line]} {set part names; continue}
        if {[string match Values:* $line]} {set part values; continue}
        set fields [regexp -all -inline {\S+} $line]
        if {$part eq "names" && [llength $fields] >= 3} {
            lappend names [lindex $fields 1] [lindex $fields 2]
        } elseif {$part eq "values" && [llength $fields] == 2} {
            set values [list [lindex $fields 1]]
        } elseif {$part eq "values" && [llength $fields] == 1} {
            lappend values [lindex $fields 0]
        }
    }
    if {[llength $names] == 0 || [llength $values] != [llength $names] / 2} {
        error "jitter_nodeset: cannot read the last point of $raw"
    }
    set nodesets ""
    foreach {vector kind} $names value $values {
        if {$kind eq "voltage" && [string match v(*) $vector]} {
            append nodesets ".nodeset $vector=$value\n"
        }
    }
    if {$nodesets eq ""} {
        error "jitter_nodeset: no node voltages in $raw"
    }
    return "$deck$nodesets"
}

# Sample a waveform at one time
proc jitter_sample {times values time} {
    set index 0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] {
        if {$t0 <= $time && $time <= $t1} {
            return [measure::interpolate $t0 [lindex $values $index] $t1 [lindex $values $index+1] $time]
        }
        incr index
    }
    error "jitter_sample: time $time lies outside the waveform"
}

# Mean slope magnitude where a waveform crosses mid-supply after a time
proc jitter_slew {times values level from} {
    set slopes {}
    set previous_t [lindex $times 0]
    set previous_v [lindex $values 0]
    foreach t [lrange $times 1 end] v [lrange $values 1 end] {
        if {$t > $from && ($previous_v - $level) * ($v - $level) < 0 && $t > $previous_t} {
            lappend slopes [expr {abs($v - $previous_v) / ($t - $previous_t)}]
        }
        set previous_t $t
        set previous_v $v
    }
    if {[llength $slopes] < 2} {
        error "jitter_slew: fewer than 2 mid-supply crossings after $from s"
    }
    return [measure::mean $slopes]
}

# Write a table with a header line
proc jitter_write {path title header rows} {
    set handle [open $path w]
    puts $handle "# $title"
    puts $handle $header
    foreach row $rows {
        puts $handle [join [lmap value $row {expr {[string is double -strict $value] ? [format %.10g $value] : $value}}] " "]
    }
    close $handle
}

# Read one wrdata noise spectrum as frequency and density squared rows
proc jitter_spectrum {path} {
    set table [measure::read_table $path]
    set names [dict keys $table]
    set rows {}
    foreach frequency [dict get $table [lindex $names 0]] density [dict get $table [lindex $names 1]] {
        lappend rows [list $frequency [expr {$density * $density}]]
    }
    return $rows
}

# Ring at the operating point with a train of small charge kicks into ph0p,
# each one a fixed fraction of a period later in the cycle than the one before
proc jitter_isf_run {setup band vd common f0 folder} {
    global jitter_kick_count jitter_kick_spacing jitter_kick_charge jitter_settle jitter_lead
    set period [expr {1.0 / $f0}]
    set step [format %.4gp [expr {$period / 200 * 1e12}]]
    set first [expr {$jitter_settle + $jitter_lead * $period}]
    set spacing [expr {($jitter_kick_spacing + 1.0 / $jitter_kick_count) * $period}]
    set stop [expr {$first + ($jitter_kick_count - 1) * $spacing + 3 * $period}]

    # Trapezoids of 1 ps edges and 1 ps top, so each carries the current
    # times 2 ps. The kicks alternate in sign, so that the ISF's DC value
    # does not add up to a ramp that the ring's slow settling could mimic.
    set current [expr {$jitter_kick_charge / 2e-12}]
    set deck [vco_deck $setup $band $vd $common [format %.6g $stop] $step]
    append deck ".option method=trap\n"
    set pairs [expr {$jitter_kick_count / 2}]
    append deck [format "ikickp 0 ph0p pulse(0 %.6g %.6g 1p 1p 1p %.6g %d)\n" $current $first [expr {2 * $spacing}] $pairs]
    append deck [format "ikickn ph0p 0 pulse(0 %.6g %.6g 1p 1p 1p %.6g %d)\n" $current [expr {$first + $spacing}] [expr {2 * $spacing}] $pairs]
    set vectors "v(ph0p) v(ph0n) v(ph3p) v(ph3n) v(half) v(fb) v(vbn_fast) v(vbn_slow) v(xvco.vbn_cons) v(xvco.vbp) v(xvco.vbp1) v(xvco.vbp2) v(vbias)"
    set table [run_spice $setup jitter_isf $deck $vectors]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(ph0p)] n [dict get $table v(ph0n)] {expr {$p - $n}}]

    # Write the crossings after settling and the kick centres
    set rows {}
    foreach edge {rise fall} sign {1 -1} {
        foreach time [measure::crossings $times $difference 0.0 $edge] {
            if {$time > $jitter_settle} {lappend rows [list $time $sign]}
        }
    }
    set rows [lsort -real -index 0 $rows]
    jitter_write [file join $folder crossings.txt] "Generated by benches/jitter.tcl: zero crossings of ph0p - ph0n, rise 1, fall -1" "time_s edge" $rows
    set kicks {}
    for {set k 0} {$k < $jitter_kick_count} {incr k} {
        lappend kicks [list [expr {$first + $k * $spacing + 1.5e-12}] [expr {$k % 2 ? -$jitter_kick_charge : $jitter_kick_charge}]]
    }
    jitter_write [file join $folder kicks.txt] "Generated by benches/jitter.tcl: charge kicks into ph0p" "time_s charge_c" $kicks

    # Last unkicked period before the first kick, from one rise to the next
    set rises [measure::crossings $times $difference 0.0 rise]
    set lead {}
    foreach time $rises {
        if {$time < $first - 1e-12} {lappend lead $time}
    }
    if {[llength $lead] < 3} {error "jitter_isf_run: fewer than 3 rises before the first kick"}
    set start [lindex $lead end-1]
    set measured [expr {[lindex $lead end] - $start}]

    # Stage 0's inputs at eight phases, and the bias lines over that period
    set points {}
    for {set j 0} {$j < 8} {incr j} {
        set time [expr {$start + $j * $measured / 8.0}]
        lappend points [list [expr {$j / 8.0}] [jitter_sample $times [dict get $table v(ph3n)] $time] \
            [jitter_sample $times [dict get $table v(ph3p)] $time]]
    }
    set bias {}
    foreach line {vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vbias} {
        set vector [expr {$line in {vbn_fast vbn_slow vbias} ? "v($line)" : "v(xvco.$line)"}]
        set values {}
        foreach time $times value [dict get $table $vector] {
            if {$time >= $start && $time <= $start + $measured} {lappend values $value}
        }
        set mean [measure::mean $values]
        if {$line eq "vbias"} {
            set loads $mean
        } else {
            dict set bias $line $mean
        }
    }
    set plus {}
    foreach time $times value [dict get $table v(ph0p)] {
        if {$time >= $start && $time <= $start + $measured} {lappend plus $value}
    }
    set swing [expr {[tcl::mathfunc::max {*}$plus] - [tcl::mathfunc::min {*}$plus]}]

    # Slew of the dividers' outputs at mid-supply
    set level [expr {[dict get $setup vdd] / 2.0}]
    set slews [dict create div2 [jitter_slew $times [dict get $table v(half)] $level $jitter_settle] \
        counter [jitter_slew $times [dict get $table v(fb)] $level $jitter_settle]]
    puts stderr [format "jitter: %d kicks of %.3g C into ph0p, ring period %.2f ps before them, ph0p swing %.3f V" \
        $jitter_kick_count $jitter_kick_charge [expr {$measured * 1e12}] $swing]
    return [dict create points $points bias $bias loads $loads swing $swing slews $slews period $measured]
}

# Ring stages of the oscillator, as instances on top-level nets
proc jitter_ring_stages {} {
    global root
    set handle [open [file join $root spice vco.spice]]
    set text [read $handle]
    close $handle
    set stages ""
    foreach line [measure::subckt_lines $text vco jitter_ring_stages] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $fields end]] ne "vco_stage"} continue
        append stages [join [lmap field $fields {expr {[string tolower $field] eq "vss" ? "0" : $field}}]] \n
    }
    if {$stages eq ""} {error "jitter_ring_stages: the oscillator has no vco_stage instance"}
    return $stages
}

# Rising and falling zero crossings of a waveform between two times, as a
# frequency: the mean of the rise-to-rise and fall-to-fall estimates
proc jitter_window_frequency {times values from to} {
    set estimates {}
    foreach edge {rise fall} {
        set edges {}
        foreach time [measure::crossings $times $values 0.0 $edge] {
            if {$time >= $from && $time <= $to} {lappend edges $time}
        }
        if {[llength $edges] < 3} {
            error [format "jitter_window_frequency: %d %s crossings from %.4g to %.4g s, expected at least 3" \
                [llength $edges] $edge $from $to]
        }
        lappend estimates [expr {([llength $edges] - 1) / ([lindex $edges end] - [lindex $edges 0])}]
    }
    return [measure::mean $estimates]
}

# Frequency's partial derivative with respect to each bias line. The ring
# runs with its real loads, and the six lines and the loads' vbias are held
# by DC sources at their means over a period of the ISF run; these sources
# are a measurement stimulus, not a model of the bias generator. Each line
# is stepped up and then down by jitter_line_step while the others stay at
# their means, in windows of one transient, with an unstepped window at the
# start and at the end. A held ring has no slow bias loop, so it settles
# within a few periods of each step.
proc jitter_line_gains {setup isf folder} {
    global jitter_line_step jitter_line_lead jitter_line_settle jitter_line_window jitter_lines
    set bias [dict get $isf bias]
    set period [dict get $isf period]
    set span [expr {$jitter_line_settle + $jitter_line_window}]

    # Window plan: unstepped, each line up and down, unstepped
    set plan [list {"" 0}]
    foreach line $jitter_lines {
        lappend plan [list $line 1] [list $line -1]
    }
    lappend plan {"" 0}
    set stop [expr {$jitter_line_lead + [llength $plan] * $span}]

    # Each line's level from window to window, changed in 10 ps
    set deck [deck_head $setup "* Quasip ring frequency against its bias lines"]
    foreach line $jitter_lines {
        set base [dict get $bias $line]
        set points [format "0 %.6g" $base]
        set level $base
        set index 0
        foreach window $plan {
            lassign $window stepped sign
            set start [expr {$jitter_line_lead + $index * $span}]
            set next [expr {$stepped eq $line ? $base + $sign * $jitter_line_step : $base}]
            if {$next != $level} {
                append points [format " %.6g %.6g %.6g %.6g" $start $level [expr {$start + 10e-12}] $next]
                set level $next
            }
            incr index
        }
        append deck "vline_$line $line 0 pwl($points)\n"
    }
    append deck "vline_vbias vbias 0 [dict get $isf loads]\n"

    # Ring and its loads, as in the oscillator bench
    append deck [jitter_ring_stages]
    append deck "xloads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd 0 ring_loads
renable enable vdd 1k
cspinep clkp 0 40f
cspinen clkn 0 40f
xcounter half 0 0 0 fb vdd 0 tspc_div
.tran 1p [format %.6g $stop] 0 [format %.4gp [expr {$period / 50 * 1e12}]]
"
    set table [run_spice $setup jitter_lines $deck "v(ph0p) v(ph0n)"]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(ph0p)] n [dict get $table v(ph0n)] {expr {$p - $n}}]

    # Frequency in each window after its settling
    set frequencies {}
    set index 0
    foreach window $plan {
        set from [expr {$jitter_line_lead + $index * $span + $jitter_line_settle}]
        lappend frequencies [jitter_window_frequency $times $difference $from [expr {$from + $jitter_line_window}]]
        incr index
    }
    set first [lindex $frequencies 0]
    set last [lindex $frequencies end]
    set f0 [expr {($first + $last) / 2.0}]
    set result [dict create f0 $f0 drift [expr {$last - $first}] lines {}]

    # Central difference for the gain, one-sided slopes for linearity
    set rows {}
    set index 1
    foreach line $jitter_lines {
        set up [lindex $frequencies $index]
        set down [lindex $frequencies $index+1]
        set gain [expr {($up - $down) / (2.0 * $jitter_line_step)}]
        set above [expr {($up - $f0) / $jitter_line_step}]
        set below [expr {($f0 - $down) / $jitter_line_step}]
        dict set result lines $line [dict create volts [dict get $bias $line] gain $gain above $above below $below]
        lappend rows [list $line [dict get $bias $line] $gain $above $below]
        puts stderr [format "jitter: %s at %.4f V, df/dV %+.4g Hz/V (%+.4g above, %+.4g below, step %.2g mV)" \
            $line [dict get $bias $line] $gain $above $below [expr {$jitter_line_step * 1e3}]]
        incr index 2
    }
    puts stderr [format "jitter: held lines give %.4f GHz against %.4f GHz in the ISF run, %+.3f MHz from the first unstepped window to the last" \
        [expr {$f0 / 1e9}] [expr {1e-9 / $period}] [expr {($last - $first) / 1e6}]]

    set handle [open [file join $folder lines.txt] w]
    puts $handle "# Generated by benches/jitter.tcl: the ring's df/dV on each bias line with the others held, from steps of [format %.3g $jitter_line_step] V (central difference, then the one-sided slopes)"
    puts $handle "line volts_v dfdv_hz_per_v above_hz_per_v below_hz_per_v"
    foreach row $rows {
        puts $handle "[lindex $row 0] [join [lmap value [lrange $row 1 end] {format %.10g $value}] { }]"
    }
    close $handle
    return $result
}

# Noise of one ring stage at each phase's input levels, as a differential
# current between its outputs and as a common-mode current into both. Each
# probe has its own copy of the stage, which drives a next stage and two tap
# dummies, as every ring node does, and the copies' inputs are altered from
# phase to phase. A third copy gives ph0p's capacitance.
proc jitter_stage_copy {name inp inn} {
    return "vinp_$name inp_$name 0 $inp\nvinn_$name inn_$name 0 $inn
xstage_$name inp_$name inn_$name outp_$name outn_$name vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd 0 vco_stage
xnext_$name outp_$name outn_$name nextp_$name nextn_$name vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd 0 vco_stage
xtapa_$name outp_$name outn_$name 0 tap_dummy nfin=3
xtapb_$name outp_$name outn_$name 0 tap_dummy nfin=3
"
}

proc jitter_stage_noise {setup isf folder} {
    set dir [dict get $setup dir]
    set deck [jitter_head $setup "* Quasip ring stage noise over the cycle"]
    dict for {line value} [dict get $isf bias] {
        append deck "vhold_$line $line 0 $value\n"
    }
    lassign [lindex [dict get $isf points] 0] phase inp inn

    # Differential probe, into outp and out of outn
    append deck [jitter_stage_copy d $inp $inn]
    append deck "iprobe_d outn_d outp_d dc 0 ac 1\n"

    # Common-mode probe, 1 A/V into each output, read as the mean output
    append deck [jitter_stage_copy c $inp $inn]
    append deck "vprobe_c probe_c 0 dc 0 ac 1
gprobep_c 0 outp_c probe_c 0 1
gproben_c 0 outn_c probe_c 0 1
esum_c sum_c 0 poly(2) outp_c 0 outn_c 0 0 0.5 0.5
"
    append deck [jitter_stage_copy s $inp $inn]
    append deck "iprobe_s 0 outp_s dc 0 ac 1\n"

    set control ""
    set analyses 0
    set index 0
    foreach point [dict get $isf points] {
        lassign $point phase inp inn
        foreach copy {d c} {
            append control "alter vinp_$copy dc=$inp\nalter vinn_$copy dc=$inn\n"
        }
        append control [jitter_noise_command analyses v(outp_d,outn_d) iprobe_d [file join $dir jitter_stage_d$index.txt]]
        append control [jitter_noise_command analyses v(sum_c) vprobe_c [file join $dir jitter_stage_c$index.txt]]
        incr index
    }
    set capacitance [file join $dir jitter_stage_ac.txt]
    append control "ac dec 10 1e9 2e9\nlet zr = real(v(outp_s))\nlet zi = imag(v(outp_s))\nwrdata $capacitance zr zi\n"
    jitter_spice $setup jitter_stage $deck $control

    set rows {}
    for {set j 0} {$j < $index} {incr j} {
        set phase [lindex [dict get $isf points] $j 0]
        foreach differential [jitter_spectrum [file join $dir jitter_stage_d$j.txt]] \
                common [jitter_spectrum [file join $dir jitter_stage_c$j.txt]] {
            lassign $differential frequency density
            if {[lindex $common 0] != $frequency} {error "jitter_stage_noise: the two probes' sweeps differ at phase $phase"}
            lappend rows [list $phase $frequency $density [lindex $common 1]]
        }
    }
    jitter_write [file join $folder stage.txt] "Generated by benches/jitter.tcl: a ring stage's differential and common-mode noise currents at input levels from the ring's own cycle, A^2/Hz" \
        "phase frequency_hz differential_a2_per_hz common_a2_per_hz" $rows
    return [jitter_capacitance $capacitance 1e9]
}

# Node capacitance from the impedance at one frequency
proc jitter_capacitance {path frequency} {
    set table [measure::read_table $path]
    set real [lindex [dict get $table zr] 0]
    set imaginary [lindex [dict get $table zi] 0]
    set magnitude [expr {$real * $real + $imaginary * $imaginary}]
    if {$magnitude <= 0} {error "jitter_capacitance: no impedance in $path"}
    set capacitance [expr {-$imaginary / $magnitude / (2 * acos(-1) * $frequency)}]
    if {$capacitance <= 0} {error "jitter_capacitance: the node in $path is not capacitive at $frequency Hz"}
    return $capacitance
}

# The ring's frequency as the sum of the bias lines' voltages weighted by
# their gains, so that one .noise analysis of it keeps every correlation
# between the lines. The controlled source is noiseless and draws no
# current, so it is a probe and loads no line.
proc jitter_frequency_probe {name output gains {suffix ""}} {
    global jitter_probe_hz
    set controls ""
    set weights ""
    dict for {line gain} $gains {
        append controls " $line$suffix 0"
        append weights " [format %.8g [expr {$gain / $jitter_probe_hz}]]"
    }
    return "$name $output 0 poly([dict size $gains])$controls 0$weights\n"
}

# Output spectrum of the frequency probe as frequency and Hz^2/Hz rows
proc jitter_probe_spectrum {path} {
    global jitter_probe_hz
    return [lmap row [jitter_spectrum $path] {
        list [lindex $row 0] [expr {[lindex $row 1] * $jitter_probe_hz ** 2}]
    }]
}

# Noise of each device from a summary of one .noise frequency, printed as
# name = value lines; a device's total is the vector whose name begins its
# generators' names. Densities become Hz^2/Hz.
proc jitter_devices {path} {
    global jitter_probe_hz
    set values {}
    foreach line [split [measure::read_text "noise summary" $path] \n] {
        if {[regexp {^\s*onoise_(\S+)\s*=\s*(\S+)\s*$} $line -> name value] && $name ne "spectrum"} {
            if {![measure::is_finite $value]} {error "jitter_devices: $name in $path is \"$value\""}
            dict set values $name $value
        }
    }
    set names [dict keys $values]
    set rows {}
    foreach name $names {
        if {[lsearch -glob $names ${name}_*] >= 0 && [dict get $values $name] != 0} {
            lappend rows [list $name [expr {([dict get $values $name] * $jitter_probe_hz) ** 2}]]
        }
    }
    if {[llength $rows] == 0} {error "jitter_devices: no device in $path"}
    return $rows
}

# Bias generator with the second pump idle, its lines read through the
# frequency probe, and the first pump with its filter on held control
# lines, as in lock. The generator's preset is held low, so its bias
# filters are in, as the sequencer leaves them in ACQUIRING and LOCKED; the
# settling run that sets the nodes holds it high, so that the filtered lines
# settle through their bypass first.
proc jitter_pump_noise {setup band vd common gains folder} {
    global jitter_lines jitter_device_hz jitter_probe_hz jitter_common_probe
    set plus [expr {$common + $vd / 2.0}]
    set minus [expr {$common - $vd / 2.0}]
    set deck [jitter_head $setup "* Quasip bias generator and pump noise"]
    append deck [band_levels $band]
    append deck "vholdp vcp 0 $plus\nvholdn vcn 0 $minus
xbias vcp vcn vbn_fast vbn_slow vbn_cons vbp vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vbp1 vbp2 band0 band1 band2 preset kick sense vcmref vdd 0 biasgen
vpreset preset 0 0
xstart kick sense vdd 0 startup
[ring_bias_load $setup]xpump2 idleup idleupb idledn idlednb vdd vdd vbn_fast vbn_slow vbn_slow vbn_fast vbn_cp2 vbp_cp2 vdd 0 cp
vidleup idleup 0 0\nvidleupb idleupb 0 {vdd}\nvidledn idledn 0 0\nvidlednb idlednb 0 {vdd}
vonup onup 0 {vdd}\nvonupb onupb 0 0\nvondn ondn 0 {vdd}\nvondnb ondnb 0 0
vchop chop 0 {vdd}\nvchopb chopb 0 0
[jitter_frequency_probe efreq freq $gains]"
    # Current into both mirror diodes alike, 1 A/V of vprobe_common, which
    # is also the .noise input of the frequency probes
    append deck "vprobe_common probe_common 0 dc 0 ac 1
gprobef_common 0 vbn_fast probe_common 0 1
gprobes_common 0 vbn_slow probe_common 0 1
"
    # A second bias generator without the second pump, on its own lines
    set nets {vbn_fast vbn_slow vbn_cons vbp vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vbp1 vbp2 kick sense vcmref}
    set alone [lmap net $nets {string cat $net _alone}]
    append deck "xbiasalone vcp vcn [lrange $alone 0 10] band0 band1 band2 preset [lrange $alone 11 end] vdd 0 biasgen
xstartalone kick_alone sense_alone vdd 0 startup
[jitter_frequency_probe efreqalone freq_alone $gains _alone]vprobe_alone probe_alone 0 dc 0 ac 1
gprobef_alone 0 vbn_fast_alone probe_alone 0 1
gprobes_alone 0 vbn_slow_alone probe_alone 0 1
"
    set mapping {nringload nringloadalone}
    foreach line $jitter_lines {
        lappend mapping " $line " " ${line}_alone "
    }
    append deck [string map $mapping [ring_bias_load $setup]]
    # First pump with its sinks on and then idle, each on its own filter,
    # held at the control voltages through noiseless resistors
    foreach state {on idle} {
        append deck "xpump1$state ${state}up ${state}upb ${state}dn ${state}dnb chop chopb ${state}p ${state}n ${state}dumpp ${state}dumpn vbn_cp1 vbp_cp vdd 0 cp
xfilter$state ${state}p ${state}n ${state}dumpp ${state}dumpn vcmref 0 vbn_cp1 vdd 0 lpf
rhold${state}p ${state}p vcp 1k noisy=0
rhold${state}n ${state}n vcn 1k noisy=0
iprobe_$state ${state}n ${state}p dc 0 ac 1
"
    }
    set dir [dict get $setup dir]
    set control "op\nprint v(vbn_fast) v(vbn_slow) v(vbn_fast_alone) v(vbn_slow_alone) v(vbp_cp) v(vbn_cp1) v(freq) v(freq_alone)\n"
    set analyses 0
    append control [jitter_noise_command analyses v(freq) vprobe_common [file join $dir jitter_bias_noise.txt] onoise_spectrum]
    append control [jitter_noise_command analyses v(freq_alone) vprobe_alone [file join $dir jitter_bias_alone_noise.txt] onoise_spectrum]
    foreach line $jitter_lines {
        append control [jitter_noise_command analyses v($line) vprobe_common [file join $dir jitter_line_$line.txt] onoise_spectrum]
    }
    foreach state {on idle} {
        append control [jitter_noise_command analyses v(${state}p,${state}n) iprobe_$state [file join $dir jitter_pump1_$state.txt]]
    }

    # Each device's share of the frequency noise at one offset
    incr analyses
    set summary [file join $dir jitter_bias_devices.txt]
    append control "noise v(freq) vprobe_common dec 1 $jitter_device_hz $jitter_device_hz 1
setplot noise[expr {2 * $analyses - 1}]\nprint all > $summary\n"

    # Frequency probe and lines with the probe current into each diode and
    # then drawn from each, for the cross-check against the oscillator
    set vectors [lmap vector [list freq {*}$jitter_lines] {string cat v( $vector )}]
    foreach sign {1 -1} name {up down} {
        append control "alter vprobe_common dc=[expr {$sign * $jitter_common_probe}]\nop\nwrdata [file join $dir jitter_probe_$name.txt] $vectors\n"
    }
    jitter_spice $setup jitter_pumps [jitter_nodeset $setup jitter_pumps $deck 30e-9 preset] $control
    set probe {}
    foreach name {up down} {
        set values [jitter_op_values [file join $dir jitter_probe_$name.txt]]
        dict set probe $name [dict create frequency [expr {[dict get $values v(freq)] * $jitter_probe_hz}]]
        foreach line $jitter_lines {
            dict set probe $name $line [dict get $values v($line)]
        }
    }

    set unit "Hz^2/Hz"
    foreach {name file title} {
        bias jitter_bias_noise.txt "frequency noise of the ring from the bias generator and the idle second pump, through the frequency probe on the six bias lines"
        bias_alone jitter_bias_alone_noise.txt "frequency noise of the ring from the bias generator without the second pump, through the frequency probe"
    } {
        jitter_write [file join $folder $name.txt] "Generated by benches/jitter.tcl: $title, $unit" \
            "frequency_hz frequency_hz2_per_hz" [jitter_probe_spectrum [file join $dir $file]]
    }
    set columns {}
    foreach line $jitter_lines {
        lappend columns [jitter_spectrum [file join $dir jitter_line_$line.txt]]
    }
    set rows {}
    for {set i 0} {$i < [llength [lindex $columns 0]]} {incr i} {
        set frequency [lindex $columns 0 $i 0]
        set row [list $frequency]
        foreach column $columns line $jitter_lines {
            if {[lindex $column $i 0] != $frequency} {error "jitter_pump_noise: the sweeps of $line and [lindex $jitter_lines 0] differ"}
            lappend row [lindex $column $i 1]
        }
        lappend rows $row
    }
    jitter_write [file join $folder bias_devices.txt] "Generated by benches/jitter.tcl: each device's frequency noise through the frequency probe at [format %g $jitter_device_hz] Hz, Hz^2/Hz" \
        "device frequency_hz2_per_hz" [jitter_devices $summary]
    jitter_write [file join $folder bias_lines.txt] "Generated by benches/jitter.tcl: noise voltage of each bias line from the bias generator and the idle second pump, V^2/Hz" \
        "frequency_hz $jitter_lines" $rows
    foreach state {on idle} {
        jitter_write [file join $folder pump1_$state.txt] "Generated by benches/jitter.tcl: first pump's noise current into its filter, sinks $state, A^2/Hz" \
            "frequency_hz current_a2_per_hz" [jitter_spectrum [file join $dir jitter_pump1_$state.txt]]
    }
    return $probe
}

# Time-weighted mean of a waveform between two times
proc jitter_average {times values from to} {
    set sum 0.0
    foreach t0 [lrange $times 0 end-1] t1 [lrange $times 1 end] v0 [lrange $values 0 end-1] v1 [lrange $values 1 end] {
        set start [expr {max($t0, $from)}]
        set stop [expr {min($t1, $to)}]
        if {$stop > $start} {
            set sum [expr {$sum + ([measure::interpolate $t0 $v0 $t1 $v1 $start] + [measure::interpolate $t0 $v0 $t1 $v1 $stop]) / 2.0 * ($stop - $start)}]
        }
    }
    return [expr {$sum / ($to - $from)}]
}

# The oscillator at the operating point with a small DC probe current added
# into both mirror diodes and then drawn from both: its frequency and the
# bias lines' means over the whole periods after the oscillator bench's
# settling time. The probe current is a measurement stimulus.
proc jitter_common_probe {setup band vd common} {
    global jitter_common_probe jitter_lines vco_settle
    set vectors "v(ph0p) v(ph0n)"
    foreach line $jitter_lines {
        append vectors [expr {$line in {vbn_fast vbn_slow} ? " v($line)" : " v(xvco.$line)"}]
    }
    set result {}
    foreach sign {1 -1} name {up down} {
        set current [expr {$sign * $jitter_common_probe}]
        set probe "iprobefast 0 vbn_fast dc $current\niprobeslow 0 vbn_slow dc $current\n"
        set deck [vco_deck $setup $band $vd $common [expr {$vco_settle + 2e-9}] 4p "" idle warm $probe]
        set table [run_spice $setup jitter_common_$name $deck $vectors]
        set times [dict get $table time]
        set difference [lmap p [dict get $table v(ph0p)] n [dict get $table v(ph0n)] {expr {$p - $n}}]
        set rises [measure::after_time [measure::crossings $times $difference 0.0 rise] $vco_settle]
        if {[llength $rises] < 3} {error "jitter_common_probe: fewer than 3 rises after [expr {$vco_settle * 1e9}] ns with $current A"}
        set from [lindex $rises 0]
        set to [lindex $rises end]
        dict set result $name frequency [expr {([llength $rises] - 1) / ($to - $from)}]
        foreach line $jitter_lines vector [lrange $vectors 2 end] {
            dict set result $name $line [jitter_average $times [dict get $table $vector] $from $to]
        }
    }
    set up [dict get $result up frequency]
    set down [dict get $result down frequency]
    puts stderr [format "jitter: %.4f GHz with %.3g A into each mirror diode, %.4f GHz with it drawn out, %.4g Hz/A common mode" \
        [expr {$up / 1e9}] $jitter_common_probe [expr {$down / 1e9}] [expr {($up - $down) / (2.0 * $jitter_common_probe)}]]
    return $result
}

# Output inverter of a cell, the devices whose drain is its output
proc jitter_output_stage {text cell output} {
    set lines [measure::subckt_lines $text $cell jitter_output_stage]
    set devices {}
    set input ""
    foreach line $lines {
        if {![regexp -nocase {^(n\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$} $line -> name drain gate source bulk rest]} continue
        if {[string tolower $drain] ne $output} continue
        if {$input ne "" && [string tolower $gate] ne $input} {
            error "jitter_output_stage: $cell drives $output from more than one gate net"
        }
        set input [string tolower $gate]
        lappend devices [list $name $source $bulk $rest]
    }
    if {[llength $devices] != 2} {
        error "jitter_output_stage: $cell has [llength $devices] devices on $output, expected an inverter"
    }
    return $devices
}

# Gates that a divider output drives, as dummies with source and drain on the rail
proc jitter_gate_load {text cell nets node tag} {
    set deck ""
    set index 0
    foreach device [measure::gate_devices $text $cell $nets] {
        lassign $device gate model length fins
        if {[string match -nocase p* $model]} {
            append deck "nload$tag[incr index] vdd $node vdd vdd $model l=$length nfin=$fins\n"
        } else {
            append deck "nload$tag[incr index] 0 $node 0 0 $model l=$length nfin=$fins\n"
        }
    }
    if {$index == 0} {error "jitter_gate_load: $cell has no gate on $nets"}
    return $deck
}

# Each divider's output inverter at its switching point, biased through a
# noiseless feedback resistor with its input held at AC ground, loaded by
# the gates it drives in the loop
proc jitter_divider_noise {setup folder} {
    global jitter_sweep
    set handle [open [dict get $setup netlist]]
    set text [read $handle]
    close $handle
    set deck [jitter_head $setup "* Quasip divider output noise at the switching point"]
    set dir [dict get $setup dir]
    set control "op\n"
    set analyses 0
    foreach {tag cell load loadnets} {div2 div2 tspc_div {in} counter tspc_div pfd {fb}} {
        foreach device [jitter_output_stage $text $cell out] {
            lassign $device name source bulk rest
            set rail [expr {[string tolower $source] eq "vdd" ? "vdd" : "0"}]
            set body [expr {[string tolower $bulk] eq "vdd" ? "vdd" : "0"}]
            append deck "${name}_$tag ${tag}out ${tag}in $rail $body $rest\n"
        }
        append deck "cwire_$tag ${tag}out 0 {cwire}\nrfeedback_$tag ${tag}out ${tag}in 1g noisy=0\ncground_$tag ${tag}in 0 1\n"
        append deck [jitter_gate_load $text $load $loadnets ${tag}out $tag]
        append deck "iprobe_$tag 0 ${tag}out dc 0 ac 1\n"
        append control [jitter_noise_command analyses v(${tag}out) iprobe_$tag [file join $dir jitter_${tag}_noise.txt]]
    }
    append control "ac dec 10 1e9 2e9\n"
    foreach tag {div2 counter} {
        append control "let zr = real(v(${tag}out))\nlet zi = imag(v(${tag}out))\nwrdata [file join $dir jitter_${tag}_ac.txt] zr zi\n"
    }
    jitter_spice $setup jitter_dividers $deck $control
    set capacitances {}
    foreach tag {div2 counter} {
        jitter_write [file join $folder $tag.txt] "Generated by benches/jitter.tcl: noise current into the $tag output at its switching point, A^2/Hz" \
            "frequency_hz current_a2_per_hz" [jitter_spectrum [file join $dir jitter_${tag}_noise.txt]]
        dict set capacitances $tag [jitter_capacitance [file join $dir jitter_${tag}_ac.txt] 1e9]
    }
    return $capacitances
}

# Pump pulse width in lock, from the detector with reference and feedback
# edges together
proc jitter_pulse_width {setup band common} {
    set netlist [pfdcp_netlist $setup ""]
    set deck [pfdcp_head $setup $netlist "* Quasip pump pulses with the edges together"]
    append deck [pfdcp_blocks $setup $band]
    set high [dict get $setup vdd]
    foreach name {ref fb} {
        append deck [driven $name "pulse(0 $high 12.7n 20p 20p 1.98n 4n)"]
    }
    append deck [driven enable [rising 12e-9]]
    append deck [pfdcp_preset 12e-9]
    append deck ".ic v(vcp)=$common v(vcn)=$common\n.tran 2p 29n 0 20p\n"
    set table [run_spice $setup jitter_pulses $deck "v(up) v(dn)"]
    set times [dict get $table time]
    set level [expr {$high / 2.0}]
    set widths {}
    foreach signal {v(up) v(dn)} {
        set rises [measure::crossings $times [dict get $table $signal] $level rise]
        set falls [measure::crossings $times [dict get $table $signal] $level fall]
        foreach rise $rises {
            if {$rise < 16e-9} continue
            foreach fall $falls {
                if {$fall > $rise} {
                    lappend widths [expr {$fall - $rise}]
                    break
                }
            }
        }
    }
    if {[llength $widths] < 4} {error "jitter_pulse_width: found [llength $widths] pump pulses, expected at least 4"}
    set width [measure::mean $widths]
    puts stderr [format "jitter: pump pulses of %.1f ps with the edges together" [expr {$width * 1e12}]]
    return $width
}

# Jitter estimate at the N = 18 operating point; parameters are those that
# the model bench measured there
proc jitter_estimate {setup common parameters path} {
    global jitter_lines jitter_line_step jitter_device_hz jitter_common_probe
    set started [clock milliseconds]
    puts stderr "jitter: rj_ps and sj_pp_ps are estimates from the model, fed by transistor-level noise, impulse-sensitivity and pushing runs; they are not a transient jitter measurement"
    set band [dict get $parameters band]
    set vd [dict get $parameters vd]
    set f0 [expr {[dict get $parameters n] * [dict get $parameters f_ref_hz]}]
    set folder [file join [dict get $setup dir] jitter]
    file mkdir $folder

    # Impulse sensitivity, then the bias lines' gains and the noise at the
    # bias points that it found
    set isf [jitter_isf_run $setup $band $vd $common $f0 $folder]
    set node [jitter_stage_noise $setup $isf $folder]
    set lines [jitter_line_gains $setup $isf $folder]

    # Check the line gains as the model will, before the runs that only the
    # estimate needs, so that a corner whose gains the model refuses stops here
    run_model lines $folder --step-v $jitter_line_step --drift-hz [dict get $lines drift]
    set gains [dict map {line entry} [dict get $lines lines] {dict get $entry gain}]
    set deck [jitter_pump_noise $setup $band $vd $common $gains $folder]
    set dividers [jitter_divider_noise $setup $folder]
    set width [jitter_pulse_width $setup $band $common]

    # Common-mode probe in the oscillator and in the noise deck
    set oscillator [jitter_common_probe $setup $band $vd $common]
    set rows {}
    foreach {run probe} [list oscillator $oscillator deck $deck] {
        foreach name {up down} sign {1 -1} {
            lappend rows [list $run [expr {$sign * $jitter_common_probe}] [dict get $probe $name frequency] \
                {*}[lmap line $jitter_lines {dict get $probe $name $line}]]
        }
    }
    jitter_write [file join $folder probe.txt] "Generated by benches/jitter.tcl: a DC probe current into each mirror diode, then drawn from each, in the oscillator (its frequency and the lines' means) and in the noise deck (the frequency probe and the lines' operating point), frequency in Hz and lines in V" \
        "run current_a frequency_hz $jitter_lines" $rows

    # Pushing at this corner, at the same operating point
    set vdd [dict get $setup vdd]
    set low [expr {$vdd * 0.99}]
    set high [expr {$vdd * 1.01}]
    lassign [lmap point [push_runs $setup $band $vd $common $low $high] {dict get $point frequency}] nominal below above
    set pushing [measure::pushing $nominal $vdd $below $low $above $high]

    set handle [open [file join $folder settings.txt] w]
    puts $handle "# Generated by benches/jitter.tcl at [dict get $setup name], band $band, vd [format %+.4f $vd] V"
    foreach {name value} [list f0_hz $nominal vdd_v $vdd pushing $pushing stages 4 \
            node_capacitance_f $node swing_v [dict get $isf swing] pump1_on_s $width \
            div2_capacitance_f [dict get $dividers div2] div2_slew_v_per_s [dict get $isf slews div2] \
            counter_capacitance_f [dict get $dividers counter] counter_slew_v_per_s [dict get $isf slews counter] \
            line_step_v $jitter_line_step line_drift_hz [dict get $lines drift] device_hz $jitter_device_hz] {
        puts $handle "$name = [format %.6g $value]"
    }
    close $handle

    set figures [run_model jitter $path $folder]
    puts stderr [format "jitter: pushing %.3f %%/%%, ISF rms %.3f and DC %+.4f at ph0p, kick %.2f %% of the swing charge, largest kick phase %.2g rad" \
        $pushing [dict get $figures isf_rms] [dict get $figures isf_dc] [dict get $figures kick_swing_pct] [dict get $figures kick_phase_max_rad]]
    puts stderr [format "jitter: common-mode df/dI %.4g Hz/A in the oscillator, %.4g Hz/A from the gains and the oscillator's line moves, %.4g Hz/A from the noise deck's frequency probe" \
        [dict get $figures dfdi_common_hz_per_a] [dict get $figures dfdi_common_lines_hz_per_a] [dict get $figures dfdi_common_deck_hz_per_a]]
    set shares [lsort -real -decreasing -stride 2 -index 1 [dict filter $figures key share_*]]
    puts stderr "jitter: largest shares of the bias generator's frequency noise at [format %g $jitter_device_hz] Hz: [join [lmap {name value} $shares {format "%s %.1f %%" [string range $name 6 end-4] $value}] {, }]"
    measure::figure rj_ps [dict get $figures rj_ps]
    foreach name {ring bias pump2 pump1 divider} {
        measure::figure rj_${name}_ps [dict get $figures rj_${name}_ps]
    }
    foreach line $jitter_lines {
        measure::figure rj_line_${line}_ps [dict get $figures rj_line_${line}_ps]
    }
    foreach line $jitter_lines {
        measure::figure dfdv_${line}_hz_per_v [dict get $figures dfdv_${line}_hz_per_v]
    }
    foreach name {line_asymmetry_pct line_drift_pct dfdi_common_hz_per_a dfdi_common_lines_hz_per_a dfdi_common_deck_hz_per_a \
            ring_free_l1mhz_dbc ring_harmonics sj_pp_ps} {
        measure::figure $name [dict get $figures $name]
    }
    measure::figure pushing_pct_per_pct $pushing
    foreach name {isf_rms isf_dc kick_swing_pct kick_phase_max_rad} {
        measure::figure $name [dict get $figures $name]
    }
    puts stderr [format "jitter: the estimate added %.0f s to the bench" [expr {([clock milliseconds] - $started) / 1000.0}]]
}
