# Oscillator bench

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
