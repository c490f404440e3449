# Flow bench: the control logic through the OpenROAD flow

# Corners as named in flow/config.mk
set flow_corners {slow fast}

proc flow_dir {} {
    global env root
    set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build run flow]}]
    file mkdir $dir
    return [file normalize $dir]
}

# Locate the reports of one run
proc flow_paths {work} {
    set stage [file join asap7 quasip_ctrl base]
    set reports [file join $work reports $stage]
    set logs [file join $work logs $stage]
    return [dict create \
        corners [file join $reports 6_corners.rpt] \
        finish [file join $reports 6_finish.rpt] \
        drc [file join $reports 5_route_drc.rpt] \
        route_log [file join $logs 5_2_route.log] \
        report_log [file join $logs 6_report.log]]
}

proc flow_read {what path} {
    if {![file isfile $path]} {
        error "$what $path: file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Read each corner's worst setup and hold slack in ps. Each heading is
# followed by one path for each path group, so the least slack is the worst.
proc flow_corner_slacks {path corners} {
    set text [flow_read "corner report" $path]
    set slacks [dict create]
    set section ""
    foreach line [split $text \n] {
        if {[regexp {^== corner} $line]} {
            if {![regexp {^== corner (\w+) (setup|hold)$} $line -> corner check]} {
                error "corner report $path: unparsed heading: $line"
            }
            set section [list $corner $check]
            if {[dict exists $slacks $section]} {
                error "corner report $path: $corner $check appears twice"
            }
            dict set slacks $section {}
            continue
        }
        if {[string match "*No paths found*" $line]} {
            error "corner report $path: no paths for [join $section { }]"
        }
        if {![string match "*slack*(*" $line]} continue
        if {![regexp {^\s*(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)\s*$} $line -> value verdict]} {
            error "corner report $path: unparsed slack line: $line"
        }
        if {$section eq ""} {
            error "corner report $path: slack before the first heading"
        }
        if {($verdict eq "MET") != ($value >= 0)} {
            error "corner report $path: slack $value marked $verdict"
        }
        dict lappend slacks $section $value
    }

    set worst [dict create]
    foreach corner $corners {
        foreach check {setup hold} {
            set section [list $corner $check]
            if {![dict exists $slacks $section] || [llength [dict get $slacks $section]] == 0} {
                error "corner report $path: no $check slack at the $corner corner"
            }
            dict set worst $corner $check [tcl::mathfunc::min {*}[dict get $slacks $section]]
        }
    }
    return $worst
}

# Read the final report's worst setup slack
proc flow_finish_setup {path} {
    set text [flow_read "final report" $path]
    if {![regexp -line {^worst slack max (-?\d+\.\d+)$} $text -> value]} {
        error "final report $path: no worst setup slack"
    }
    return $value
}

# Count the router's violations. The DRC report is empty after a clean
# route, so its entries must also match the log's count after the last
# iteration.
proc flow_violations {report log} {
    set text [flow_read "route DRC report" $report]
    set entries 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr entries
        } elseif {![regexp {^\s+(srcs:|bbox = \(|comment:)} $line]} {
            error "route DRC report $report: unparsed line: $line"
        }
    }
    set counts [regexp -all -inline -line {^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$} [flow_read "route log" $log]]
    if {[llength $counts] == 0} {
        error "route log $log: no count of violations"
    }
    set last [lindex $counts end]
    if {$last != $entries} {
        error "route DRC report $report holds $entries violations where the router's log ends at $last"
    }
    return $entries
}

# Read area, utilization and cells without fill and tap cells
proc flow_area {log} {
    set text [flow_read "final report log" $log]
    if {![regexp -line {^Design area (\d+(?:\.\d+)?) um\^2 (\d+(?:\.\d+)?)% utilization\.$} $text -> area utilization]} {
        error "final report log $log: no design area"
    }
    set counts [dict create]
    foreach class {{Fill cell} {Tap cell} Total} {
        if {![regexp -line "^\\s+$class\\s+(\\d+)\\s+\\d+(\\.\\d+)?$" $text -> count]} {
            error "final report log $log: no count of [string tolower $class]s"
        }
        dict set counts $class $count
    }
    set cells [expr {[dict get $counts Total] - [dict get $counts {Fill cell}] - [dict get $counts {Tap cell}]}]
    return [dict create area_um2 $area utilization_pct $utilization cells $cells]
}

# Gather the figures of one run
proc flow_figures {paths} {
    global flow_corners
    set slacks [flow_corner_slacks [dict get $paths corners] $flow_corners]
    set figures [dict create]
    foreach check {setup hold} {
        set values {}
        foreach corner $flow_corners {
            set value [dict get $slacks $corner $check]
            dict set figures ${check}_slack_${corner}_ns [expr {$value / 1000.0}]
            lappend values $value
        }
        dict set figures ${check}_slack_ns [expr {[tcl::mathfunc::min {*}$values] / 1000.0}]
    }

    # Check the worst setup against the flow's own
    set finish [flow_finish_setup [dict get $paths finish]]
    if {abs($finish / 1000.0 - [dict get $figures setup_slack_ns]) > 0.01e-3} {
        error "the corner report's worst setup slack [dict get $figures setup_slack_ns] ns is not the final report's $finish ps"
    }

    dict set figures violations [flow_violations [dict get $paths drc] [dict get $paths route_log]]
    return [dict merge $figures [flow_area [dict get $paths report_log]]]
}

# Sum the CPU time of the steps
proc flow_cpu_seconds {work} {
    set total 0.0
    foreach log [glob -nocomplain -directory [file join $work logs asap7 quasip_ctrl base] *.log] {
        set text [flow_read "step log" $log]
        foreach {line user system} [regexp -all -inline {CPU time: user (\d+\.\d+) sys (\d+\.\d+)} $text] {
            set total [expr {$total + $user + $system}]
        }
    }
    return $total
}

# Bench flow: slacks at the slow and fast corners, route violations
proc bench_flow {} {
    global root env
    require_tools {make yosys openroad klayout}
    if {![info exists env(FLOW_HOME)]} {
        error "FLOW_HOME is not set, point it at the OpenROAD flow's flow folder"
    }
    set work [flow_dir]
    if {[catch {exec [info nameofexecutable] [file join $root flow run.tcl] $work >@ stderr 2>@ stderr}]} {
        error "the flow failed: see [file join $work flow.log]"
    }
    puts stderr [format "flow: CPU time of the flow's steps %.1f min" [expr {[flow_cpu_seconds $work] / 60.0}]]

    set figures [flow_figures [flow_paths $work]]
    puts stderr "flow: [dict get $figures cells] cells, [dict get $figures area_um2] um2 at [dict get $figures utilization_pct] % utilization"
    foreach name {setup_slack_slow_ns setup_slack_fast_ns hold_slack_slow_ns hold_slack_fast_ns
            setup_slack_ns hold_slack_ns violations area_um2 utilization_pct cells} {
        measure::figure $name [dict get $figures $name]
    }
}
