# Node charge, probed copies and the split of drift and pushing

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0
source [file join $here .. benches vco.tcl]
source [file join $here .. benches push.tcl]
set cases [file join $here cases]
set pi [expr {acos(-1.0)}]

# Sampled sine, 400 samples a period over a number of periods
proc sine {frequency periods offset amplitude {delay 0.0}} {
    global pi
    set times {}
    set values {}
    set slopes {}
    set count [expr {400 * $periods}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k / (400.0 * $frequency)}]
        set phase [expr {2.0 * $pi * $frequency * ($time - $delay)}]
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin($phase)}]
        lappend slopes [expr {2.0 * $pi * $frequency * $amplitude * cos($phase)}]
    }
    return [list $times $values $slopes]
}

# Swing and edge charge
test split-swing {a sine of 0.15 V amplitude swings 0.3 V peak to peak} -body {
    lassign [sine 2e9 5 0.5 0.15] times values
    format %.4f [measure::node_swing $times $values]
} -result 0.3000

test split-charge {20 fF driven through 0.3 V takes 6 fC an edge} -body {
    lassign [sine 2e9 5 0.5 0.15] times values slopes
    set current [lmap slope $slopes {expr {20e-15 * $slope}}]
    format %.3f [expr {[measure::edge_charge $times $values $current] * 1e15}]
} -result 6.000

test split-charge-from {edges before the start time are left out} -body {
    lassign [sine 2e9 5 0.5 0.15] times values slopes
    set current [lmap slope $slopes {expr {($slope > 0 ? 20e-15 : 10e-15) * $slope}}]
    format %.3f [expr {[measure::edge_charge $times $values $current 1e-9] * 1e15}]
} -result 6.000

test split-charge-flat {a node that does not move has no edge} -body {
    lassign [sine 2e9 5 0.5 0.0] times values
    measure::edge_charge $times $values [lrepeat [llength $times] 1e-6]
} -returnCodes error -match glob -result {*rising*}

test split-charge-short {a current shorter than the voltage fails} -body {
    lassign [sine 2e9 5 0.5 0.15] times values slopes
    measure::edge_charge $times $values [lrange $slopes 1 end]
} -returnCodes error -match glob -result {*times but*values*}

test split-charge-garbled {a garbled current fails} -body {
    lassign [sine 2e9 5 0.5 0.15] times values slopes
    measure::edge_charge $times $values [lreplace $slopes 50 50 1.0e-6x]
} -returnCodes error -match glob -result {*not a finite number*}

# Crossing delay
test split-delay {a sine 20 ps behind another crosses 20 ps later} -body {
    lassign [sine 2e9 5 0.0 0.2] times first
    lassign [sine 2e9 5 0.0 0.2 20e-12] times second
    format %.2f [expr {[measure::crossing_delay $times $first $second 0.1e-9] * 1e12}]
} -result 20.00

test split-delay-missing {a second signal that never crosses fails} -body {
    lassign [sine 2e9 5 0.0 0.2] times first
    measure::crossing_delay $times $first [lrepeat [llength $times] 0.1]
} -returnCodes error -match glob -result {*crossing*}

# Sensitivity and splits
test split-sensitivity {a square law gives 2 over two 1 % steps} -body {
    format %.4f [measure::sensitivity [expr {0.693 ** 2}] [expr {0.707 ** 2}] 0.693 0.707]
} -result 2.0000

test split-sensitivity-equal {two equal supplies fail} -body {
    measure::sensitivity 1.0 1.1 0.7 0.7
} -returnCodes error -match glob -result {*equal*}

test split-sensitivity-negative {a current of the wrong sign fails} -body {
    measure::sensitivity -1.0 1.1 0.693 0.707
} -returnCodes error -match glob -result {*not positive*}

test split-ratio {the terms multiply to the current over the charge} -body {
    set split [measure::ratio_split {current 1.0 swing 0.3 charge 6e-15} {current 1.1 swing 0.27 charge 5.94e-15}]
    lmap term {current swing capacitance product} {format %.4f [dict get $split $term]}
} -result {1.1000 1.1111 0.9091 1.1111}

test split-ratio-missing {a state without its charge fails} -body {
    measure::ratio_split {current 1.0 swing 0.3 charge 6e-15} {current 1.1 swing 0.27}
} -returnCodes error -match glob -result {*no charge*}

test split-weighted {equal weights give the geometric mean} -body {
    set a {current 1.21 swing 1.0 capacitance 1.0 product 1.21}
    set b {current 1.0 swing 1.0 capacitance 1.0 product 1.0}
    format %.4f [dict get [measure::weighted_split [list $a $b] {0.5 0.5}] product]
} -result 1.1000

