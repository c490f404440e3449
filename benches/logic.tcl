# Logic bench: synthesis, the cases around the loop model, the reset test

# Synthesis warnings that carry no fault, each with its reason
proc harmless_warnings {} {
    return {
        {ABC: Warning: The network is combinational}
        {abc runs a purely combinational sub-network of a module; the flops are mapped outside it}
    }
}

proc logic_sources {} {
    global root
    set names {fb_counter gray_sync band_search lock_detect sequencer duty_sar quasip_ctrl}
    return [lmap name $names {file join $root rtl $name.sv}]
}

proc logic_dir {} {
    global env root
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build run logic]}]
    file mkdir $dir
    return $dir
}

proc require_tools {names} {
    foreach name $names {
        if {[auto_execok $name] eq ""} {
            error "missing tool: $name"
        }
    }
}

# Synthesise the logic with Yosys and return the checks that failed
proc logic_synthesis {dir} {
    set log [file join $dir synthesis.log]
    set script "read_slang [join [logic_sources]] --top quasip_ctrl; synth -top quasip_ctrl; check -assert; stat"
    puts stderr "logic: synthesis with yosys read_slang"
    set failed [catch {exec env TMPDIR=/tmp yosys -p $script > $log 2>@1}]
    set handle [open $log]
    set text [read $handle]
    close $handle

    set failures {}
    if {$failed} {
        lappend failures "yosys failed: see $log"
    }
    set allowed [dict keys [harmless_warnings]]
    foreach line [split $text \n] {
        if {![regexp -nocase {warning} $line] || [regexp {0 warnings} $line]} continue
        set known 0
        foreach pattern $allowed {
            if {[string first $pattern $line] >= 0} {set known 1}
        }
        if {$known} {
            puts stderr "logic: synthesis note, no fault: [string trim $line]"
        } else {
            lappend failures "synthesis warning: [string trim $line]"
        }
    }
    if {![regexp {Found and reported 0 problems} $text]} {
        lappend failures "synthesis check did not report 0 problems"
    }
    if {![regexp {Number of cells:\s+(\d+)|(\d+)\s+cells\n} $text -> cells other]} {
        lappend failures "synthesis printed no cell count"
    } else {
        puts stderr "logic: synthesised to [expr {$cells ne "" ? $cells : $other}] generic cells"
    }
    return $failures
}

# Compile one testbench
proc logic_compile {dir top files} {
    global root
    set image [file join $dir $top.vvp]
    if {[catch {exec iverilog -g2012 -I [file join $root benches logic] -s $top -o $image \
            {*}[logic_sources] {*}$files 2>@1} output]} {
        error "iverilog failed on $top: $output"
    }
    return $image
}

# Every case: name, plusargs
proc logic_cases {} {
    set cases {}
    foreach corner {0 1 2} label {tt ss ff} {
        foreach n {10 12 14 16 18} {
            lappend cases [list cold_${label}_n$n +case=cold +corner=$corner +n=$n]
        }
        for {set pair 0} {$pair < 7} {incr pair} {
            lappend cases [list midway_${label}_b$pair +case=midway +corner=$corner +pair=$pair]
        }
        lappend cases [list above_$label +case=above +corner=$corner +n=18]
        lappend cases [list below_$label +case=below +corner=$corner +n=10]
    }
    foreach corner {0 1 2} label {tt ss ff} {
        lappend cases [list step_$label +case=step +corner=$corner +n=18]
    }
    foreach name {railed coincident slip fixed dead restart recal force registers} {
        lappend cases [list $name +case=$name +corner=0 +n=18]
    }

    # Duty-cycle readings: codes that set and clear every bit, then offsets
    foreach code {0 1 42 63 64 85 126 127} {
        lappend cases [list duty_d$code +case=duty +corner=0 +n=18 +duty=$code +offset=0]
    }
    foreach {offset code} {3 85 -5 42 3 124 -5 5} {
        set label [expr {$offset < 0 ? "m[expr {-$offset}]" : "p$offset"}]
        lappend cases [list offset_${label}_d$code +case=duty +corner=0 +n=18 +duty=$code +offset=$offset]
    }
    lappend cases [list duty_after_lock +case=duty_after_lock +corner=0 +n=18 +duty=85 +offset=0]
    lappend cases [list duty_restart +case=duty_restart +corner=0 +n=18 +duty=85 +offset=3]
    lappend cases [list duty_slip +case=duty_slip +corner=0 +n=18 +duty=42 +offset=-5]
    return $cases
}

