# Loop measurement tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
lappend auto_path [file join $here .. tcl]
package require quasip::measure 1.0

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A curve f = 4.5 GHz + 6 GHz/V vd + 10 GHz/V^2 vd^2, given out of order
set curve {}
foreach vd {0.12 -0.12 0.0 -0.06 0.06} {
    lappend curve [list $vd [expr {4.5e9 + 6e9 * $vd + 10e9 * $vd * $vd}]]
}

test tuning-1.1 {control for a target on the curve} -body {
    list [near [measure::control_for $curve 4.5e9] 0.0 1e-12] \
        [near [measure::control_for $curve [expr {4.5e9 + 6e9 * 0.06 + 10e9 * 0.0036}]] 0.06 1e-9]
} -result {1 1}

test tuning-1.2 {slope of a parabola is exact at any point} -body {
    list [near [measure::slope_at $curve 0.0] 6e9 1e-3] \
        [near [measure::slope_at $curve 0.1] 8e9 1e-3] \
        [near [measure::slope_at $curve -0.1] 4e9 1e-3]
} -result {1 1 1}

test tuning-1.8 {a parabola's value, slope and curvature are exact about any point} -body {
    lassign [measure::parabola_at $curve 0.05] value slope curve_half
    list [near $value [expr {4.5e9 + 6e9 * 0.05 + 10e9 * 0.0025}] 1e-6] \
        [near $slope [expr {6e9 + 20e9 * 0.05}] 1e-6] [near $curve_half 10e9 1e-6]
} -result {1 1 1}

test tuning-1.9 {a falling slope is not turned round, and two points are too few} -body {
    set falling [lmap point $curve {list [lindex $point 0] [expr {9e9 - [lindex $point 1]}]}]
    list [catch {measure::parabola_at $falling 0.0} one] $one \
        [catch {measure::parabola_at {{0.0 5e9} {0.1 6e9}} 0.05} two] $two
} -result {1 {parabola_at: frequency does not rise from vd = -0.12 to -0.06} 1 {parabola_at: needs at least 3 points, got 2}}

test tuning-1.3 {range-end slopes differ and are not swapped} -body {
    list [near [measure::segment_slope $curve low] [expr {6e9 + 10e9 * (-0.18)}] 1e-3] \
        [near [measure::segment_slope $curve high] [expr {6e9 + 10e9 * 0.18}] 1e-3]
} -result {1 1}

test tuning-1.4 {a target outside the curve fails} -body {
    measure::control_for $curve 6e9
} -returnCodes error -match glob -result {control_for: target 6e9 lies outside*}

test tuning-1.5 {a falling curve fails} -body {
    measure::control_for {{0.0 5e9} {0.1 4e9}} 4.5e9
} -returnCodes error -match glob -result {control_for: frequency does not rise*}

test tuning-1.6 {a garbled point fails} -body {
    measure::slope_at {{0.0 5e9} {0.1 nan} {0.2 6e9}} 0.1
} -returnCodes error -match glob -result {*slope_at*}

test tuning-1.7 {two points are too few for a slope} -body {
    measure::slope_at {{0.0 5e9} {0.1 6e9}} 0.05
} -returnCodes error -match glob -result {slope_at: needs at least 3 points*}

test tuning-1.8 {an unknown range end fails} -body {
    measure::segment_slope $curve middle
} -returnCodes error -match glob -result {segment_slope: end must be low or high*}

test value-1.1 {SPICE numbers with scale suffixes} -body {
    set values {}
    foreach {text expected} {15p 15e-12 2.5meg 2.5e6 1e-12 1e-12 3m 3e-3 40f 40e-15 1.5kohm 1.5e3} {
        lappend values [near [measure::spice_value $text] $expected [expr {1e-9 * $expected}]]
    }
    set values
} -result {1 1 1 1 1 1}

test value-1.2 {a garbled number fails} -body {
    measure::spice_value 15x3
} -returnCodes error -match glob -result {spice_value: "15x3" is not a SPICE number}

set filter {* filter
.subckt lpf vcp vcn vcmref preset vdd vss
C1 vcp vss {cscale*15p}
C2 vcn vss {cscale*12p}
N1 vcp preset vcmref vss nmos_slvt l=20n nfin=8
Cwire_vcp vcp vss {cwire}
.ends
.subckt other a vss
C1 a vss 1p
.ends
}

