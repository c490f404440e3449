# Ring stage noise by device

# Roles of the stage's devices, matched on the instance name
set ring_noise_roles {
    {buffer loads} {nbd* nbb*}
    {buffer pair} {nc1* nc2*}
    {buffer tail} {ntc*}
    {output loads} {nld* nlb*}
    {slow pair} {ns1* ns2*}
    {fast pair} {nf1* nf2*}
    {tails} {ntf* nts*}
    {capacitance loads} {nk*}
    {slices on the buffer} {nba* nbc*}
    {slices on the outputs} {nla* nlc*}
}

# Read an ngspice ASCII raw file of one real plot as a dict of vectors
proc ring_noise_raw {path} {
    set text [measure::read_text raw $path]
    set lines [split $text \n]
    set count ""
    set points ""
    set names {}
    set values {}
    set part head
    set number 0
    foreach line $lines {
        incr number
        if {$part eq "head"} {
            if {[regexp {^Flags:\s*(.*)$} $line -> flags] && [string trim $flags] ne "real"} {
                error "raw $path: flags \"[string trim $flags]\", expected a real plot"
            }
            regexp {^No\. Variables:\s*(\d+)} $line -> count
            regexp {^No\. Points:\s*(\d+)} $line -> points
            if {[string match Variables:* $line]} {set part names}
            continue
        }
        if {$part eq "names"} {
            if {[string match Values:* $line]} {
                set part values
                continue
            }
            set fields [regexp -all -inline {\S+} $line]
            if {[llength $fields] < 3 || [lindex $fields 0] != [llength $names]} {
                error "raw $path line $number: cannot read the variable \"$line\""
            }
            lappend names [lindex $fields 1]
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} continue
        set value [lindex $fields end]
        if {[llength $fields] > 2 || ![measure::is_finite $value]} {
            error "raw $path line $number: \"[string trim $line]\" is not a value"
        }
        lappend values $value
    }
    if {$count eq "" || $points eq "" || $part ne "values"} {
        error "raw $path: no variable count, point count or values section"
    }
    if {[llength $names] != $count} {
        error "raw $path: [llength $names] variables listed, the header says $count"
    }
    if {$points < 1 || [llength $values] != $count * $points} {
        error "raw $path: [llength $values] values, expected $count variables times $points points"
    }
    set table [dict create]
    set index 0
    foreach name $names {
        if {[dict exists $table $name]} {
            # ngspice repeats some noise source names of OSDI devices; the
            # device totals, which are all that is read, are unique
            incr index
            continue
        }
        set column {}
        for {set point 0} {$point < $points} {incr point} {
            lappend column [lindex $values [expr {$point * $count + $index}]]
        }
        dict set table $name $column
        incr index
    }
    return $table
}

# Each device's output noise power at every point of a noise plot written
# with a points-per-summary argument. A device is a vector that has source
# vectors of its own (onoise_NAME_SOURCE), and the devices must add up to
# the total output noise.
proc ring_noise_devices {raw} {
    foreach name {frequency inoise_spectrum onoise_spectrum} {
        if {![dict exists $raw $name]} {error "ring_noise_devices: the noise plot has no $name"}
    }
    set names [dict keys $raw]
    set devices [dict create]
    foreach name $names {
        if {![string match onoise_* $name] || $name eq "onoise_spectrum"} continue
        set prefix ${name}_
        set children 0
        foreach other $names {
            if {[string equal -length [string length $prefix] $prefix $other]} {
                set children 1
                break
            }
        }
        if {$children} {
            dict set devices [string range $name 7 end] [lmap value [dict get $raw $name] {expr {$value * $value}}]
        }
    }
    if {[dict size $devices] == 0} {
        error "ring_noise_devices: the noise plot holds no device contributions; give the noise analysis a points-per-summary argument"
    }

    # Check the sum at every point
    set totals [lmap value [dict get $raw onoise_spectrum] {expr {$value * $value}}]
    set point 0
    foreach total $totals {
        set sum 0.0
        dict for {device powers} $devices {
            set sum [expr {$sum + [lindex $powers $point]}]
        }
        if {$total <= 0 || abs($sum - $total) > 1e-6 * $total} {
            error [format "ring_noise_devices: the devices add up to %.6g of the output noise at %.6g Hz" \
                [expr {$total > 0 ? $sum / $total : 0}] [lindex [dict get $raw frequency] $point]]
        }
        incr point
    }
    return [dict create frequency [dict get $raw frequency] \
        current [lmap value [dict get $raw inoise_spectrum] {expr {$value * $value}}] \
        output $totals devices $devices]
}

