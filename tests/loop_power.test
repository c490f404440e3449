# Loop power metering tests

package require tcltest 2
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases loop_power]
lappend auto_path [file join $root tcl]
package require quasip::measure 1.0
source [file join $root benches pfdcp.tcl]
source [file join $root benches loop.tcl]

proc read_case {name} {
    global cases
    return [measure::read_text case [file join $cases $name]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Leaf ports of the small level, and its blocks
set small_ports {
    pfd {ref fb enable up upb dn dnb chop chopb vdd vss}
    cp {up upb dn dnb chop chopb outp outn dumpp dumpn vbn vbp vdd vss}
    div2 {inp inn out vbias vdd vss}
}
set small_blocks {pfd xpfd pump xpump div2 xloads.xdivider}

# Leaf ports of the project's cells; vco comes from spice/vco.spice
set cell_ports {
    pfd {ref fb enable up upb dn dnb chop chopb vdd vss}
    cp {up upb dn dnb chop chopb outp outn dumpp dumpn vbn vbp vdd vss}
    lpf {vcp vcn dumpp dumpn vcmref preset vbn vdd vss}
    div2 {inp inn out vbias vdd vss}
    outbuf {inp inn enable clkp clkn vbias vdd vss}
    tspc_div {in nsel0 nsel1 nsel2 out vdd vss}
    dcm {clkp swap code6 code5 code4 code3 code2 code1 code0 sample result vdd vss}
}
dict for {cell body} [pfdcp_subckts [measure::read_text vco [file join $root spice vco.spice]]] {
    dict set cell_ports $cell [subckt_ports [lindex $body 0]]
}
set pll_text [measure::read_text pll [file join $root spice quasip_pll.spice]]

test meter-1.1 {a known level gives the known metered copy} -body {
    string equal [metered_pll [read_case pll.spice] $small_ports $small_blocks] [read_case pll_metered.spice]
} -result 1

test meter-1.2 {a block missing from the text fails} -body {
    set text [string map {"xpfd ref fb enable up upb dn dnb chop chopb vdd vss pfd\n" ""} [read_case pll.spice]]
    metered_pll $text $small_ports $small_blocks
} -returnCodes error -result {metered_pll: no instance xpfd for block pfd}

test meter-1.3 {a block inside a level that is missing fails} -body {
    set text [string map {"xdivider php phn half vbias vdd vss div2\n" ""} [read_case pll.spice]]
    metered_pll $text $small_ports $small_blocks
} -returnCodes error -result {metered_pll: no instance xloads.xdivider for block div2}

test meter-1.4 {an instance on vdd that is not a block fails} -body {
    metered_pll [read_case pll.spice] $small_ports {pfd xpfd div2 xloads.xdivider}
} -returnCodes error -result {metered_pll: xpump (cp) draws from vdd, but is not a metered block}

test meter-1.5 {an element of the level on vdd fails} -body {
    set text [string map {"rload vcp vss 1meg" "rload vcp vdd 1meg"} [read_case pll.spice]]
    metered_pll $text $small_ports $small_blocks
} -returnCodes error -match glob -result {*quasip_pll has the element rload on vdd*}

test meter-1.6 {a cell without a port list, and a wrong node count, fail} -body {
    list [catch {metered_pll [read_case pll.spice] [dict remove $small_ports cp] $small_blocks} one] $one \
        [catch {metered_pll [string map {"chopb vdd vss pfd" "vdd vss pfd"} [read_case pll.spice]] \
            $small_ports $small_blocks} two] $two
} -result {1 {metered_pll: no port list for cp, the cell of xpump} 1 {metered_pll: xpfd has 10 nodes and its cell pfd 11 ports}}

test meter-1.7 {a block whose supply pin is off vdd fails} -body {
    set text [string map {"chopb vdd vss pfd" "chopb vss vss pfd"} [read_case pll.spice]]
    metered_pll $text $small_ports $small_blocks
} -returnCodes error -result {metered_pll: the block pfd (xpfd) has no supply pin on vdd}

test meter-1.8 {a text without quasip_pll fails} -body {
    metered_pll "* nothing\n" $small_ports $small_blocks
} -returnCodes error -result {metered_pll: no subckt quasip_pll}

test meter-2.1 {the project's loop level meters every block once} -body {
    set metered [metered_pll $pll_text $cell_ports $loop_power_blocks]
    lsort [regexp -all -inline -line {^vmeter_\S+} $metered]
} -result {vmeter_dcm vmeter_div2 vmeter_lpf vmeter_outbuf vmeter_pfd vmeter_pump1 vmeter_pump2 vmeter_tspc_div vmeter_vco}

test meter-2.2 {with its meters taken out, the copy is the project's loop level} -body {
    set metered [metered_pll $pll_text $cell_ports $loop_power_blocks]
    regsub -all -line {^vmeter_\S+ \S+ vdd 0\n} $metered {} stripped
    regsub -all {\mvdd_[a-z0-9_]+\M} $stripped vdd stripped
    set stripped [string map {_metered ""} $stripped]
    set original [pfdcp_subckts $pll_text]
    set copy [pfdcp_subckts $stripped]
    set same {}
    foreach cell {quasip_pll ring_loads} {
        set words [lmap line [dict get $original $cell] {
            if {[string match {\**} $line] || [string trim $line] eq ""} continue
            regexp -all -inline {\S+} $line
        }]
        set copied [lmap line [dict get $copy $cell] {
            if {[string match {\**} $line] || [string trim $line] eq ""} continue
            regexp -all -inline {\S+} $line
        }]
        lappend same [expr {$words eq $copied}]
    }
    list $same [dict exists $copy tap_dummy]
} -result {{1 1} 0}

test meter-2.3 {meter vectors name the level that holds each meter} -body {
    list [meter_vector pfd xpfd] [meter_vector div2 xloads.xdivider]
} -result {i(v.xpll.vmeter_pfd) i(v.xpll.xloads.vmeter_div2)}

# A run with ten 4 ns reference cycles: the whole supply delivers 3 mA,
# the first block draws 1 mA and the second 2 mA throughout
set setup [dict create vdd 0.7]
set times {}
for {set step 0} {$step <= 400} {incr step} {lappend times [expr {$step * 0.1e-9}]}
set table [dict create time $times i(vsupply) [lrepeat 401 -3e-3] \
    i(v.xpll.vmeter_first) [lrepeat 401 -1e-3] i(v.xpll.xloads.vmeter_second) [lrepeat 401 -2e-3]]
set edges [dict create ref [lmap cycle {0 1 2 3 4 5 6 7 8 9} {expr {$cycle * 4e-9 + 1e-9}}]]

test power-2.1 {each block's power in uW over the window, with the sign of a draw} -body {
    set loop_power_blocks {first xfirst second xloads.xsecond}
    set powers [block_power $setup $table $edges 5]
    list [dict keys $powers] [near [dict get $powers first] 700.0 1e-6] [near [dict get $powers second] 1400.0 1e-6] \
        [near [window_power $setup $table $edges 5] 2.1 1e-9]
} -result {{first second} 1 1 1}

test power-2.2 {a block whose meter is not in the table fails} -body {
    set loop_power_blocks {first xfirst third xthird}
    block_power $setup $table $edges 5
} -returnCodes error -result {the run's table has no i(v.xpll.vmeter_third)}

test power-3.1 {the sum within 1 % of the supply passes, with its share} -body {
    list [near [power_balance {first 700.0 second 1400.0} 2.1] 0.0 1e-9] \
        [near [power_balance {first 700.0 second 1390.0} 2.1] [expr {-10.0 / 21.0}] 1e-9] \
        [near [power_balance {first 710.0 second 1400.0} 2.1] [expr {10.0 / 21.0}] 1e-9]
} -result {1 1 1}

test power-3.2 {a sum more than 1 % off fails, above and below} -body {
    list [catch {power_balance {first 700.0 second 1350.0} 2.1} low] $low \
        [catch {power_balance {first 750.0 second 1400.0} 2.1} high] $high
} -result {1 {loop power: the blocks add up to 2.0500 mW, -2.38 % off the supply's 2.1000 mW, more than 1 %} 1 {loop power: the blocks add up to 2.1500 mW, +2.38 % off the supply's 2.1000 mW, more than 1 %}}

test power-3.3 {no block, or a supply power that is no positive number, fails} -body {
    list [catch {power_balance {} 2.1}] [catch {power_balance {first 700.0} 0.0}] \
        [catch {power_balance {first 700.0} nan}] [catch {power_balance {first 700.0} -0.7}]
} -result {1 1 1 1}

cleanupTests
