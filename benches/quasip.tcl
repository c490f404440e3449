#!/usr/bin/env tclsh
# Quasip command benches

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require quasip::measure

# Corner and run folder
proc corner {} {
    global env root
    set names {tt {0.70 25 1.0} ss {0.665 125 1.2} ff {0.735 -40 0.8}}
    set name [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
    if {![dict exists $names $name]} {
        error "unknown corner $name: expected tt, ss or ff"
    }
    lassign [dict get $names $name] vdd temp cscale
    foreach {key variable} {SIGNOFF_VDD vdd SIGNOFF_TEMP temp SIGNOFF_CSCALE cscale} {
        if {[info exists env($key)]} {set $variable $env($key)}
    }
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build run $name]}]
    file mkdir $dir
    set models [measure::require_pdk]

    # Use the sign-off header and netlist where given, else the exported leaves
    if {[info exists env(SIGNOFF_HEADER)]} {
        set header $env(SIGNOFF_HEADER)
        set netlist $env(SIGNOFF_NETLIST)
    } else {
        set header [file join $dir header.spice]
        set handle [open $header w]
        puts $handle ".include [file join $models 7nm_[string toupper $name].pm]"
        puts $handle ".temp $temp\n.param vdd=$vdd\n.param cscale=$cscale"
        close $handle
        set netlist [file join $dir cells.spice]
        set handle [open $netlist w]
        foreach cell {pfd cp lpf biasgen startup vco_stage div2 tspc_div outbuf} {
            set path [file join $root build cells $cell.spice]
            if {![file exists $path]} {error "missing $path: run make cells first"}
            set source [open $path]
            puts $handle [read $source]
            close $source
        }
        close $handle
        set spiceinit [file join $dir .spiceinit]
        set handle [open $spiceinit w]
        puts $handle "set num_threads=1\nset ng_nomodcheck\nosdi [file join $env(PDK_ROOT) asap7 models osdi bsimcmg.osdi]"
        close $handle
        set env(SPICE_USERINIT_DIR) $dir
    }
    return [dict create name $name vdd $vdd temp $temp cscale $cscale dir $dir header $header netlist $netlist]
}

# Deck head shared by every run
proc deck_head {setup title} {
    global root
    set cwire [expr {[info exists ::env(QUASIP_CWIRE)] ? $::env(QUASIP_CWIRE) : "0.15f"}]
    return "$title
.include [dict get $setup header]
.include [dict get $setup netlist]
.include [file join $root spice vco.spice]
.include [file join $root spice quasip_pll.spice]
.param cwire=$cwire
.option chgtol=1e-16
vsupply vdd 0 pwl(0 0 1n {vdd})
"
}

# Run one deck and return its table
proc run_spice {setup name deck vectors} {
    set dir [dict get $setup dir]
    set table [file join $dir $name.txt]
    set log [file join $dir $name.log]
    file delete -force $table
    append deck ".control
set wr_singlescale
set wr_vecnames
option numdgt=10
run
wrdata $table $vectors
echo quasip run complete
.endc
.end
"
    set handle [open [file join $dir $name.sp] w]
    puts $handle $deck
    close $handle
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} message]} {
        error "ngspice failed on $name: see $log"
    }
    measure::check_log $log
    return [measure::read_table $table]
}

# Band code as three supply-tied levels
proc band_levels {band} {
    set text ""
    foreach bit {0 1 2} {
        set level [expr {($band >> $bit) & 1 ? "vdd" : "0"}]
        append text "rband$bit band$bit $level 1k\n"
    }
    return $text
}

# Oscillator with its real loads at one band and control voltage
proc vco_point {setup band vd {common 0.457}} {
    set deck [deck_head $setup "* Quasip oscillator point"]
    append deck [band_levels $band]
    append deck "
vcontrolp cpdrive 0 [expr {$common + $vd / 2.0}]
vcontroln cndrive 0 [expr {$common - $vd / 2.0}]
rcontrolp cpdrive vcp 100
rcontroln cndrive vcn 100
xfilter vcp vcn 0 vdd 0 lpf
xvco vcp vcn band0 band1 band2 ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n vbn_fast vbn_slow vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vdd 0 vco
xloads ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n enable clkp clkn half vbias vdd 0 ring_loads
renable enable vdd 1k
cspinep clkp 0 40f
cspinen clkn 0 40f
xcounter half 0 0 0 fb vdd 0 tspc_div
.ic v(vcp)=[expr {$common + $vd / 2.0}] v(vcn)=[expr {$common - $vd / 2.0}]
.tran 1p 8n 0 4p
"
    set table [run_spice $setup vco_b${band}_[format %+.3f $vd] $deck "v(ph0p) v(ph0n) v(xvco.xbias.vcmref)"]
    set times [dict get $table time]
    set plus [dict get $table v(ph0p)]
    set minus [dict get $table v(ph0n)]
    set difference {}
    foreach p $plus m $minus {lappend difference [expr {$p - $m}]}
    set frequency [measure::frequency $times $difference 0.0 5e-9]
    set swing [measure::swing $times $plus $minus 5e-9]
    set reference [lindex [dict get $table v(xvco.xbias.vcmref)] end]
    puts stderr [format "vco band %d vd %+.3f V: %.3f GHz, swing %.3f V" $band $vd [expr {$frequency / 1e9}] $swing]
    return [list $frequency $swing $reference]
}