# Run one case and read its lines
proc logic_case {image dir name plusargs} {
    set log [file join $dir $name.log]
    set failed [catch {exec timeout 300 vvp -n $image {*}$plusargs > $log 2>@1}]
    set handle [open $log]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    if {$failed} {
        set failed "vvp exited with an error, see $log"
    }
    return [logic_parse $name $lines $failed]
}

# Checks, misses and notes of one case's lines; any other line fails
proc logic_parse {name lines failed} {
    set result [dict create checks 0 failed {} misses {} info {} done 0 offsets {} params {}]
    if {$failed ne "0" && $failed ne ""} {
        dict lappend result failed "$name: $failed"
    }
    foreach line $lines {
        if {[regexp {^check (\S+) (\S+) (pass|fail) (.*)$} $line -> case what verdict detail]} {
            dict incr result checks
            if {$verdict eq "fail"} {
                dict lappend result failed "$name: $what: $detail"
            }
        } elseif {[regexp {^miss \S+ (.*)$} $line -> detail]} {
            dict lappend result misses "$name: $detail"
        } elseif {[regexp {^info \S+ (.*)$} $line -> detail]} {
            dict lappend result info $detail
        } elseif {[regexp {^offset \S+ \d+ (\S+)$} $line -> value] && [string is double -strict $value]} {
            dict lappend result offsets $value
        } elseif {[regexp {^param \S+ (\w+) (\S+)$} $line -> key value] && [string is double -strict $value]} {
            dict set result params [dict merge [dict get $result params] [dict create $key $value]]
        } elseif {[regexp {^case \S+ done failures (\d+)$} $line]} {
            dict set result done 1
        } elseif {[regexp {^\S+\.sv:\d+: \$finish called at \d+ } $line]} {
            continue
        } else {
            dict lappend result failed "$name: unparsed line: $line"
        }
    }
    if {![dict get $result done]} {
        dict lappend result failed "$name: the case did not finish"
    }
    if {[dict get $result checks] == 0} {
        dict lappend result failed "$name: no checks"
    }
    return $result
}

# The loop model's response against the Python model's on the same loop
proc logic_agreement {dir name result} {
    set params [dict get $result params]
    set offsets [dict get $result offsets]
    foreach key {n f_ref_hz c_f icp1_a icp2_a kv_hz_per_v kv_low_hz_per_v kv_high_hz_per_v dfdi_hz_per_a freq_hz} {
        if {![dict exists $params $key]} {
            return [list "$name: no $key for the model comparison"]
        }
    }
    if {[llength $offsets] < 100} {
        return [list "$name: [llength $offsets] offsets, 150 expected"]
    }
    set path [file join $dir $name.params]
    set handle [open $path w]
    puts $handle "# Loop of the logic bench's model, case $name"
    dict for {key value} $params {
        if {$key ne "freq_hz"} {puts $handle "$key = $value"}
    }
    close $handle
    set table [file join $dir $name.offsets]
    set handle [open $table w]
    foreach value $offsets {puts $handle [format %.6e [expr {$value * 1e-12}]]}
    close $handle

    if {[catch {run_model compare $path $table --phase-ps=[lindex $offsets 0] --freq-hz=[dict get $params freq_hz]} figures]} {
        return [list "$name: $figures"]
    }
    set error [dict get $figures step_error_pct]
    puts stderr [format "logic: case %s: the loop model follows the Python model within %.2f %% of its first offset" $name $error]
    if {!($error <= 5.0)} {
        return [list [format "%s: the loop model departs from the Python model by %.2f %% of its first offset" $name $error]]
    }
    return {}
}