# The noise with only the devices that match the patterns, after a check
# that the others give nothing measurable at any point
proc ring_noise_keep {noise patterns} {
    set kept [dict create]
    set dropped [lrepeat [llength [dict get $noise output]] 0.0]
    dict for {device powers} [dict get $noise devices] {
        set match 0
        foreach pattern $patterns {
            if {[string match -nocase $pattern $device]} {set match 1}
        }
        if {$match} {
            dict set kept $device $powers
        } else {
            set dropped [lmap sum $dropped power $powers {expr {$sum + $power}}]
        }
    }
    foreach sum $dropped total [dict get $noise output] {
        if {$sum > 1e-9 * $total} {
            error [format "ring_noise_keep: devices outside %s give %.3g of the output noise" $patterns [expr {$sum / $total}]]
        }
    }
    if {[dict size $kept] == 0} {error "ring_noise_keep: no device matches $patterns"}
    dict set noise devices $kept
    return $noise
}

# Shares of the output noise by role at one point. Roles is a list of role
# names and glob patterns on the device name; every device must fall in
# exactly one role and every role must hold a device.
proc ring_noise_shares {noise roles point} {
    set total [lindex [dict get $noise output] $point]
    set shares [dict create]
    set members [dict create]
    foreach {role patterns} $roles {
        dict set shares $role 0.0
        dict set members $role {}
    }
    dict for {device powers} [dict get $noise devices] {
        set found {}
        foreach {role patterns} $roles {
            foreach pattern $patterns {
                if {[string match -nocase $pattern $device]} {
                    lappend found $role
                    break
                }
            }
        }
        if {[llength $found] != 1} {
            error "ring_noise_shares: device $device falls in [llength $found] roles ([join $found {, }])"
        }
        set role [lindex $found 0]
        dict set shares $role [expr {[dict get $shares $role] + [lindex $powers $point] / $total}]
        dict lappend members $role $device
    }
    dict for {role devices} $members {
        if {[llength $devices] == 0} {error "ring_noise_shares: no device falls in the role \"$role\""}
    }
    return [list $shares $members]
}

# Input level where the two inputs cross, from the cycle's sampled inputs
# (phase, inp, inn); the mean of the rising and the falling crossing
proc ring_noise_crossing {points} {
    set count [llength $points]
    if {$count < 4} {error "ring_noise_crossing: needs at least 4 phases, got $count"}
    set levels {}
    for {set index 0} {$index < $count} {incr index} {
        lassign [lindex $points $index] phase p0 n0
        lassign [lindex $points [expr {($index + 1) % $count}]] next p1 n1
        measure::require_numbers ring_noise_crossing [list $phase $p0 $n0 $p1 $n1]
        set d0 [expr {$p0 - $n0}]
        set d1 [expr {$p1 - $n1}]
        if {$d0 == 0 || $d0 * $d1 < 0} {
            set share [expr {$d0 / ($d0 - $d1)}]
            lappend levels [expr {(($p0 + $share * ($p1 - $p0)) + ($n0 + $share * ($n1 - $n0))) / 2.0}]
        }
    }
    if {[llength $levels] != 2} {
        error "ring_noise_crossing: the inputs cross [llength $levels] times in a cycle, expected 2"
    }
    return [measure::mean $levels]
}

