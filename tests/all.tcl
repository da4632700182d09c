# Runs every tests/*.test in its own tclsh and ends with "N passed, N failed".
# A failing test named in tests/misses is printed as a miss and does not count
# as failed; a listed miss that passes is an error, so the list stays true.
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

# LISTED MISSES
set misses [dict create]
set channel [open tests/misses r]
foreach line [split [read $channel] \n] {
    if {[regexp {^\s*(#|$)} $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts stderr "tests/misses: unparsed line: $line"
        exit 2
    }
    dict set misses $name $reason
}
close $channel

# RUN EACH FILE
set totals [dict create passed 0 failed 0 skipped 0 missed 0]
set failures {}
set seen {}
foreach file [lsort [glob -nocomplain tests/*.test]] {
    set code [catch {exec tclsh $file -verbose e 2>@1} output]
    puts $output
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total passed skipped failed]} {
        puts "$file: no tcltest summary, counted as one failure"
        dict incr totals failed
        lappend failures $file
        continue
    }
    dict incr totals passed $passed
    dict incr totals skipped $skipped
    foreach {-> name} [regexp -all -inline {==== (\S+) FAILED} $output] {
        if {[dict exists $misses $name]} {
            dict incr totals missed
            lappend seen $name
            puts "listed miss: $name ([dict get $misses $name])"
        } else {
            dict incr totals failed
            lappend failures $name
        }
    }
    set named [llength [regexp -all -inline {==== \S+ FAILED} $output]]
    if {$named != $failed} {
        puts "$file: $failed failed but $named named, counted as one more failure"
        dict incr totals failed
        lappend failures $file
    }
}

foreach name [dict keys $misses] {
    if {$name ni $seen} {
        puts "tests/misses lists $name, which did not fail: remove it or mend the list"
        dict incr totals failed
        lappend failures $name
    }
}

if {[llength $failures]} {
    puts "failed: [join $failures {, }]"
}
puts "skipped: [dict get $totals skipped], listed misses: [dict get $totals missed]"
puts "[dict get $totals passed] passed, [dict get $totals failed] failed"
exit [expr {[dict get $totals failed] > 0}]
