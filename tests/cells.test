package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test cells.[pid]]
file mkdir $scratch

proc gorvik {program args} {
    if {[catch {exec tclsh $program {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    list 0 $output
}

set table [gorvik::acm::load [file join $root devices sky130_acm.tcl]]
set targets [gorvik::cells::targets [file join $root spec busdrv.tcl]]
set limits [gorvik::limits::read [file join $root signoff busdrv.limits.toml]]
set conditions [gorvik::size::conditions [file join $root signoff busdrv.limits.toml]]
set full [dict get $conditions full]
set sizes [gorvik::cells::sizes $table $targets]

# COMMITTED CELLS
test cells-1.1 {the committed cells are what the generator writes now} -body {
    lassign [gorvik bin/gorvik cells -out build/test/cells.[pid]/written] code output
    set differ {}
    foreach name $gorvik::cells::names {
        set written [gorvik::readfile [file join $scratch written $name.spice] "written cell"]
        set committed [gorvik::readfile [file join $root cells $name.spice] "committed cell"]
        if {$written ne $committed} {
            lappend differ $name
        }
    }
    list $code $differ
} -result {0 {}}

test cells-1.2 {the full sink and full source currents at the swing rows' levels, the load's 75 uA and the feedback resistor's 7.5 uA} -body {
    format "%.4g %.4g" [dict get $full sink] [dict get $full source]
} -result {8.25e-05 8.25e-05}

test cells-1.3 {a limits file without swing_high} -body {
    gorvik::cells::full [dict create spec [list {name swing_low max 0.15}]] $conditions
} -returnCodes error -result {the limits have no row swing_high}

test cells-1.4 {a targets file without the output stage} -body {
    set path [file join $scratch no_output.tcl]
    gorvik::writefile $path [join [lmap line [split [gorvik::readfile spec/busdrv.tcl targets] \n] {
        if {[string match "output*" $line]} break
        set line
    }] \n]
    gorvik::cells::targets $path
} -returnCodes error -match glob -result {targets file * has no output quiescent}

test cells-1.5 {a sense ratio that MI cannot follow in whole fingers} -body {
    gorvik::selector::sizes [dict replace $targets output [dict replace [dict get $targets output] sense 12]]
} -returnCodes error -result {sense ratio 12 is not a multiple of the output mirror ratio 8, so MI cannot be whole fingers}

# Series chains of the unit keep the generator's devices in one model bin
test cells-1.6 {the drawn series ratio} -body {
    lmap name {cascode_nfet cascode_pfet} {
        dict with sizes $name {
            list $parallel $chain
        }
    }
} -result {{1 5} {2 7}}

test cells-1.7 {a chain of three devices between drain and source, each with one finger's junctions} -body {
    gorvik::cells::instances mb5 x5 vref x7 vss nfet_01v8 1 1 1 3
} -result {{xmb5_s1 x5 vref mb5_1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58} {xmb5_s2 mb5_1 vref mb5_2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58} {xmb5_s3 mb5_2 vref x7 vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58}}

test cells-1.8 {no finger} -body {
    gorvik::cells::instances mb5 x5 vref x7 vss nfet_01v8 1 1 0
} -returnCodes error -result {mb5: fingers = '0' must be a whole number of 1 or more}

# JUDGING
foreach {number figure measured predicted verdict} {
    1 vds 0.11501 0.1 fail
    2 vds 0.08499 0.1 fail
    3 vds 0.11499 0.1 pass
    4 sink_idle 12.001 10 fail
    5 source_idle 7.999 10 fail
    6 rest 11.999 10 pass
    7 gms_gds_table 11.001 10 fail
    8 gms_gds_table 9.001 10 pass
    9 servo_current 1.01001 1 fail
    10 servo_current 0.99001 1 pass
    11 servo_out 0.91001 0.9 fail
    12 servo_out 0.88999 0.9 fail
    13 servo_out 0.90999 0.9 pass
    14 gms_gds 19.999 20 fail
    15 gms_gds 20.0 20 pass
} {
    test cells-5.$number "$figure: ngspice $measured, predicted $predicted" -body {
        lindex [gorvik::cells::judge cell tt_27 $figure $measured $predicted] end
    } -result $verdict
}

test cells-5.16 {the value farthest from a target, above first} -body {
    gorvik::cells::farthest {0.93 0.86 0.9} 0.9
} -result 0.86

test cells-5.17 {the value farthest from a target, below first} -body {
    gorvik::cells::farthest {0.86 0.95 0.9} 0.9
} -result 0.95

test cells-5.18 {no values} -body {
    gorvik::cells::farthest {} 0.9
} -returnCodes error -result {no values to pick the farthest of}

test cells-5.19 {a selector sweep of an even number of points} -body {
    gorvik::cells::measure selector pfet_01v8 [dict create i-sweep {-1 1} i(vddo) {1 2} i(vsso) {2 1} i(vsel) {1 1} v(out) {0.9 0.9}]
} -returnCodes error -result {the output current sweep has 2 points, not an odd count of 3 or more}

test cells-5.20 {a generator run without gds} -body {
    gorvik::cells::measure cascode nfet_01v8 [dict create v(d2) 0.2 v(vdd) 1.8]
} -returnCodes error -match glob -result {ngspice data file cell.txt has no column @m.x1.xm2.msky130_fd_pr__nfet_01v8\[gm\]}

test cells-5.21 {the pfet's VDS is taken from VDD} -body {
    set inner @m.x1.xm2.msky130_fd_pr__pfet_01v8
    set figures [gorvik::cells::measure cascode pfet_01v8 [dict create v(d2) 1.55 v(vdd) 1.8 \
        [string tolower $inner\[gm\]] -9e-6 [string tolower $inner\[gmbs\]] 0 [string tolower $inner\[gds\]] 1e-7]]
    lmap value [dict values $figures] {format %.4f $value}
} -result {0.2500 91.0000}

# SELECTOR CORNER
# The split prediction is least where the reference level is highest
test cells-2.1 {the selector's least corner} -body {
    gorvik::cells::selectorcorner $table [dict get $sizes selector] $full
} -result ss_m20

# NGSPICE
# Every generator at tt_27, ss_m20 and ff_85, the selector at tt_27 and at
# its least corner, in one parallel run
set runs [gorvik::cells::runs $table $sizes $full]
set paths {}
foreach name $gorvik::cells::names {
    dict set paths $name [file join $root cells $name.spice]
}
if {[catch {gorvik::cells::run $table $sizes $paths $runs $full [file join $scratch run]} results]} {
    set failure $results
    set results {}
}

test cells-3.0 {the cell runs end with figures} -body {
    if {[info exists failure]} {
        set failure
    } else {
        llength [dict keys $results]
    }
} -result [llength $runs]

set number 0
foreach row [gorvik::cells::rows $table $sizes $results $full] {
    lassign $row name corner figure measured predicted error limit verdict
    test cells-3.[incr number].$name.$corner.$figure \
            "$name at $corner: $figure" -body {
        list $verdict [format "ngspice %.4g, predicted %.4g, error %.3g, limit %s" $measured $predicted $error $limit]
    } -match glob -result {pass *}
}

# STACKS
# The selector's stacks with their diodes fed from ideal sources at the
# sense current at rest and at eight times and half of it, against each
# relation. The thesis's reading of (A2.7), with iN as M4's current, must
# miss the unsplit circuit by more than a factor of 2 where IP is the larger.
set unit [gorvik::selector::scale $table [dict get $sizes selector] tt_27]
set sense [dict get $sizes selector sensecurrent]
set points [list [list $sense $sense] [list [expr {8 * $sense}] [expr {$sense / 2}]] \
    [list [expr {$sense / 2}] [expr {8 * $sense}]]]
proc related {form point} {
    global unit
    lassign $point ip in
    set current [dict get $unit current]
    expr {$current * [gorvik::selector::output $form [expr {$ip / $current}] [expr {$in / $current}]]}
}
foreach form {unsplit split} {
    if {[catch {gorvik::cells::stacks $table tt_27 [dict get $sizes selector] $form $points \
            [file join $scratch stacks_$form]} stackcurrents($form)]} {
        set stackfailure($form) $stackcurrents($form)
        set stackcurrents($form) {}
    }
}

set number 0
foreach form {unsplit split} {
    foreach point $points current $stackcurrents($form) {
        test cells-6.[incr number] "$form stacks at IP [format %.3g [lindex $point 0]], IN [format %.3g [lindex $point 1]] A" -body {
            if {[info exists stackfailure($form)]} {
                error $stackfailure($form)
            }
            set predicted [related $form $point]
            set error [expr {100.0 * ($current / $predicted - 1.0)}]
            list [expr {abs($error) <= 10.0}] [format "ngspice %.4g, %s relation %.4g, error %.3g %%" $current $form $predicted $error]
        } -match glob -result {1 *}
    }
}

test cells-6.7 {the thesis's reading misses the unsplit stack by more than a factor of 2} -body {
    set point [lindex $points 1]
    set current [lindex $stackcurrents(unsplit) 1]
    expr {[related thesis $point] / $current > 2.0}
} -result 1

# TABLE SATURATION
# The VDS where the table's gms/gds reaches 10, which gorvik cascode prints
# as vdssat_table, against the crossing of a 2 mV drain sweep at the same
# level from acmcheck's run at L = 1 um, W = 5 um and tt_27
set small $table
set entries {}
foreach device {nfet_01v8 pfet_01v8} {
    dict set entries [list $device 1 5 tt_27] [dict get $table entries [list $device 1 5 tt_27]]
}
dict set small entries $entries
if {[catch {gorvik::acmcheck::run $small tt_27 [file join $scratch saturation]} sweeps]} {
    set sweepfailure $sweeps
    set sweeps {}
}

test cells-7.0 {the drain sweeps end with figures} -body {
    if {[info exists sweepfailure]} {
        set sweepfailure
    } else {
        llength [lmap row $sweeps {if {[lindex $row 4] ne "vdssat"} continue; set row}]
    }
} -result 8

set number 0
foreach row $sweeps {
    lassign $row device length width level figure measured
    if {$figure ne "vdssat"} continue
    test cells-7.[incr number] "$device if = $level: the table's VDSsat at gms/gds = 10 against the sweep" -body {
        set entry [dict get $entries [list $device 1 5 tt_27]]
        set tabulated [gorvik::cascode::saturation $entry [dict get $table levels] [dict get $table vds] $level 10]
        set error [expr {100.0 * ($tabulated / $measured - 1.0)}]
        list [expr {abs($error) <= 10.0}] [format "sweep %.4f V, table %.4f V, error %.3g %%" $measured $tabulated $error]
    } -match glob -result {1 *}
}

# PLANTED BUG
# Review case C-1: the generator sized and predicted at the gate-side level.
# The copy writes its own cells and checks them, and every VDS must fail.
test cells-4.1 {the gate-side level fails VDS at every corner} -body {
    set copy [file join $scratch gate_level]
    file mkdir $copy
    foreach part {bin lib spec devices signoff} {
        file copy [file join $root $part] $copy
    }
    exec patch -p1 -d $copy -i [file join $root tests patches cascode_gate_level.patch]
    set program [file join $copy bin gorvik]
    lassign [gorvik $program cells] code output
    if {$code} {
        error "cells with the patch failed: $output"
    }
    lassign [gorvik $program cellcheck] code output
    set failed [lmap line [split $output \n] {
        if {![regexp {^cellcheck: (cascode_\w+)\s+(\w+)\s+vds .* fail$} $line -> name corner]} continue
        list $name $corner
    }]
    list $code [llength $failed]
} -result {1 6}

file delete -force $scratch
cleanupTests