# One stage at mid-cycle on the operating point's bias lines, loaded as in
# the jitter bench: differential and common-mode noise with each device's
# contribution, the stage's supply current and every device's drain current
proc ring_noise_stage {setup bias level f0} {
    set dir [dict get $setup dir]
    set deck [jitter_head $setup "* Quasip ring stage noise by device"]
    dict for {line value} $bias {
        append deck "vhold_$line $line 0 $value\n"
    }

    # Stage under test on its own supply source
    set copy [jitter_stage_copy d $level $level]
    set from "xstage_d inp_d inn_d outp_d outn_d vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vdd 0 vco_stage"
    set to "vstage_d vddstage_d vdd 0\nxstage_d inp_d inn_d outp_d outn_d vbn_fast vbn_slow vbn_cons vbp vbp1 vbp2 vddstage_d 0 vco_stage"
    if {[string first $from $copy] < 0} {error "ring_noise_stage: the jitter bench's stage copy has changed"}
    append deck [string map [list $from $to] $copy]
    append deck "iprobe_d outn_d outp_d dc 0 ac 1\n"
    append deck [jitter_stage_copy c $level $level]
    append deck "vprobe_c probe_c 0 dc 0 ac 1
gprobep_c 0 outp_c probe_c 0 1
gproben_c 0 outn_c probe_c 0 1
esum_c sum_c 0 poly(2) outp_c 0 outn_c 0 0 0.5 0.5
"
    # Drain current of every stage device
    set handle [open [dict get $setup netlist]]
    set text [read $handle]
    close $handle
    set names [dict create]
    foreach line [measure::subckt_lines $text vco_stage ring_noise_stage] {
        if {[regexp -nocase {^(n\S*)\s} $line -> name]} {dict set names [string tolower $name] $name}
    }
    set devices [dict keys $names]
    set control "op\nprint i(vstage_d)\n"
    foreach device $devices {
        append control "print @n.xstage_d.$device\[ids\]\n"
    }

    # Noise at f0, 2 f0 and 3 f0
    set sweep [format "lin 3 %.6g %.6g 1" $f0 [expr {3 * $f0}]]
    set raws {}
    foreach {name output probe plot} {d v(outp_d,outn_d) iprobe_d noise1 c v(sum_c) vprobe_c noise3} {
        set raw [file join $dir ring_noise_$name.raw]
        file delete -force $raw
        append control "noise $output $probe $sweep\nsetplot $plot\nset filetype=ascii\nwrite $raw\n"
        dict set raws $name $raw
    }
    jitter_spice $setup ring_noise $deck $control

    # Currents from the log
    set log [measure::read_text log [file join $dir ring_noise.log]]
    if {![regexp -line {^i\(vstage_d\)\s*=\s*(\S+)} $log -> supply] || ![measure::is_finite $supply]} {
        error "ring_noise_stage: no stage supply current in the log"
    }
    set currents [dict create]
    foreach device $devices {
        if {![regexp -line "^@n\\.xstage_d\\.$device\\\[ids\\\]\\s*=\\s*(\\S+)" $log -> current] || ![measure::is_finite $current]} {
            error "ring_noise_stage: no drain current of $device in the log"
        }
        dict set currents $device $current
    }
    # Each probe's own copy; the other copy shares only ideal bias lines
    set result [dict create supply [expr {-$supply}] currents $currents names $names]
    foreach {name mode} {d differential c common} {
        set noise [ring_noise_devices [ring_noise_raw [dict get $raws $name]]]
        dict set result $mode [ring_noise_keep $noise [list n.x*_$name.*]]
    }
    return $result
}

# Roles of the probe copy: the stage's devices by name, the next stage and
# the tap dummies as one load
proc ring_noise_copy_roles {roles} {
    set result {}
    foreach {role patterns} $roles {
        lappend result $role [lmap pattern $patterns {string cat n.xstage_d. $pattern}]
    }
    lappend result {next stage and taps} {n.xnext_d.* n.xtapa_d.* n.xtapb_d.*}
    return $result
}

