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
    set names {fb_counter gray_sync band_search lock_detect sequencer quasip_ctrl}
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
    foreach name {railed coincident slip fixed dead restart recal force registers} {
        lappend cases [list $name +case=$name +corner=0 +n=18]
    }
    return $cases
}

# Run one case and read its lines
proc logic_case {image dir name plusargs} {
    set log [file join $dir $name.log]
    set failed [catch {exec timeout 300 vvp -n $image {*}$plusargs > $log 2>@1}]
    set handle [open $log]
    set lines [split [string trim [read $handle]] \n]
    close $handle

    set result [dict create checks 0 failed {} misses {} info {} done 0]
    if {$failed} {
        dict lappend result failed "$name: vvp exited with an error, see $log"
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
        } elseif {[regexp {^case \S+ done failures (\d+)$} $line]} {
            dict set result done 1
        } elseif {[regexp {\$finish called at} $line]} {
            continue
        } else {
            dict lappend result failed "$name: unparsed line: $line"
        }
    }
    if {![dict get $result done]} {
        dict lappend result failed "$name: the case did not finish"
    }
    return $result
}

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
    global root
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
