package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test predict.[pid]]
file mkdir $scratch

# Starts bin/gorvik predict of a program on the committed inputs, its
# report into out
proc start {program out} {
    global root
    set inputs {}
    foreach {option path} {table devices/sky130_acm.tcl targets spec/busdrv.tcl limits signoff/busdrv.limits.toml
            configuration signoff/busdrv.toml sizes spec/busdrv_sizes.tcl netlist cells/busdrv.spice} {
        lappend inputs -$option [file join $root $path]
    }
    open [list | tclsh $program predict {*}$inputs -out $out 2>@1] r
}

# Waits for a started run; returns its exit code and what it printed
proc finish {pipe} {
    fconfigure $pipe -blocking 1
    set output [read $pipe]
    if {[catch {close $pipe} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $message
        }
        return [list [lindex $status 2] $output]
    }
    list 0 $output
}

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

# A copy of bin and lib with one patch applied
proc copy {name} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach part {bin lib} {
        file copy [file join $root $part] $copy
    }
    exec patch -p1 -d $copy -i [file join $root tests patches $name.patch]
    file join $copy bin gorvik
}

# The rows of a report: {figure where} to a dict of its columns
proc report {path} {
    set lines [split [string trim [gorvik::readfile $path "prediction report"]] \n]
    set names [split [lindex $lines 0] \t]
    set result {}
    foreach line [lrange $lines 1 end] {
        set row {}
        foreach name $names value [split $line \t] {
            dict set row $name $value
        }
        dict set result [list [dict get $row figure] [dict get $row where]] $row
    }
    return $result
}

proc failing {rows} {
    lsort [lmap key [dict keys $rows] {expr {[dict get $rows $key verdict] eq "fail" ? $key : [continue]}}]
}

# RUNS
# The committed design and the five patched copies start at once, each in
# its own copy's run folder
set patches {halved_gm swapped_poles farthest_pole no_open_loop_data reciprocal_charges}
set pipes [dict create committed [start [file join $root bin gorvik] [file join $scratch committed]]]
foreach name $patches {
    dict set pipes $name [start [copy $name] [file join $scratch $name]]
}
set runs {}
dict for {name pipe} $pipes {
    dict set runs $name [finish $pipe]
}

# THE COMMITTED DESIGN
# Each row of the limit table at tt_27 is one test; a row that fails prints
# its figures
set path [file join $scratch committed predict.tsv]
set rows [expr {[file exists $path] ? [report $path] : {}}]

test predict-1.1 {the run writes a report and exits non-zero exactly when a row fails} -body {
    lassign [dict get $runs committed] code output
    list [file exists $path] [expr {$code == ([llength [failing $rows]] > 0 ? 1 : 0)}] \
        [regexp {predict: (\d+) rows hold and (\d+) fail of (\d+) at tt_27} $output]
} -result {1 1 1}

dict for {key row} $rows {
    lassign $key figure where
    if {[dict get $row verdict] eq "-"} continue
    test predict-2.$figure.$where "$figure of $where within [dict get $row limit]" -body {
        if {[dict get $row verdict] ne "pass"} {
            error [format "predicted %s %s, measured %s (%s against %s)" [dict get $row predicted] [dict get $row unit] \
                [dict get $row measured] [dict get $row error] [dict get $row limit]]
        }
        dict get $row verdict
    } -result pass
}

test predict-1.2 {every held device has its gm, gds and VDSsat row, and the loop and charge rows are there} -body {
    set missing {}
    foreach name {M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 MS MN MP MD MI MSN MSI SM3 SM4} {
        foreach figure {gm gds vdssat} {
            if {![dict exists $rows [list $figure $name]]} {lappend missing "$figure $name"}
        }
    }
    foreach key {{gain open_loop} {pm open_loop} {loop_gm main} {psrr_vdd_100k out} {classab_pm rest} {classab_pm sink} {classab_pm source}
            {cgs M8} {cds M8} {cgs MN} {cds MP}} {
        if {![dict exists $rows $key]} {lappend missing $key}
    }
    set poles [lmap key [dict keys $rows] {expr {[lindex $key 0] in {first_pole second_pole nearest_pole} ? [lindex $key 0] : [continue]}}]
    list $missing [lsort $poles]
} -result {{} {first_pole nearest_pole second_pole}}

