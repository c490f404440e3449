#!/usr/bin/env tclsh
# Control logic through the OpenROAD flow

set root [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build run flow]}]]

if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
    puts stderr "flow: FLOW_HOME does not point at OpenROAD-flow-scripts"
    exit 1
}

# Start from an empty work folder, in which the tools also write their scratch files
file mkdir $work
foreach part {logs objects reports results} {
    file delete -force [file join $work $part]
}
cd $work

# Run the stock flow through detailed routing, the final report and the GDS,
# on one thread so that it takes one of the cores that the simulations share
set log [file join $work flow.log]
puts stderr "flow: running the OpenROAD flow on quasip_ctrl in $work"
set command [list make --file=[file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 finish]
if {[catch {exec env TMPDIR=/tmp {*}$command > $log 2>@1}]} {
    puts stderr "flow: the flow failed, see $log"
    exit 1
}
puts stderr "flow: finished, log in $log"
