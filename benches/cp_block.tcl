# Pump compliance testbench

# Differential control voltages, the control range of +-0.12 V and 50 mV
# beyond it on each side
set compliance_points {-0.17 -0.12 0.0 0.12 0.17}

# Largest error of the control voltage held at the first pulse
set compliance_tolerance 2e-3

# First pump's up and dn currents with the filter started at vd about the
# common-mode reference; the preset stays open so the filter keeps vd
proc compliance_currents {setup netlist band common vd tag} {
    set deck [pfdcp_head $setup $netlist "* Quasip pump compliance at vd $vd"]
    append deck [pfdcp_blocks $setup $band 0 never]

    # Idle until the bias has started, then up and dn for 1 ns each
    set high [dict get $setup vdd]
    append deck [driven up "pwl(0 0 6n 0 6.02n $high 7n $high 7.02n 0)"]
    append deck [driven upb "pwl(0 0 1n $high 6n $high 6.02n 0 7n 0 7.02n $high)"]
    append deck [driven dn "pwl(0 0 8n 0 8.02n $high 9n $high 9.02n 0)"]
    append deck [driven dnb "pwl(0 0 1n $high 8n $high 8.02n 0 9n 0 9.02n $high)"]
    append deck "rchop chop vdd 1k\nrchopb chopb 0 1k\nrpreset preset 0 1k\nrenable enable 0 1k\n"
    append deck [filter_start $common $vd] ".tran 2p 9.6n 0 20p\n"
    set table [run_spice $setup compliance_$tag $deck "v(vcp) v(vcn)"]

    # Compare each pulse window with the idle window before the first
    set times [dict get $table time]
    set difference [filter_difference $table]
    set capacitance [filter_capacitance $setup]
    set idle [expr {[measure::window_charge $times $difference 5.2e-9 5.9e-9 $capacitance] / 0.7e-9}]
    set up [expr {[measure::window_charge $times $difference 6.2e-9 6.9e-9 $capacitance] / 0.7e-9}]
    set dn [expr {[measure::window_charge $times $difference 8.2e-9 8.9e-9 $capacitance] / 0.7e-9}]
    return [dict create up [expr {$up - $idle}] dn [expr {$idle - $dn}] \
        vd [measure::value_at $times $difference 5.9e-9]]
}

# Currents with a filter start that holds vd at the first pulse. The filter
# loses part of its start while the supply ramps and the bias starts, so one
# run measures that loss and a second one uses the corrected start.
proc compliance_start {setup netlist band common vd tag} {
    global compliance_tolerance
    if {$vd == 0.0} {
        return [dict replace [compliance_currents $setup $netlist $band $common 0.0 $tag] start 0.0]
    }
    set first [compliance_currents $setup $netlist $band $common $vd ${tag}_probe]
    set start [measure::start_for_target $vd $vd [dict get $first vd]]
    set second [compliance_currents $setup $netlist $band $common $start $tag]
    if {abs([dict get $second vd] - $vd) > $compliance_tolerance} {
        error [format "compliance_start: band %d held %.4f V for %.4f V" $band [dict get $second vd] $vd]
    }
    return [dict replace $second start $start]
}

# Static phase offset with the filter started at vd
proc compliance_offset {setup netlist band common vd tag} {
    set phases {-20e-12 20e-12}
    set delays [list [lindex $phases 0]]
    foreach phase $phases {lappend delays $phase $phase}
    set start 8.7e-9
    set stop [expr {$start + 18.2e-9}]
    set deck [pfdcp_head $setup $netlist "* Quasip pump offset at vd $vd"]
    append deck [pfdcp_blocks $setup $band 1 8e-9]
    append deck [pfdcp_clock ref $start [lrepeat [llength $delays] 0.0]]
    append deck [pfdcp_clock fb $start $delays]
    append deck [driven enable [rising 8e-9]] "rpreset preset 0 1k\n"
    append deck [filter_start $common $vd] ".tran 2p $stop 0 20p\n"
    set table [run_spice $setup compliance_offset_$tag $deck "v(vcp) v(vcn)"]

    set times [dict get $table time]
    set difference [filter_difference $table]
    set capacitance [filter_capacitance $setup]
    set charges {}
    set index 0
    foreach phase $phases {
        set from [expr {$start + (1 + 2 * $index) * 4e-9 - 2e-9}]
        lappend charges [measure::window_charge $times $difference $from [expr {$from + 8e-9}] $capacitance]
        incr index
    }
    return [measure::zero_phase $phases $charges]
}

# Bench cp_block: first pump currents and offset over the control range.
# Each pulse must move the control its own way at every point, up and dn
# currents above zero.
proc bench_cp_block {} {
    global compliance_points
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    set failures 0
    set netlist [pfdcp_netlist $setup ""]
    set common [common_reference $setup]
    puts stderr [format "cp_block: %s, %.3f V, %s C" [dict get $setup name] [dict get $setup vdd] [dict get $setup temp]]

    set results {}
    foreach band {1 5} {
        set reference ""
        foreach vd $compliance_points {
            set tag b${band}_[string map {- m . p} $vd]
            set currents [compliance_start $setup $netlist $band $common $vd $tag]
            set start [dict get $currents start]
            set offset [compliance_offset $setup $netlist $band $common $start $tag]
            set up [dict get $currents up]
            set dn [dict get $currents dn]
            if {$vd == 0.0} {set reference [expr {($up + $dn) / 2.0}]}
            lappend results [list $band $vd [dict get $currents vd] $up $dn $offset]
            puts stderr [format "cp_block: band %d vd %+.3f V (held %+.4f V at the first pulse): up %.3f uA, dn %.3f uA, offset %+.2f ps" \
                $band $vd [dict get $currents vd] [expr {$up * 1e6}] [expr {$dn * 1e6}] [expr {$offset * 1e12}]]
            if {$up <= 0 || $dn <= 0} {
                puts stderr "cp_block: band $band vd $vd, a pulse does not move the control its own way"
                incr failures
            }
        }
    }

    # Worst current change from the zero point and worst offset, per band
    foreach band {1 5} {
        set rows [lsearch -all -inline -index 0 $results $band]
        set zero [lsearch -inline -index 1 $rows 0.0]
        set nominal [expr {([lindex $zero 3] + [lindex $zero 4]) / 2.0}]
        set change 0.0
        set mismatch 0.0
        set offset 0.0
        foreach row $rows {
            lassign $row - vd - up dn skew
            set change [expr {max($change, abs($up / $nominal - 1), abs($dn / $nominal - 1))}]
            set mismatch [expr {max($mismatch, abs($up - $dn) / $nominal)}]
            set offset [expr {max($offset, abs($skew))}]
        }
        measure::figure band${band}_current_change_pct [expr {$change * 100}]
        measure::figure band${band}_up_dn_mismatch_pct [expr {$mismatch * 100}]
        measure::figure band${band}_worst_offset_ps [expr {$offset * 1e12}]
    }
    puts stderr "cp_block at $label: $failures failures"
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}