# Commit of the design under test, and whether it has uncommitted changes
proc ring_noise_commit {} {
    global root
    set commit [exec git -C $root log -1 --format=%h -- cells spice]
    if {[exec git -C $root status --porcelain -- cells spice] ne ""} {
        append commit " with uncommitted changes to cells or spice"
    }
    return $commit
}

# One section of the page
proc ring_noise_section {title commit point stage roles} {
    global ring_noise_roles
    lassign $point band vd f0 level reached
    set differential [dict get $stage differential]
    set common [dict get $stage common]
    set supply [dict get $stage supply]
    set frequencies [dict get $differential frequency]
    if {[llength $frequencies] != 3} {error "ring_noise_section: expected noise at f0, 2 f0 and 3 f0"}

    set lines [list "## $title" ""]
    set where [expr {$reached ? [format "its 4.5 GHz operating point, band %d at %+.4f V of control" $band $vd] :
        [format "band %d at zero control, because the top band no longer reaches 4.5 GHz at this corner" $band]}]
    lappend lines "Design of commit $commit, ss corner, $where. The ring ran at [format %.4f [expr {$f0 / 1e9}]] GHz, and the stage's inputs cross at [format %.4f $level] V."
    lappend lines ""
    lappend lines "| Role | Devices, each with its share at f0 (%) | Share at f0 (%) | Share at 3 f0 (%) |" "|---|---|---|---|"
    lassign [ring_noise_shares $differential $roles 0] first members
    lassign [ring_noise_shares $differential $roles 2] third
    set total [lindex [dict get $differential output] 0]
    foreach {role patterns} $roles {
        set parts {}
        foreach device [lsort -dictionary [dict get $members $role]] {
            set name [string range $device 11 end]
            if {![string match n.xstage_d.* $device] || ![dict exists $stage names $name]} {
                set parts [list "next stage and two tap dummies"]
                break
            }
            lappend parts [format "%s %.1f" [dict get $stage names $name] \
                [expr {100 * [lindex [dict get $differential devices $device] 0] / $total}]]
        }
        lappend lines [format "| %s | %s | %.1f | %.1f |" $role [join $parts ", "] \
            [expr {100 * [dict get $first $role]}] [expr {100 * [dict get $third $role]}]]
    }

    # Totals and per-microampere figures
    set micro [expr {$supply * 1e6}]
    lappend lines "" "| Figure | f0 | 3 f0 |" "|---|---|---|"
    foreach {name noise} [list differential $differential {common-mode} $common] {
        set at1 [lindex [dict get $noise current] 0]
        set at3 [lindex [dict get $noise current] 2]
        lappend lines [format "| %s noise current (A²/Hz) | %.4g | %.4g |" [string totitle $name 0 0] $at1 $at3]
        lappend lines [format "| %s noise current per µA of stage current (A²/Hz) | %.4g | %.4g |" [string totitle $name 0 0] \
            [expr {$at1 / $micro}] [expr {$at3 / $micro}]]
    }
    set currents [dict get $stage currents]
    set tails {}
    foreach {label pattern} {fast ntf* slow nts* buffer ntc*} {
        set sum 0.0
        foreach device [dict keys $currents $pattern] {
            set sum [expr {$sum + [dict get $currents $device]}]
        }
        lappend tails [format "%s %.2f µA" $label [expr {$sum * 1e6}]]
    }
    lappend lines "" [format "The stage draws %.2f µA at this point (tails: %s). The shares are those of the differential output noise." \
        $micro [join $tails ", "]]
    return $lines
}