test split-weighted-sum {weights that do not add up to 1 fail} -body {
    set a {current 1.21 swing 1.0 capacitance 1.0 product 1.21}
    measure::weighted_split [list $a $a] {0.5 0.6}
} -returnCodes error -match glob -result {*add up*}

# Probed copies
set netlist {* test cell
.subckt cellx a b vdd vss
+ bias
Nl1 a a vdd vdd pmos_slvt l=40n nfin=2
Nl2 a bias vdd vdd pmos_slvt l=40n nfin=2
Np1 a b t vss nmos_slvt l=40n nfin=4
Nt t bias vss vss nmos_slvt l=40n nfin=4
Nk vdd a vdd vdd pmos_rvt l=40n nfin=8
Cwire_a a vss {cwire}
.ends
}
set plan {{node a node {Nl1 Nl2 Np1}} {tail vss source Nt}}

test probe-copy {every driver of the node and the tail's source reach their meters} -body {
    set text [measure::probe_subckt $netlist cellx cellx_probe $plan]
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^(\.subckt|Nl1|Np1|Nt|Nk|vnode|vtail|\.ends)} $line]} {lappend found $line}
    }
    join $found \n
} -result {.subckt cellx_probe a b vdd vss bias
Nl1 node_meter node_meter vdd vdd pmos_slvt l=40n nfin=2
Np1 node_meter b t vss nmos_slvt l=40n nfin=4
Nt t bias tail_meter vss nmos_slvt l=40n nfin=4
Nk vdd a vdd vdd pmos_rvt l=40n nfin=8
vnode node_meter a 0
vtail tail_meter vss 0
.ends cellx_probe}

test probe-missing-device {a device that the plan needs and the cell lacks fails} -body {
    measure::probe_subckt [string map {Nt Nx} $netlist] cellx cellx_probe $plan
} -returnCodes error -match glob -result {*has no device nt*}

test probe-unlisted-driver {a driver of the node left off the plan fails} -body {
    measure::probe_subckt $netlist cellx cellx_probe {{node a node {Nl1 Np1}}}
} -returnCodes error -match glob -result {*nl2*conducts into a*}

test probe-wrong-terminal {a terminal on another net fails} -body {
    measure::probe_subckt $netlist cellx cellx_probe {{tail vss drain Nt}}
} -returnCodes error -match glob -result {*drain of nt*not on vss*}

test probe-resistor {a resistor on a metered node fails} -body {
    measure::probe_subckt [string map {Cwire_a Rleak} $netlist] cellx cellx_probe $plan
} -returnCodes error -match glob -result {*rleak*}

test probe-missing-cell {a netlist without the cell fails} -body {
    measure::probe_subckt $netlist celly celly_probe $plan
} -returnCodes error -match glob -result {*0 subcircuits named celly*}

test probe-swap {the level's instances take the probed cells} -body {
    set level ".subckt top a b vdd vss\nx1 a b vdd vss cellx\nx2 b a vdd vss cellx\n.ends top\n"
    measure::swap_cells $level top top_probe {x1 cellx_probe}
} -result ".subckt top_probe a b vdd vss\nx1 a b vdd vss cellx_probe\nx2 b a vdd vss cellx\n.ends top_probe\n"

test probe-swap-missing {an instance that the level lacks fails} -body {
    set level ".subckt top a b vdd vss\nx1 a b vdd vss cellx\n.ends top\n"
    measure::swap_cells $level top top_probe {x3 cellx_probe}
} -returnCodes error -match glob -result {*no instance x3*}

# Drift figures from a run's table: a 2 GHz ring whose input leads its
# output by 62.5 ps and its buffer by 50 ps, with constant currents and a
# node current that charges 20 fF on ph0n and 50 fF on bufn
proc drift_table {} {
    set table [dict create]
    lassign [sine 2e9 8 0.5 0.15] times ph0p
    lassign [sine 2e9 8 0.5 -0.15] times ph0n slopes
    dict set table time $times
    dict set table v(ph0p) $ph0p
    dict set table v(ph0n) $ph0n
    dict set table i(v.xvco.xstage0.vout) [lmap slope $slopes {expr {20e-15 * $slope}}]
    lassign [sine 2e9 8 0.5 -0.12 -12.5e-12] times bufn slopes
    lassign [sine 2e9 8 0.5 0.12 -12.5e-12] times bufp
    dict set table v(xvco.xstage0.bufp) $bufp
    dict set table v(xvco.xstage0.bufn) $bufn
    dict set table i(v.xvco.xstage0.vbuf) [lmap slope $slopes {expr {50e-15 * $slope}}]
    lassign [sine 2e9 8 0.5 -0.15 -62.5e-12] times ph3p
    lassign [sine 2e9 8 0.5 0.15 -62.5e-12] times ph3n
    dict set table v(ph3p) $ph3p
    dict set table v(ph3n) $ph3n
    set count [llength $times]
    foreach {vector value} {v(vdd) 0.7 v(xvco.xbias.vlowref) 0.36 i(v.xvco.xstage0.vtail_fast) 150e-6
            i(v.xvco.xstage0.vtail_slow) 300e-6 i(v.xvco.xstage0.vtail_buffer) 225e-6 i(v.xvco.xbias.vband) 285e-6
            i(v.xvco.xbias.vmirror_fast) 150e-6 i(v.xvco.xbias.vmirror_slow) 300e-6
            i(v.xvco.xbias.vmirror_buffer) 148e-6 i(v.xvco.xbias.vunit) 215e-6} {
        dict set table $vector [lrepeat $count $value]
    }
    return $table
}

