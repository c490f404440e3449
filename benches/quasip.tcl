#!/usr/bin/env tclsh
# Quasip command benches

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root tcl]
package require quasip::measure

# Corner and run folder
proc corner {} {
    global env root
    set names {tt {0.70 25 1.0 1.0} ss {0.665 125 1.2 1.2} ff {0.735 -40 0.8 0.8}}
    set name [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : "tt"}]
    if {![dict exists $names $name]} {
        error "unknown corner $name: expected tt, ss or ff"
    }
    lassign [dict get $names $name] vdd temp cscale rscale
    foreach {key variable} {SIGNOFF_VDD vdd SIGNOFF_TEMP temp SIGNOFF_CSCALE cscale SIGNOFF_RSCALE rscale} {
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
        puts $handle ".temp $temp\n.param vdd=$vdd\n.param cscale=$cscale\n.param rscale=$rscale"
        close $handle
        set netlist [file join $dir cells.spice]
        set handle [open $netlist w]
        foreach cell {pfd cp lpf biasgen startup vco_stage div2 tspc_div outbuf dcm} {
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
    return [dict create name $name vdd $vdd temp $temp cscale $cscale rscale $rscale dir $dir header $header netlist $netlist]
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

# Run one deck and return its table. A time step that collapses on the kit's
# fF-scale nodes is numerical and depends on the step history, so the deck
# runs again at a smaller maximum step, up to three times, before the
# failure stands. A failed operating point is not retried.
proc run_spice {setup name deck vectors {retries {0.75 0.6 0.5}} {first_step ""} {control "run\n"} {check measure::check_log}} {
    set dir [dict get $setup dir]
    set table [file join $dir $name.txt]
    set log [file join $dir $name.log]
    file delete -force $table
    set handle [open [file join $dir $name.sp] w]
    puts $handle "$deck.control
set wr_singlescale
set wr_vecnames
option numdgt=10
${control}wrdata $table $vectors
echo quasip run complete
.endc
.end
"
    close $handle
    set failed [catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1}]
    if {[llength $retries] > 0 && [file exists $log] && [collapsed $log] && ![op_failed $log]
            && [regexp -line {^\.tran\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $deck line step stop start largest]} {
        if {$first_step eq ""} {
            set first_step $largest
        }
        set smaller [format %.3gp [expr {[measure::spice_value $first_step] * [lindex $retries 0] * 1e12}]]
        puts stderr "$name: time step collapsed at a $largest maximum step, rerun at $smaller"
        regsub -line {^\.tran\s+.*$} $deck ".tran $step $stop $start $smaller" deck
        return [run_spice $setup ${name}_retry $deck $vectors [lrange $retries 1 end] $first_step $control $check]
    }
    if {$failed} {
        error "ngspice failed on $name: see $log"
    }
    $check $log
    return [measure::read_table $table]
}

# Whether a log ends in a collapsed time step
proc collapsed {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [expr {[string first "Timestep too small" $text] >= 0}]
}

# Whether a log shows that the operating point before a transient failed.
# ngspice then also reports a time step too small at the first time point,
# which a smaller step does not cure.
proc op_failed {log} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    return [expr {[string first "operating point could not be simulated" $text] >= 0}]
}

# Load the bench bodies
foreach part [lsort [glob -nocomplain -directory [file join $root benches] *.tcl]] {
    if {[file tail $part] ne "quasip.tcl"} {source $part}
}

# Dispatch
set bench [lindex $argv 0]
if {$bench eq "" || [info procs bench_$bench] eq ""} {
    set names [lmap name [lsort [info procs bench_*]] {string range $name 6 end}]
    puts stderr "usage: quasip.tcl [join $names |] ?wires=VARIANT?"
    exit 2
}

# Take the wire load from the sign-off configuration's wires entry: empty
# for 0.15 fF on every net, -wires2x for 0.30 fF
foreach setting [lrange $argv 1 end] {
    switch -- $setting {
        wires= {set env(QUASIP_CWIRE) 0.15f}
        wires=-wires2x {set env(QUASIP_CWIRE) 0.30f}
        default {
            puts stderr "quasip.tcl: unknown setting $setting, expected wires= or wires=-wires2x"
            exit 2
        }
    }
}
bench_$bench
