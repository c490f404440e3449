# Detector testbench

# Mean up and dn levels with the feedback at its own period, then with the
# detector disabled and both clocks running; chop edges against reset pulses
proc pfd_block_run {setup netlist band period tag} {
    set deck [pfdcp_head $setup $netlist "* Quasip detector, feedback period $period"]
    append deck [pfdcp_blocks $setup $band]

    # Clocks from 12.7 ns, detector enabled from 12 ns to 92 ns
    set high [dict get $setup vdd]
    append deck [driven ref "pulse(0 $high 12.7n 20p 20p 1.98n 4n)"]
    append deck [driven fb "pulse(0 $high 13.2n 20p 20p [expr {$period / 2 - 20e-12}] $period)"]
    append deck [driven enable "pwl(0 0 12n 0 12.02n $high 92n $high 92.02n 0)"]
    append deck [pfdcp_preset 12e-9]
    append deck ".ic v(vcp)=[dict get $setup common] v(vcn)=[dict get $setup common]\n.tran 2p 110n 0 20p\n"
    set table [run_spice $setup pfd_block_$tag $deck "v(up) v(dn) v(chop) v(xdetector.rst)"]

    set times [dict get $table time]
    set up [pfdcp_average $times [dict get $table v(up)] 20e-9 92e-9]
    set dn [pfdcp_average $times [dict get $table v(dn)] 20e-9 92e-9]
    set level [expr {$high / 2.0}]
    set pulses 0
    set toggles 0
    foreach edge {rise fall} {
        foreach time [measure::crossings $times [dict get $table v(chop)] $level $edge] {
            if {$time > 13e-9 && $time < 91e-9} {incr toggles}
        }
    }
    foreach time [measure::crossings $times [dict get $table v(xdetector.rst)] $level rise] {
        if {$time > 13e-9 && $time < 91e-9} {incr pulses}
    }
    set quiet 0.0
    foreach time $times u [dict get $table v(up)] d [dict get $table v(dn)] {
        if {$time > 95e-9} {set quiet [expr {max($quiet, $u, $d)}]}
    }
    return [dict create fraction [expr {($up - $dn) / ($up + $dn)}] pulses $pulses toggles $toggles quiet $quiet]
}

# Bench pfd_block: frequency detection, chop toggle and disable. The net
# output must take the sign of the frequency error, chop must change at
# every reset pulse (one edge of slack for a pulse at the window's ends),
# and the outputs must stay below a tenth of the supply while disabled.
proc bench_pfd_block {} {
    set setup [corner]
    set label "[dict get $setup name], [dict get $setup vdd] V, [dict get $setup temp] C"
    dict set setup common [common_reference $setup]
    set netlist [pfdcp_netlist $setup ""]
    set failures 0
    foreach {name period sign} {slow 5e-9 1 fast 3.333e-9 -1} {
        set result [pfd_block_run $setup $netlist 4 $period $name]
        puts stderr [format "pfd_block: feedback %s, net up fraction %+.3f, %d reset pulses, %d chop edges, %.3f V while disabled" \
            $name [dict get $result fraction] [dict get $result pulses] [dict get $result toggles] [dict get $result quiet]]
        measure::figure ${name}_net_up_fraction [dict get $result fraction]
        measure::figure ${name}_chop_edges_per_reset [expr {double([dict get $result toggles]) / max(1, [dict get $result pulses])}]
        measure::figure ${name}_disabled_max_v [dict get $result quiet]

        # Check detection, chop and disable
        if {$sign * [dict get $result fraction] <= 0} {
            puts stderr "pfd_block: feedback $name, the net output has the wrong sign"
            incr failures
        }
        if {[dict get $result pulses] == 0 || abs([dict get $result toggles] - [dict get $result pulses]) > 1} {
            puts stderr "pfd_block: feedback $name, chop does not change at every reset pulse"
            incr failures
        }
        if {[dict get $result quiet] > 0.1 * [dict get $setup vdd]} {
            puts stderr "pfd_block: feedback $name, an output rose while disabled"
            incr failures
        }
    }
    puts stderr "pfd_block at $label: $failures failures"
    measure::figure failures $failures
    if {$failures > 0} {exit 1}
}
