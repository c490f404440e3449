# Probed copies of subcircuits

# Copy of one subcircuit of a netlist, named copy, with 0 V ammeters put in
# by instance name and terminal position. Each meter is a list
# {name net kind devices}. Kind drain, gate, source or bulk moves that
# terminal of each listed device, which must lie on net, to the meter.
# Kind node moves every terminal on net of each listed device, and every
# device with its drain or source on net must be listed, so that the meter
# carries all the current that the node's drivers deliver; capacitors may
# stay on the node, and any other element on it is an error. The meter is
# the source vNAME from the moved terminals to net, so its current is the
# current that flows out of those terminals into net.
proc ::measure::probe_subckt {netlist cell copy meters} {
    set positions {drain 1 gate 2 source 3 bulk 4}
    regsub -all -line {\n\+} $netlist { } netlist

    # Find the subcircuit
    set header ""
    set body {}
    set found 0
    set inside 0
    foreach line [split $netlist \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} {
            set inside 1
            set header $line
            incr found
        } elseif {$inside && [regexp -nocase {^\.ends} $line]} {
            set inside 0
        } elseif {$inside} {
            lappend body $line
        }
    }
    if {$found != 1} {
        error "probe_subckt: the netlist holds $found subcircuits named $cell"
    }

    # Index the devices and the nets in use
    set devices [dict create]
    set nets [dict create]
    foreach word [lrange [regexp -all -inline {\S+} $header] 2 end] {
        dict set nets [string tolower $word] 1
    }
    set index 0
    foreach line $body {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[regexp {^[nm]} $name]} {
            if {[llength $words] < 6} {
                error "probe_subckt: $cell has a device line with too few fields: $line"
            }
            dict set devices $name $index
        }
        foreach word [lrange $words 1 end] {
            dict set nets [string tolower $word] 1
        }
        incr index
    }

    # Move the terminals
    set sources ""
    set used [dict create]
    foreach meter $meters {
        if {[llength $meter] != 4} {
            error "probe_subckt: a meter is {name net kind devices}, got \"$meter\""
        }
        lassign $meter name net kind listed
        set net [string tolower $net]
        set side [string tolower ${name}_meter]
        if {[dict exists $nets $side]} {
            error "probe_subckt: $cell already has a net named $side"
        }
        if {$kind ne "node" && ![dict exists $positions $kind]} {
            error "probe_subckt: meter $name has kind \"$kind\", expected node, drain, gate, source or bulk"
        }
        if {[llength $listed] == 0} {
            error "probe_subckt: meter $name lists no device"
        }
        foreach device $listed {
            set device [string tolower $device]
            if {![dict exists $devices $device]} {
                error "probe_subckt: $cell has no device $device for meter $name"
            }
            set line [lindex $body [dict get $devices $device]]
            set words [regexp -all -inline {\S+} $line]
            if {$kind eq "node"} {
                if {![string equal -nocase [lindex $words 1] $net] && ![string equal -nocase [lindex $words 3] $net]} {
                    error "probe_subckt: $device in $cell has neither drain nor source on $net for meter $name"
                }
                set moved {}
                foreach position {1 2 3 4} {
                    if {[string equal -nocase [lindex $words $position] $net]} {
                        lappend moved $position
                    }
                }
            } else {
                set position [dict get $positions $kind]
                if {![string equal -nocase [lindex $words $position] $net]} {
                    error "probe_subckt: the $kind of $device in $cell is on [lindex $words $position], not on $net, for meter $name"
                }
                set moved [list $position]
            }
            foreach position $moved {
                if {[dict exists $used $device,$position]} {
                    error "probe_subckt: terminal $position of $device is taken by two meters"
                }
                dict set used $device,$position 1
                lset words $position $side
            }
            lset body [dict get $devices $device] [join $words]
        }

        # Check that a node meter carries every conduction path on its net
        if {$kind eq "node"} {
            foreach line $body {
                set words [regexp -all -inline {\S+} $line]
                set device [string tolower [lindex $words 0]]
                if {[regexp {^[nm]} $device]} {
                    foreach position {1 3} {
                        if {[string equal -nocase [lindex $words $position] $net]} {
                            error "probe_subckt: $device in $cell conducts into $net, but meter $name does not list it"
                        }
                    }
                } elseif {![regexp {^(c|\*|\.|$)} $device]} {
                    foreach word [lrange $words 1 end] {
                        if {[string equal -nocase $word $net]} {
                            error "probe_subckt: element $device in $cell lies on $net, which meter $name must carry alone"
                        }
                    }
                }
            }
        }
        append sources "v$name $side $net 0\n"
    }

    set header [join [lreplace [regexp -all -inline {\S+} $header] 0 1 .subckt $copy]]
    return "$header\n[join $body \n]\n$sources.ends $copy\n"
}

# Copy of a level, named copy, with some instances' cells exchanged; cells
# is a dict from instance name to its new cell, and every instance must be
# found exactly once
proc ::measure::swap_cells {text cell copy cells} {
    set result ""
    set seen [dict create]
    foreach line [subckt_lines $text $cell swap_cells] {
        set words [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $words 0]]
        if {[dict exists $cells $name]} {
            if {[string match *=* [lindex $words end]]} {
                error "swap_cells: instance $name in $cell carries parameters"
            }
            dict incr seen $name
            set line [join [lreplace $words end end [dict get $cells $name]]]
        }
        append result $line\n
    }
    dict for {name new} $cells {
        if {![dict exists $seen $name]} {
            error "swap_cells: $cell has no instance $name"
        }
        if {[dict get $seen $name] != 1} {
            error "swap_cells: $cell has [dict get $seen $name] instances named $name"
        }
    }

    # Keep the port list
    regsub -all -line {\n\+} $text { } text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "swap_cells: no port list for $cell"
    }
    return ".subckt $copy [string trim $ports]\n$result.ends $copy\n"
}