# Write the page, keeping the other section as it stands
proc ring_noise_page {path title lines} {
    set sections [dict create]
    if {[file exists $path]} {
        set handle [open $path]
        set text [read $handle]
        close $handle
        set current ""
        foreach line [split $text \n] {
            if {[regexp {^## (.+)$} $line -> heading]} {
                set current $heading
                dict set sections $current {}
                continue
            }
            if {$current ne ""} {dict lappend sections $current $line}
        }
    }
    set body [lrange $lines 2 end]
    while {[lindex $body end] eq ""} {set body [lrange $body 0 end-1]}
    dict set sections $title $body

    set page [list "# Ring stage noise by device" "" \
        "Generated by `make ring-noise` (bench_ring_noise in benches/ring_noise.tcl) from the schematic: exported leaves with 0.15 fF on every net, at ss (0.665 V, 125 C). Each section is written by its own run, named by its heading (`make ring-noise SECTION=before` or `SECTION=after`), and the run leaves the other section as it stands. Do not edit this page by hand." "" \
        "The stage runs at mid-cycle: both inputs at the level where they cross in the ring's own cycle, and the six bias lines at their mean over that cycle, both taken from the jitter bench's kick run at the operating point. It drives a next stage and two tap dummies, as every ring node does. The shares are each device's part of the differential output noise current from ngspice's per-device noise summary, whose parts must add up to the total within one part in a million. Noise currents are one-sided densities at f0 and at 3 f0. Note that at mid-cycle the buffer's outputs cross too, which in the ring they never do while the stage's own inputs cross, so the table overstates what the buffer adds to the ring's phase noise. Designs are compared by the ring's phase noise, which the model bench gives."]
    foreach heading {Before After} {
        if {[dict exists $sections $heading]} {
            set body [dict get $sections $heading]
            while {[lindex $body end] eq ""} {set body [lrange $body 0 end-1]}
            lappend page "" "## $heading" {*}$body
        }
    }
    set handle [open $path w]
    puts $handle [join $page \n]
    close $handle
}

# Bench ring_noise: one stage's noise by device at the 4.5 GHz operating point
proc bench_ring_noise {} {
    global env root ring_noise_roles
    set section [expr {[info exists env(RING_NOISE_SECTION)] ? $env(RING_NOISE_SECTION) : "after"}]
    if {$section ni {before after}} {error "RING_NOISE_SECTION must be before or after, got \"$section\""}
    set setup [corner]
    set common [common_reference $setup]
    set target 4.5e9

    # Operating point; band 7 at zero control where the top band falls short
    set point [operating_point $setup $target $common 1 1]
    set band [dict get $point band]
    set frequencies [lmap pair [dict get $point points] {lindex $pair 1}]
    set reached [expr {$target >= [tcl::mathfunc::min {*}$frequencies] && $target <= [tcl::mathfunc::max {*}$frequencies]}]
    if {$reached} {
        set vd [dict get $point vd]
    } else {
        set band 7
        set vd 0.0
        puts stderr "ring_noise: the top band does not reach 4.5 GHz, so the stage runs at band 7 with zero control"
    }
    set f0 [lindex [vco_point $setup $band $vd $common] 0]

    # Bias lines and inputs from the kick run
    set folder [file join [dict get $setup dir] ring_noise]
    file mkdir $folder
    set isf [jitter_isf_run $setup $band $vd $common $f0 $folder]
    set level [ring_noise_crossing [dict get $isf points]]
    set stage [ring_noise_stage $setup [dict get $isf bias] $level $f0]

    set roles [ring_noise_copy_roles $ring_noise_roles]
    set lines [ring_noise_section [string totitle $section] [ring_noise_commit] \
        [list $band $vd $f0 $level $reached] $stage $roles]
    ring_noise_page [file join $root doc results ring-noise.md] [string totitle $section] $lines

    # Figures for the log
    set micro [expr {[dict get $stage supply] * 1e6}]
    measure::figure f0_ghz [expr {$f0 / 1e9}]
    measure::figure stage_current_ua $micro
    foreach {name mode} {differential differential common common} {
        set current [dict get $stage $mode current]
        measure::figure ${name}_f0_a2_per_hz_ua [expr {[lindex $current 0] / $micro}]
        measure::figure ${name}_3f0_a2_per_hz_ua [expr {[lindex $current 2] / $micro}]
    }
}