test capacitance-1.1 {filter capacitance scales with the corner} -body {
    list [near [measure::node_capacitance $filter lpf vcp {cscale 1.2}] 18e-12 1e-20] \
        [near [measure::node_capacitance $filter lpf vcn {cscale 0.8}] 9.6e-12 1e-20]
} -result {1 1}

test capacitance-1.2 {a missing parameter fails} -body {
    measure::node_capacitance $filter lpf vcp {rscale 1.0}
} -returnCodes error -match glob -result {*uses parameter cscale, which is not given}

test capacitance-1.3 {a missing cell or node fails} -body {
    list [catch {measure::node_capacitance $filter nocell vcp {cscale 1}} one] $one \
        [catch {measure::node_capacitance $filter lpf preset {cscale 1}} two] $two
} -result {1 {node_capacitance: the netlist holds 0 subcircuits named nocell} 1 {node_capacitance: no capacitor on preset in lpf}}

set stage {* stage
.subckt stage inp inn outp outn vbn_fast vbn_slow vbp
+ vdd vss
Nf1 outn inp csf vss nmos_slvt l=40n nfin=16
Ntf csf vbn_fast vss vss nmos_slvt l=40n nfin=8
Nts css vbn_slow vss vss nmos_slvt
+ l=40n nfin=6
Nlb1 outp vbp vdd vdd pmos_slvt l=40n nfin=4
.ends
}

test gates-1.1 {devices on the bias lines are found, with their sizes} -body {
    measure::gate_devices $stage stage {vbn_fast vbn_slow vbp}
} -result {{vbn_fast nmos_slvt 40n 8} {vbn_slow nmos_slvt 40n 6} {vbp pmos_slvt 40n 4}}

test gates-1.2 {a device without its fin count fails} -body {
    measure::gate_devices "$stage\n.subckt bad a vss\nN1 a a vss vss nmos_slvt l=40n\n.ends\n" bad {a}
} -returnCodes error -match glob -result {gate_devices: no l or nfin on*}

test settled-1.1 {an exponential's final value, rising or falling} -body {
    set rising [lmap t {100 280 460} {expr {0.485 - 0.006 * exp(-$t / 750.0)}}]
    set falling [lmap t {100 280 460} {expr {0.470 + 0.004 * exp(-$t / 300.0)}}]
    list [near [measure::settled_value $rising 1e-5] 0.485 1e-9] [near [measure::settled_value $falling 1e-5] 0.470 1e-9]
} -result {1 1}

test settled-1.2 {steps inside the tolerance give the last sample} -body {
    measure::settled_value {0.47501 0.47502 0.475025} 1e-5
} -result 0.475025

test settled-1.3 {a ramp, a turn or too few samples fail} -body {
    list [catch {measure::settled_value {0.47 0.48 0.49} 1e-5} one] $one \
        [catch {measure::settled_value {0.47 0.48 0.47} 1e-5}] \
        [catch {measure::settled_value {0.47 0.48} 1e-5} three] $three
} -result {1 {settled_value: steps 0.01 then 0.01 do not settle} 1 1 {settled_value: needs 3 samples, got 2}}

set bias {* bias
.subckt bias vcp vcn vbn_fast vbn_slow vdd vss
Nsf pfast vcp ib vss nmos_slvt l=40n nfin=16
Nss pslow vcn ib vss nmos_slvt l=40n nfin=16
Ncm1 cmd vcp ccs vss nmos_slvt l=40n nfin=4
Ncm2 cmd vcn ccs vss nmos_slvt l=40n nfin=4
Nbase ib sense vss vss nmos_slvt
+ l=40n nfin=16
.ends
}

test steering-1.1 {the steering pair is found by its common source and separate drains} -body {
    measure::steering_pair $bias bias vcp vcn
} -result {nsf nss}

test steering-1.2 {a cell without such a pair fails} -body {
    list [catch {measure::steering_pair $bias bias vcp vbn_fast} one] $one \
        [catch {measure::steering_pair $bias nocell vcp vcn} two] $two
} -result {1 {steering_pair: bias has 0 pairs on vcp and vbn_fast with a common source and separate drains, expected 1} 1 {steering_pair: the netlist holds 0 subcircuits named nocell}}

