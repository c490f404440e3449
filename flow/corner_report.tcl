# Worst paths by corner

set path [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $path w]

# Write each corner's worst setup and hold path of every path group under a heading
foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set handle [open $path a]
        puts $handle "== corner $corner $check"
        close $handle
        report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
            -fields {slew cap} -digits 2 >> $path
    }
}
puts "corner report written to $path"