test drift-measure {a known ring gives its frequency, swings, charges and delays} -body {
    set point [drift_measure known [drift_table]]
    list [format %.4f [expr {[dict get $point frequency] / 1e9}]] [format %.3f [dict get $point out_swing]] \
        [format %.3f [dict get $point buf_swing]] [format %.3f [expr {[dict get $point out_charge] * 1e15}]] \
        [format %.3f [expr {[dict get $point buf_charge] * 1e15}]] [format %.2f [expr {[dict get $point stage_delay] * 1e12}]] \
        [format %.3f [drift_buffer_share $point]] [format %.3f [dict get $point dc_swing]] \
        [format %.1f [expr {[dict get $point unit] * 1e6}]]
} -result {2.0000 0.300 0.240 6.000 12.000 62.50 0.800 0.340 215.0}

test drift-measure-missing {a table without a meter's vector fails} -body {
    drift_measure known [dict remove [drift_table] i(v.xvco.xstage0.vbuf)]
} -returnCodes error -match glob -result {*no vector i(v.xvco.xstage0.vbuf)*}

test drift-measure-no-table {a run that wrote no table fails} -body {
    drift_measure known [measure::read_table [file join $cases no_such_table.txt]]
} -returnCodes error -match glob -result {*file not found*}

test drift-measure-garbled {a garbled table fails} -body {
    drift_measure known [measure::read_table [file join $cases garbled_table.txt]]
} -returnCodes error -match glob -result {*not a finite number*}

test drift-measure-dead-tail {a tail that carries no current fails} -body {
    set table [drift_table]
    dict set table i(v.xvco.xstage0.vtail_slow) [lrepeat [llength [dict get $table time]] 0.0]
    drift_measure known $table
} -returnCodes error -match glob -result {*tail_slow*not positive*}

# Pushing split
proc powers {supply exponents} {
    set point {}
    foreach {key exponent} $exponents {
        dict set point $key [expr {$supply ** $exponent}]
    }
    return $point
}

test push-excess {each branch's share and the load term from known powers of the supply} -body {
    set exponents {unit 0.5 band 0.7 mirrors 1.0 tails 1.1 frequency 0.4}
    set excess [push_excess [powers 0.693 $exponents] [powers 0.707 $exponents] 0.693 0.707]
    lmap name {unit_sensitivity excess_slices excess_mirrors excess_tails excess_total load_term} {
        format %.4f [dict get $excess $name]
    }
} -result {0.5000 0.2000 0.3000 0.1000 0.6000 0.2000}

test push-excess-missing {a point without its mirror current fails} -body {
    set exponents {unit 0.5 band 0.7 tails 1.1 frequency 0.4}
    push_excess [powers 0.693 $exponents] [powers 0.707 $exponents] 0.693 0.707
} -returnCodes error -match glob -result {*mirrors*}

test push-branches {a known run gives its currents and drain voltages} -body {
    set table [drift_table]
    set count [llength [dict get $table time]]
    foreach {vector value} {v(xvco.xbias.ib) 0.12 v(xvco.xbias.pfast) 0.31 v(xvco.xbias.pslow) 0.29} {
        dict set table $vector [lrepeat $count $value]
    }
    set difference [lmap p [dict get $table v(ph0p)] n [dict get $table v(ph0n)] {expr {$p - $n}}]
    set point [push_branches $table $difference]
    lmap key {unit band mirrors tails slice_vds steering_vds} {format %.4g [dict get $point $key]}
} -result {0.000215 0.000285 0.00045 0.00045 0.12 0.17}

test push-branches-missing {a run without the slices' drain voltage fails} -body {
    set table [drift_table]
    set difference [lmap p [dict get $table v(ph0p)] n [dict get $table v(ph0n)] {expr {$p - $n}}]
    push_branches $table $difference
} -returnCodes error -match glob -result {*no vector v(xvco.xbias.ib)*}

# Report and exit non-zero on failure
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed != 0}]