# Bench vco: every band over the control range
proc bench_vco {} {
    set setup [corner]
    set common [lindex [vco_point $setup 0 0.0] 2]
    puts stderr [format "vco common-mode reference %.4f V" $common]
    set controls {-0.12 0.0 0.12}
    set bands {}
    set swings {}
    for {set band 0} {$band < 8} {incr band} {
        set frequencies {}
        foreach vd $controls {
            lassign [vco_point $setup $band $vd $common] frequency swing
            lappend frequencies $frequency
            if {$frequency >= 2.5e9 && $frequency <= 4.5e9} {lappend swings $swing}
        }
        lappend bands [list [measure::worst_min $frequencies] [measure::worst_max $frequencies]]
    }
    measure::figure fmin_ghz [expr {[lindex $bands 0 0] / 1e9}]
    measure::figure fmax_ghz [expr {[lindex $bands end 1] / 1e9}]
    measure::figure overlap_pct [measure::band_overlap $bands]
    if {[llength $swings] == 0} {error "no sweep point fell between 2.5 and 4.5 GHz"}
    measure::figure swing_var_pct [measure::swing_variation $swings]
}


# Band and control voltage nearest a target frequency, from short open-loop runs
proc preset_for {setup target common} {
    set low 0
    set high 7
    set best ""
    while {$low <= $high} {
        set band [expr {($low + $high) / 2}]
        lassign [vco_point $setup $band 0.0 $common] frequency
        if {$best eq "" || abs($frequency - $target) < abs([lindex $best 1] - $target)} {
            set best [list $band $frequency]
        }
        if {$frequency > $target} {set high [expr {$band - 1}]} else {set low [expr {$band + 1}]}
    }
    set band [lindex $best 0]

    # Interpolate the control voltage on three points of that band
    set points [list [list 0.0 [lindex $best 1]]]
    foreach vd {-0.08 0.08} {
        lassign [vco_point $setup $band $vd $common] frequency
        lappend points [list $vd $frequency]
    }
    set points [lsort -real -index 1 $points]
    set vd 0.0
    foreach {a b} [concat [lrange $points 0 1] [lrange $points 1 2]] {
        lassign $a v0 f0
        lassign $b v1 f1
        if {$target >= $f0 && $target <= $f1 && $f1 > $f0} {
            set vd [expr {$v0 + ($v1 - $v0) * ($target - $f0) / ($f1 - $f0)}]
        }
    }
    if {$target < [lindex $points 0 1]} {set vd [lindex $points 0 0]}
    if {$target > [lindex $points end 1]} {set vd [lindex $points end 0]}
    set slope [expr {([lindex $points end 1] - [lindex $points 0 1]) / ([lindex $points end 0] - [lindex $points 0 0])}]
    puts stderr [format "loop preset: band %d, vd %+.4f V, %.3g Hz/V" $band $vd $slope]
    return [list $band $vd $slope]
}

# Whole transistor loop deck
proc loop_deck {setup ndiv band vd common enable_at ref_delay stop {pump_gate ""}} {
    set select [expr {$ndiv / 2 - 5}]
    set deck [deck_head $setup "* Quasip loop at N = $ndiv"]
    append deck [band_levels $band]
    foreach bit {0 1 2} {
        set level [expr {($select >> $bit) & 1 ? "vdd" : "0"}]
        append deck "rnsel$bit nsel$bit $level 1k\n"
    }
    append deck "
vreference refsource 0 pulse(0 {vdd} $ref_delay 20p 20p 1.98n 4n)
rreference refsource ref 1k
venable enablesource 0 pwl(0 0 $enable_at 0 [expr {$enable_at + 20e-12}] {vdd})
renable enablesource enable 1k
rpreset preset 0 1k
xpll ref enable preset nsel0 nsel1 nsel2 band0 band1 band2 clkp clkn fb vcp vcn vdd 0 quasip_pll
cspinep clkp 0 40f
cspinen clkn 0 40f
.ic v(vcp)=[expr {$common + $vd / 2.0}] v(vcn)=[expr {$common - $vd / 2.0}][expr {$pump_gate eq "" ? "" : " v(xpll.vbp_cp)=$pump_gate"}]
.tran 2p $stop 0 4p
"
    return $deck
}

