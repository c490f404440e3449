# Frequency probe on two correlated lines
#
#     tclsh probe_noise.tcl FOLDER GAIN_A GAIN_B
#
# A 10 kohm resistor's thermal noise sits on line a, and a noiseless buffer
# copies minus half of it to line b, so the two lines are fully correlated
# with opposite signs and unequal sizes, and a probe that swapped the gains
# would give another density. The bench's
# frequency probe reads them with the given gains in Hz/V, and the script
# prints its output spectrum as frequency and Hz^2/Hz rows.

set root [file normalize [file join [file dirname [info script]] .. .. .. ..]]
lappend auto_path [file join $root tcl]
package require quasip::measure
source [file join $root benches jitter.tcl]

if {[llength $argv] != 3} {
    puts stderr "usage: probe_noise.tcl FOLDER GAIN_A GAIN_B"
    exit 2
}
lassign $argv folder gain_a gain_b
file mkdir $folder
set setup [dict create dir $folder]

# Resistor, buffer and the .noise input through a noiseless resistor
set deck "* Frequency probe on two correlated lines
.options temp=27
rnoise a 0 10k
ebuffer b 0 a 0 -0.5
vinput input 0 dc 0 ac 1
rinput input a 1e9 noisy=0
[jitter_frequency_probe eprobe freq [dict create a $gain_a b $gain_b]]"

set analyses 0
set spectrum [file join $folder probe_noise.txt]
jitter_spice $setup probe $deck [jitter_noise_command analyses v(freq) vinput $spectrum onoise_spectrum]
foreach row [jitter_probe_spectrum $spectrum] {
    puts [join $row " "]
}