# Review case R1-5: gds = ID/10 V, as the plan once took it, against the
# measured gds of the run. The gds rows catch it (M5 and M6 have an
# effective VA near 70 V, M9 and M10 near 5 V).
test predict-1.3 {R1-5: gds = ID/10 V fails the gds rows of M5, M6, M9 and M10} -body {
    set limitspath signoff/busdrv.limits.toml
    set design [gorvik::size::design [gorvik::acm::load devices/sky130_acm.tcl] [gorvik::size::targets spec/busdrv.tcl] \
        [gorvik::size::conditions $limitspath] [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]]
    set operating [dict get $design checks operating tt_27 rest]
    set failed {}
    foreach name {M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 MS MN MP MD MI MSN MSI SM3 SM4} {
        set guess [expr {abs([dict get $operating $name id]) / 10.0}]
        set measured [expr {[dict get $rows [list gds $name] measured] * 1e-6}]
        if {[dict get [gorvik::predict::row gds $name $guess $measured 20 relative S] verdict] eq "fail"} {
            lappend failed $name
        }
    }
    expr {"M5" in $failed && "M6" in $failed && "M9" in $failed && "M10" in $failed}
} -result 1

# PLANTED BUGS
# A row named by its figure alone fails whatever node the patched model
# names for it
foreach {number name expected} {
    1 halved_gm {gm M1}
    2 swapped_poles first_pole
    3 swapped_poles second_pole
    4 farthest_pole nearest_pole
} {
    test predict-3.$number "$name fails the row $expected" -body {
        lassign [dict get $runs $name] code output
        set report [file join $scratch $name predict.tsv]
        if {![file exists $report]} {
            error "the patched run wrote no report: $output"
        }
        set failed [failing [report $report]]
        list $code [expr {[llength $expected] == 2 ? $expected in $failed : $expected in [lmap key $failed {lindex $key 0}]}]
    } -result {1 1}
}

test predict-3.5 {halved_gm fails the gm row of every held device whose gm the device equations give} -body {
    set report [report [file join $scratch halved_gm predict.tsv]]
    lmap name {M0 M1 M3 M5 M7 M9 MN MP MD MI} {expr {[list gm $name] in [failing $report]}}
} -result {1 1 1 1 1 1 1 1 1 1}

# Without the charge matrix the model's gain margin moves far off, not just
# over the limit
test predict-3.7 {reciprocal_charges fails the row loop_gm, its error over 2 dB further out than the committed one's} -body {
    lassign [dict get $runs reciprocal_charges] code output
    set report [file join $scratch reciprocal_charges predict.tsv]
    if {![file exists $report]} {
        error "the patched run wrote no report: $output"
    }
    set row [dict get [report $report] {loop_gm main}]
    set committed [dict get $rows {loop_gm main}]
    list $code [dict get $row verdict] [expr {abs([dict get $row error]) - abs([dict get $committed error]) > 2.0}]
} -result {1 fail 1}

test predict-3.6 {a run whose ngspice gives no open-loop data stops with an error and writes no report} -body {
    lassign [dict get $runs no_open_loop_data] code output
    list $code [string match "*ngspice data file*open.txt*" $output] \
        [file exists [file join $scratch no_open_loop_data predict.tsv]]
} -result {1 1 0}

# BAD INPUT
test predict-4.1 {a netlist that is not there stops before ngspice and writes nothing} -body {
    set out [file join $scratch absent]
    lassign [finish [open [list | tclsh [file join $root bin gorvik] predict -netlist tests/cases/absent.spice -out $out 2>@1] r]] code output
    list $code [string match "*absent.spice*" $output] [file exists $out]
} -result {1 1 0}

test predict-4.2 {an unknown option is refused with the known ones} -body {
    finish [open [list | tclsh [file join $root bin gorvik] predict -corner ss_85 2>@1] r]
} -result {1 {gorvik predict: unknown option -corner, known: -table, -targets, -limits, -configuration, -sizes, -netlist, -out
}}

# The Middlebrook copy of the main loop: the loop bench's own probe lines
set limitspath signoff/busdrv.limits.toml
set conditions [gorvik::size::conditions $limitspath]
set targets [gorvik::size::targets spec/busdrv.tcl]
set ports [gorvik::size::ports signoff/busdrv.toml]

test predict-4.3 {the main loop's copy puts vloop from OUT to INN and iloop into INN, INN its own node} -body {
    set lines [gorvik::bench::copy main $conditions $targets $ports 1.8 {loop 1}]
    list [lsearch -inline $lines {vloop_main *}] [lsearch -inline $lines {iloop_main *}] [lindex [lsearch -inline $lines {xmain *}] 4]
} -result {{vloop_main inn_main out_main dc 0 ac 1} {iloop_main 0 inn_main dc 0 ac 0} inn_main}

refused predict-4.4 {a follower opened and probed at once} {
    gorvik::bench::copy main $conditions $targets $ports 1.8 {loop 1 open 1}
} {the follower is opened or probed, not both}

cleanupTests
file delete -force $scratch
