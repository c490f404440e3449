# outbuf block testbench

# Buffer driven at the ring's levels behind 1 kohm and biased by the bias
# generator, with enable low, high, then low again. The buffer's bias
# comes off the reference, so the generator's preset is simply held high.
proc outbuf_case {setup frequency swing} {
    set vdd [dict get $setup vdd]
    set rise 3e-9
    set fall 6e-9
    set stop 9e-9
    set step [expr {min(1.0 / $frequency / 50.0, 2e-12)}]
    set common [expr {$vdd - $swing / 2.0}]
    set deck [deck_head $setup "* outbuf at [format %.2f [expr {$frequency / 1e9}]] GHz"]
    append deck [band_levels 0]
    append deck "
vlevel level 0 pwl(0 0 1n $common)
vdrivep sourcep level sin(0 [expr {$swing / 2.0}] $frequency 1n 0 0)
vdriven sourcen level sin(0 [expr {$swing / 2.0}] $frequency 1n 0 180)
rdrivep sourcep inp 1k
rdriven sourcen inn 1k
venable enablesource 0 pwl(0 0 $rise 0 [expr {$rise + 20e-12}] {vdd} $fall {vdd} [expr {$fall + 20e-12}] 0)
renable enablesource enable 1k
vcontrol cdrive 0 0.457
rcontrolp cdrive vcp 100
rcontroln cdrive vcn 100
xbias vcp vcn vbn_fast vbn_slow vbn_cons vbp vbn_cp1 vbn_cp2 vbp_cp vbp_cp2 vbias vbp1 vbp2 band0 band1 band2 preset kick sense vcmref vdd 0 biasgen
rpreset preset vdd 1k
xstart kick sense vdd 0 startup
xbuffer inp inn enable clkp clkn vbias vdd 0 outbuf
cspinep clkp 0 40f
cspinen clkn 0 40f
.tran $step $stop 0 $step
"
    set name outbuf_[format %.2f [expr {$frequency / 1e9}]]_[format %.2f $swing]
    set table [run_spice $setup $name $deck "v(clkp) v(clkn)"]
    set times [dict get $table time]

    # Check both outputs while enable is low, before and after the enabled span
    set held 0.0
    foreach {from to} [list 1.5e-9 $rise [expr {$fall + 0.3e-9}] $stop] {
        foreach output {clkp clkn} {
            lassign [measure::level_range $times [dict get $table v($output)] $from $to] - high
            set held [expr {max($held, $high)}]
        }
    }

    # Check the enabled outputs toggle at the input frequency
    set from [expr {$rise + 0.5e-9}]
    set edges [measure::after_time [measure::crossings $times [dict get $table v(clkp)] [expr {$vdd / 2}] rise] $from]
    set edges [lmap edge $edges {if {$edge < $fall} {set edge} else continue}]
    set follows 0
    if {[llength $edges] >= 3} {
        set ratios [measure::period_ratios $edges [expr {1.0 / $frequency}]]
        set follows [expr {[measure::settled_from $ratios 1.0 0.1] == 0}]
    }
    lassign [measure::level_range $times [dict get $table v(clkp)] $from $fall] low high
    puts stderr [format "outbuf, swing %.2f V, %.2f GHz: held at most %.3f V while disabled, enabled %s from %.3f to %.3f V" \
        $swing [expr {$frequency / 1e9}] $held [expr {$follows ? "follows the input" : "fails"}] $low $high]
    return [dict create held $held follows $follows]
}

# Bench outbuf_block: hold and toggle at both ring swings
proc bench_outbuf_block {} {
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    puts stderr "outbuf block bench at $label"
    set failures 0
    set held 0.0
    set following 0
    foreach swing {0.15 0.35} {
        foreach frequency {2.0e9 4.5e9 7.0e9} {
            set result [outbuf_case $setup $frequency $swing]
            set held [expr {max($held, [dict get $result held])}]
            if {[dict get $result held] > 0.1 * [dict get $setup vdd]} {incr failures}
            if {[dict get $result follows]} {incr following} else {incr failures}
        }
    }
    puts stderr "outbuf block bench at $label: $failures failures"
    measure::figure held_max_v $held
    measure::figure following_cases $following
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}