# Step cases whose departure from the Python model beyond 5 % is a listed
# miss, with its reason; the case still runs, and its figure is printed.
# At ff the band tables give each band's curve by three points, and the
# parabola through band 6's points (3.162, 4.356 and 8.295 GHz) puts the
# 4.5 GHz lock at +6.7 mV with a tangent of 22.7 GHz/V, where the model
# bench measured +4.7 mV and 23.7 GHz/V on the oscillator's finer points;
# the two loop models then part by 8.1 % (band tables of commit 3c73afd)
set logic_step_misses [dict create step_ff "the band tables' three-point curve at ff puts the gain at the lock point about 4 % below the oscillator's"]

# Run the reset test and return its count of unknown bits
proc logic_reset {dir} {
    global root
    set image [logic_compile $dir reset_tb [list [file join $root benches logic reset_tb.sv]]]
    set log [file join $dir reset.log]
    if {[catch {exec vvp -n $image > $log 2>@1}]} {
        error "the reset test failed to run: see $log"
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match unknown* $line]} {puts stderr "logic: reset test: $line"}
    }
    if {![regexp -line {^reset_unknowns (\d+)$} $text -> count]} {
        error "the reset test printed no count: see $log"
    }
    return $count
}

# Bench logic: failures and reset_unknowns
proc bench_logic {} {
    global root logic_step_misses
    require_tools {iverilog vvp yosys}
    set dir [logic_dir]
    set failures [logic_synthesis $dir]

    set image [logic_compile $dir logic_tb [list [file join $root benches logic loop_model.sv] \
        [file join $root benches logic logic_tb.sv]]]
    set checks 0
    set misses {}
    set cases [logic_cases]
    foreach case $cases {
        set plusargs [lassign $case name]
        set result [logic_case $image $dir $name $plusargs]
        incr checks [dict get $result checks]
        lappend failures {*}[dict get $result failed]
        if {[string match step_* $name]} {
            incr checks
            set departures [logic_agreement $dir $name $result]
            if {[dict exists $logic_step_misses $name]} {
                foreach departure $departures {
                    lappend misses "$departure ([dict get $logic_step_misses $name])"
                }
            } else {
                lappend failures {*}$departures
            }
        }
        lappend misses {*}[dict get $result misses]
        set verdict [expr {[llength [dict get $result failed]] ? "FAILED" : "passed"}]
        puts stderr "logic: case $name $verdict ([dict get $result checks] checks)"
    }

    foreach failure $failures {
        puts stderr "logic: failed: $failure"
    }
    foreach miss $misses {
        puts stderr "logic: listed miss: $miss"
    }
    puts stderr "logic: [llength $cases] cases, $checks checks, [llength $failures] failed, [llength $misses] listed misses"
    measure::figure failures [llength $failures]
    measure::figure listed_misses [llength $misses]
    measure::figure reset_unknowns [logic_reset $dir]
}

# Band that the logic's search keeps for a target, with the ring measured at
# zero control in each band the search visits
proc logic_search {setup target common} {
    global root
    require_tools {iverilog vvp}
    set ndiv [expr {round($target / 250e6)}]
    if {abs($ndiv * 250e6 - $target) > 1.0} {
        error "target [expr {$target / 1e9}] GHz is not a whole multiple of the 250 MHz reference"
    }
    set dir [dict get $setup dir]
    set image [logic_compile $dir search_tb [list [file join $root benches logic search_tb.sv]]]

    # Measure each band when the search first asks for it, with the bias
    # generator's preset high as it is while the band is searched
    set visited {}
    for {set run 0} {$run <= 8} {incr run} {
        set plusargs [list +n=$ndiv]
        dict for {band frequency} $visited {
            lappend plusargs +f$band=$frequency
        }
        if {[catch {exec timeout 120 vvp -n $image {*}$plusargs 2>@1} output]} {
            error "the band search run failed: $output"
        }
        if {[regexp -line {^need (\d)$} $output -> band]} {
            dict set visited $band [lindex [vco_point $setup $band 0.0 $common] 0]
            continue
        }
        set windows [regexp -all -inline -line {^window band \d count \d+$} $output]
        if {[regexp -line {^kept (\d)$} $output -> band]} {
            puts stderr [format "logic search for %.3f GHz: %s, kept band %d" [expr {$target / 1e9}] \
                [join [lmap line $windows {string range $line 7 end}] ", "] $band]
            return [list $band $visited]
        }
        if {[regexp -line {^search_fail$} $output]} {
            return -code error -errorcode [list QUASIP SEARCH_FAIL $visited] \
                [format "the logic's band search found no band for %.3f GHz: %s" [expr {$target / 1e9}] \
                    [join $windows ", "]]
        }
        error "the band search run printed no result: $output"
    }
    error "the band search asked for more bands than there are"
}