# A pair with Ib = 52 uA and gm = 120 uS: the first device carries
# Ib / 2 + gm Vd / 2 about an offset, the second the rest, plus a common
# change that the share must not mistake for steering
proc pair_currents {controls} {
    set first {}
    set second {}
    foreach vd $controls {
        set band [expr {52e-6 * (1 + 0.01 * $vd)}]
        set moved [expr {120e-6 * ($vd - 0.040) / 2.0 + 2.5e-6}]
        lappend first [expr {$band / 2.0 + $moved}]
        lappend second [expr {$band / 2.0 - $moved}]
    }
    return [list $first $second]
}

test steering-1.3 {Ib, K and gm of a known pair, with the controls in any order} -body {
    set controls {0.043 0.037 0.040}
    lassign [pair_currents $controls] first second
    set result [measure::steering_gm $controls $first $second]
    list [near [dict get $result ib] [expr {52e-6 * 1.0004}] 1e-12] \
        [near [dict get $result k] [expr {0.5 + 2.5e-6 / (52e-6 * 1.0004)}] 1e-6] \
        [near [dict get $result gm] 120e-6 0.5e-6]
} -result {1 1 1}

test steering-1.4 {swapped devices give a falling share and fail} -body {
    set controls {0.037 0.040 0.043}
    lassign [pair_currents $controls] first second
    measure::steering_gm $controls $second $first
} -returnCodes error -result {steering_gm: the first device's share does not rise with the control}

test steering-1.5 {too few, missing, repeated or garbled points fail} -body {
    lassign [pair_currents {0.037 0.040 0.043}] first second
    list [catch {measure::steering_gm {0.037 0.043} [lrange $first 0 1] [lrange $second 0 1]} one] $one \
        [catch {measure::steering_gm {0.037 0.040 0.043} $first [lrange $second 0 1]} two] $two \
        [catch {measure::steering_gm {0.037 0.037 0.043} $first $second} three] $three \
        [catch {measure::steering_gm {0.037 0.040 0.043} [lreplace $first 1 1 nan] $second} four] \
        [catch {measure::steering_gm {0.037 0.040 0.043} [lreplace $first 1 1 0.0] $second} five] $five
} -match glob -result {1 {steering_gm: needs an odd number of at least 3 control voltages, got 2} 1 {steering_gm: 3 and 2 currents for 3 control voltages} 1 {steering_gm: control voltage 0.037 is given twice} 1 1 {steering_gm: a pair current is not positive (0.0, 2.35*)}}

# A line that holds for 4 ns, steps by 1 mV and then ramps by 1 mV/ns
set drift_times {0 4e-9 4.001e-9 8e-9 12e-9}
set drift_values {0.300 0.300 0.301 0.301 0.305}

test drift-1.1 {drift between two windows of a known line, and its sign} -body {
    list [format %.4f [expr {[measure::window_drift $drift_times $drift_values {0 4e-9} {4.001e-9 8e-9}] * 1e3}]] \
        [format %.4f [expr {[measure::window_drift $drift_times $drift_values {0 4e-9} {8e-9 12e-9}] * 1e3}]] \
        [format %.4f [expr {[measure::window_drift $drift_times [lmap v $drift_values {expr {0.6 - $v}}] {0 4e-9} {8e-9 12e-9}] * 1e3}]]
} -result {1.0000 3.0000 -3.0000}

test drift-1.2 {a garbled window, a window outside the data, windows out of order or a missing value fail} -body {
    list [catch {measure::window_drift $drift_times $drift_values {0} {8e-9 12e-9}} one] $one \
        [catch {measure::window_drift $drift_times $drift_values {0 4e-9} {8e-9 13e-9}} two] $two \
        [catch {measure::window_drift $drift_times $drift_values {8e-9 12e-9} {0 4e-9}} three] $three \
        [catch {measure::window_drift $drift_times [lreplace $drift_values 2 2 nan] {0 4e-9} {8e-9 12e-9}}]
} -match glob -result {1 {window_drift: a window is {from to}, got "0"} 1 {window_mean: window 8e-9 to 13e-9 lies outside the data*} 1 {window_drift: the last window starts at 0, before the first at 8e-9} 1}

cleanupTests