# Bench loop: preset near lock, a phase error, then settle
proc bench_loop {} {
    global env
    if {![info exists env(SIGNOFF_NDIV)]} {error "SIGNOFF_NDIV is not set"}
    set ndiv [measure::check_ndiv $env(SIGNOFF_NDIV)]
    set setup [corner]
    set target [expr {$ndiv * 250e6}]
    set cycles [expr {[info exists env(QUASIP_LOOP_CYCLES)] ? $env(QUASIP_LOOP_CYCLES) : 60}]
    set window 20
    set bound 4e-12
    set common [lindex [vco_point $setup 0 0.0] 2]
    lassign [preset_for $setup $target $common] band vd slope

    # Settle the pumps' common-mode loop with the detector held off, then
    # correct the control voltage and start from the settled pump gate
    set half [expr {[dict get $setup vdd] / 2.0}]
    set probe [loop_deck $setup $ndiv $band $vd $common 1 1 40e-9]
    set table [run_spice $setup loop_settle $probe "v(xpll.ph0p) v(xpll.ph0n) v(vcp) v(vcn) v(xpll.vbp_cp)"]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(xpll.ph0p)] m [dict get $table v(xpll.ph0n)] {expr {$p - $m}}]
    set frequency [measure::frequency $times $difference 0.0 32e-9]
    set pump_gate [lindex [dict get $table v(xpll.vbp_cp)] end]
    set common [expr {([lindex [dict get $table v(vcp)] end] + [lindex [dict get $table v(vcn)] end]) / 2.0}]
    puts stderr [format "loop settle: vd %+.4f V gives %.4f GHz, pump gate %.4f V, common mode %.4f V" $vd [expr {$frequency / 1e9}] $pump_gate $common]
    set vd [expr {$vd + ($target - $frequency) / $slope}]

    set probe [loop_deck $setup $ndiv $band $vd $common 1 1 16e-9 $pump_gate]
    set table [run_spice $setup loop_probe $probe "v(fb) v(xpll.ph0p) v(xpll.ph0n)"]
    set times [dict get $table time]
    set difference [lmap p [dict get $table v(xpll.ph0p)] m [dict get $table v(xpll.ph0n)] {expr {$p - $m}}]
    set frequency [measure::frequency $times $difference 0.0 8e-9]
    puts stderr [format "loop probe: vd %+.4f V gives %.4f GHz" $vd [expr {$frequency / 1e9}]]
    set edges [measure::crossings $times [dict get $table v(fb)] $half rise]
    set edges [lmap edge $edges {if {$edge > 12e-9} {set edge} else continue}]
    if {[llength $edges] < 1} {error "the divider gave no edge in the probe run"}
    set first [lindex $edges 0]

    # Start the reference 100 ps ahead of a divider edge
    set enable_at [expr {$first - 0.5e-9}]
    set ref_delay [expr {$first - 100e-12 - 10e-12}]
    set stop [expr {$ref_delay + $cycles * 4e-9 + 1e-9}]
    set started [clock seconds]
    set table [run_spice $setup loop_n$ndiv [loop_deck $setup $ndiv $band $vd $common $enable_at $ref_delay $stop $pump_gate] "v(ref) v(fb) v(vcp) v(vcn) i(vsupply)"]
    puts stderr "loop run took [expr {[clock seconds] - $started}] s"

    set times [dict get $table time]
    set ref_edges [measure::crossings $times [dict get $table v(ref)] $half rise]
    set fb_edges [measure::crossings $times [dict get $table v(fb)] $half rise]
    set offsets [measure::edge_offsets $ref_edges $fb_edges]
    set step 0
    foreach offset $offsets {
        puts stderr [format "loop cycle %3d: fb - ref %+8.2f ps" [incr step] [expr {$offset * 1e12}]]
    }
    set status [measure::lock_status $ref_edges $fb_edges $window $bound]
    measure::figure locked [dict get $status locked]
    if {[dict get $status static_phase] ne ""} {
        measure::figure static_phase_ps [expr {[dict get $status static_phase] * 1e12}]
    }
    set from [lindex $ref_edges end-$window]
    set to [lindex $ref_edges end]
    set power [measure::power $times [dict get $table i(vsupply)] [dict get $setup vdd] $from $to]
    measure::figure power_mw [expr {$power * 1e3}]
}

# Dispatch
set bench [lindex $argv 0]
switch -- $bench {
    vco {bench_vco}
    loop {bench_loop}
    default {
        puts stderr "usage: quasip.tcl vco|loop"
        exit 2
    }
}