# Cold start and calibration at every corner and N on the model, written
# to doc/results/coldstart.md
proc bench_coldstart {} {
    global root
    require_tools {iverilog vvp git}
    set dir [logic_dir]
    set image [logic_compile $dir logic_tb [list [file join $root benches logic loop_model.sv] \
        [file join $root benches logic logic_tb.sv]]]
    set commit [exec git -C $root log -1 --format=%h -- rtl benches]
    if {[exec git -C $root status --porcelain -- rtl benches] ne ""} {
        append commit " with uncommitted changes to rtl or benches"
    }

    set rows {}
    set failures 0
    foreach case [logic_cases] {
        set plusargs [lassign $case name]
        if {![regexp {^(cold|midway)_} $name]} continue
        set result [logic_case $image $dir $name $plusargs]
        set failed [llength [dict get $result failed]]
        incr failures $failed
        set info [join [dict get $result info] \n]
        set target [set counts [set kept [set control [set cycles [set settled [set claim "-"]]]]]]
        regexp {target (\S+) GHz, counts at zero control (\S+) \(band (\d)\) and (\S+) \(band (\d)\)} $info \
            -> target first first_band second second_band
        if {[info exists first]} {
            set counts [expr {$first_band == $second_band ? "$first (band $first_band)" :
                "$first (band $first_band), $second (band $second_band)"}]
        }
        if {[regexp {locked (\d+) cycles after enable, band (\d), control (\S+) V, within 20 ps from cycle (\d+), offset at the claim (\S+) ps} \
                $info -> cycles kept control settled claim]} {
            set outcome "locked"
        } elseif {[llength [dict get $result misses]]} {
            set outcome "search_fail (listed miss)"
        } else {
            set outcome "search_fail"
        }
        if {$failed} {append outcome ", $failed failed checks"}
        lassign [split $name _] kind corner which
        lappend rows "| $corner | [expr {$kind eq "cold" ? "N = [string range $which 1 end]" : "midway, bands [string range $which 1 end] and [expr {[string range $which 1 end] + 1}]"}] | $target | $counts | $kept | $control | $settled | $cycles | $claim | $outcome |"
        puts stderr "coldstart: $name $outcome"
    }

    set path [file join $root doc results coldstart.md]
    set handle [open $path w]
    puts $handle "# Cold start and calibration on the model

Generated by `make coldstart` (benches/logic.tcl) on commit $commit; do not edit. Each row is one run of the control logic in Icarus around the loop model of the logic bench, from reset with the control preset to zero, at the band tables recorded from the oscillator bench at each corner (doc/results/band-tables.txt). The figures are the model's, fed with schematic measurements.

The counts are the exact feedback counts of the two bands the search compares over a 64-cycle window at zero control. Both times are counted in reference cycles from the one at which the detector is enabled: the settling time to the last feedback edge more than 20 ps from its reference edge, and the lock time to the lock detector's claim, which includes the 1024 cycles that it holds before it claims lock. The detector judges the count of edges, so it claims lock once the frequency is right, and the offset column gives the feedback edge's distance from its reference edge at that claim. Midway rows put the target at N = 14 midway between two band centres, by moving the reference.

| Corner | Case | Target (GHz) | Counts at zero control | Band kept | Control at lock (V) | Cycles to 20 ps | Cycles to lock | Offset at lock (ps) | Outcome |
|---|---|---|---|---|---|---|---|---|---|
[join $rows \n]

$failures checks failed in these runs."
    close $handle
    puts stderr "coldstart: wrote doc/results/coldstart.md"
    if {$failures} {
        error "$failures checks failed"
    }
}
