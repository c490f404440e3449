#!/usr/bin/env tclsh
# Leaf netlist export

# Wire load on every local net
proc add_wire_loads {text} {
    set out {}
    set nets {}
    set ports {}
    foreach line [split $text \n] {
        if {[regexp {^\.subckt\s+\S+\s+(.*)$} $line -> portlist]} {
            set ports [string tolower $portlist]
        }
        if {[regexp {^\.ends} $line]} {
            foreach net [lsort -unique $nets] {
                if {$net in {vdd vss 0}} continue
                lappend out "Cwire_$net $net vss {cwire}"
            }
            set nets {}
        }
        if {[regexp {^([NnCc]\S*)\s+(.*)$} $line -> name rest]} {
            set words [split [regsub -all {\s+} [string trim $rest] " "] " "]
            set count [expr {[string match -nocase N* $name] ? 4 : 2}]
            foreach net [lrange $words 0 [expr {$count - 1}]] {
                lappend nets [string tolower $net]
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# Restore the top subckt lines that xschem comments out
proc restore_subckt {text} {
    while {[regsub -line {^(\*\*\.subckt [^\n]*(?:\n\+[^\n]*)*)\n\*\+} $text "\\1\n+" text]} {}
    regsub -all -line {^\*\*\.subckt } $text {.subckt } text
    regsub -all -line {^\*\*\.ends} $text {.ends} text
    regsub -all -line {^\.end$} $text {} text
    return $text
}

set root [file normalize [file join [file dirname [info script]] ..]]
set build [file join $root build cells]
file mkdir $build
file mkdir [file join $::env(HOME) .xschem]
set rc [file join $build xschemrc]
set handle [open $rc w]
puts $handle "append XSCHEM_LIBRARY_PATH :[file join $root cells symbols]:[file join $root cells]"
close $handle

set names $argv
if {$names eq ""} {
    foreach path [lsort [glob -nocomplain [file join $root cells *.sch]]] {
        lappend names [file rootname [file tail $path]]
    }
}

foreach name $names {
    set source [file join $root cells $name.sch]
    set target [file join $build $name.spice]
    puts "export $name"
    file delete -force $target
    if {[catch {exec xschem -n -s -q -x --tcl {set undo_type memory} --rcfile $rc \
            -o $build -N $name.raw.spice $source 2>@1} message]} {
        puts stderr "xschem failed on $name: $message"
        exit 1
    }
    set raw [file join $build $name.raw.spice]
    if {![file exists $raw] || [file size $raw] == 0} {
        puts stderr "xschem wrote no netlist for $name"
        exit 1
    }
    set handle [open $raw]
    set text [read $handle]
    close $handle
    set text [add_wire_loads [restore_subckt $text]]
    if {![regexp -line "^\\.subckt $name " $text]} {
        puts stderr "netlist of $name has no .subckt $name"
        exit 1
    }
    set handle [open $target w]
    puts $handle "* $name, exported from cells/$name.sch by scripts/export_cells.tcl"
    puts $handle $text
    close $handle
    file delete $raw
}
