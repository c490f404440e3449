# Whole-loop bench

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
