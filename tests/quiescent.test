package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test quiescent.[pid]]
file mkdir $scratch
source [file join $root tests busdrv.tcl]

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

proc within {measured predicted limit} {
    set error [expr {100.0 * ($predicted / $measured - 1.0)}]
    list [expr {abs($error) <= $limit}] [format "ngspice %.4g, prediction %.4g, error %+.2f %%, limit %g %%" \
        $measured $predicted $error $limit]
}

set limitspath signoff/busdrv.limits.toml
set table [gorvik::acm::load devices/sky130_acm.tcl]
set targets [gorvik::size::targets spec/busdrv.tcl]
set conditions [gorvik::size::conditions $limitspath]
set rows [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]
set ports [gorvik::size::ports signoff/busdrv.toml]
set design [gorvik::size::design $table $targets $conditions $rows]
set checks [dict get $design checks]
set unit [dict get $design selectorunit]
set nunit [dict get $design generator n unit]

proc predicted {corner} {
    global table design checks
    gorvik::size::quiescent $table $design $corner [dict get $checks vds9 $corner] [dict get $table corners $corner vdd]
}

# HAND CALCULATIONS
# ln gds/ID runs straight between grid points, so each piece from v0 to v1
# integrates to (v1 - v0) (g1 - g0) / ln(g1 / g0)
test quiescent-1.1 {drain ratio of nfet 3/2 at tt_27 on the row of level 3 from 0.2 to 0.6 V, by hand from the row} -body {
    set entry [gorvik::acm::entry $table nfet_01v8 2 3 tt_27]
    set row [lindex [dict get $entry gds_id] [lsearch -real -exact [dict get $table levels] 3]]
    set grid [dict get $table vds]
    set hand 0.0
    foreach v0 {0.2 0.25 0.3 0.4 0.5} v1 {0.25 0.3 0.4 0.5 0.6} {
        set g0 [lindex $row [lsearch -real -exact $grid $v0]]
        set g1 [lindex $row [lsearch -real -exact $grid $v1]]
        set hand [expr {$hand + ($v1 - $v0) * ($g1 - $g0) / log($g1 / $g0)}]
    }
    set figures [gorvik::size::figures $table $nunit tt_27 [expr {3.0 * [gorvik::acm::specific $entry 2 3]}]]
    set ratio [gorvik::size::drainratio $table $figures 0.2 0.6]
    list [format %.5f [expr {exp($hand)}]] [expr {abs($ratio / exp($hand) - 1.0) < 1e-9}]
} -result {1.05433 1}

test quiescent-1.2 {part (a) at tt_27: MS over M9 is gds/ID integrated from VDS9 to VGS of MS, by 1 mV trapezoids of gorvik::size::gds} -body {
    set q [predicted tt_27]
    set vds9 [dict get $checks vds9 tt_27]
    set m9 [gorvik::size::held $table $nunit tt_27 [dict get $design current] $vds9]
    set vgs [dict get $m9 vgs]
    set steps [expr {int(round(($vgs - $vds9) / 1e-3))}]
    set h [expr {($vgs - $vds9) / $steps}]
    set sum 0.0
    for {set k 0} {$k <= $steps} {incr k} {
        set g [gorvik::size::gds $table $m9 1.0 [expr {$vds9 + $k * $h}]]
        set sum [expr {$sum + ($k == 0 || $k == $steps ? 0.5 : 1.0) * $g * $h}]
    }
    set hand [expr {exp($sum)}]
    set entry [dict get $m9 entry]
    set acm [gorvik::acm::vgs [dict get $entry vt0] [dict get $entry n] [dict get $entry nb] [dict get $m9 level] 0 [dict get $m9 phit]]
    puts [format "MS/M9 at tt_27: %.5f by trapezoids, %.5f from the prediction, VDS9 %.4f V, VGS %.4f V" \
        $hand [dict get $q ms] $vds9 $vgs]
    list [expr {abs([dict get $q ms] / $hand - 1.0) < 1e-4}] [expr {abs($vgs - $acm) < 1e-9}] [expr {abs($vgs - [dict get $q si]) < 1e-9}] \
        [expr {abs([dict get $q stack] - [dict get $design diode] * [dict get $design current] * [dict get $q ms]) < 1e-15}]
} -result {1 1 1 1}

# UNEQUAL INPUTS
# The split stacks treat IP and IN alike, so swapping them swaps a and b
foreach {number ip in} {1 4.9e-6 4.3e-6 2 35e-6 2.19e-6} {
    test quiescent-2.$number "the stacks at IP [format %.3g $ip] and IN [format %.3g $in] A, and swapped" -body {
        set one [gorvik::size::stacks $table $unit tt_27 $ip $in 0.62 1.8]
        set two [gorvik::size::stacks $table $unit tt_27 $in $ip 0.62 1.8]
        list [expr {abs([dict get $one a] / [dict get $one b] - 1.0) > 1e-3}] \
            [expr {abs([dict get $one a] / [dict get $two b] - 1.0) < 1e-9}] \
            [expr {abs([dict get $one b] / [dict get $two a] - 1.0) < 1e-9}] \
            [expr {abs([dict get $one xa] - [dict get $two xb]) < 1e-9}]
    } -result {1 1 1 1}
}

test quiescent-2.3 {the stacks at equal inputs carry equal currents} -body {
    set both [gorvik::size::stacks $table $unit tt_27 4.4e-6 4.4e-6 0.62 1.8]
    expr {abs([dict get $both a] / [dict get $both b] - 1.0) < 1e-9}
} -result 1

# The highest and lowest corner of the prediction, picked from the corners
# in the table's order and in reverse
test quiescent-2.4 {the highest and lowest predicted IQ in both orders of the corners} -body {
    set forward {}
    foreach name [dict keys [dict get $table corners]] {
        dict set forward $name [dict get [predicted $name] iq]
    }
    set backward {}
    foreach name [lreverse [dict keys $forward]] {
        dict set backward $name [dict get $forward $name]
    }
    set sorted [lsort -real -stride 2 -index 1 $forward]
    set picks [list [gorvik::size::least $forward greatest] [gorvik::size::least $backward greatest] \
        [gorvik::size::least $forward least] [gorvik::size::least $backward least]]
    puts "predicted IQ highest at [lindex $picks 0], lowest at [lindex $picks 2]"
    expr {$picks eq [list [lindex $sorted end-1] [lindex $sorted end-1] [lindex $sorted 0] [lindex $sorted 0]]}
} -result 1

# REFUSED INPUTS
proc dropped {check} {
    dict replace $::table entries [dict filter [dict get $::table entries] script {key entry} [list expr "!($check)"]]
}
set zeroed $table
dict set zeroed entries {pfet_01v8 0.5 5 tt_27} gds_id [lreplace [dict get $table entries {pfet_01v8 0.5 5 tt_27} gds_id] 2 2 \
    [lrepeat [llength [dict get $table vds]] 0]]

refused quiescent-3.1 {a corner the table lacks} {gorvik::size::quiescent $table $design xx_27 0.22 1.8} \
    {the ACM table has no corner xx_27, it has: tt_27, *}
refused quiescent-3.2 {a table without the selector's pfet at L = 0.5 um, W = 5 um} \
    {gorvik::size::quiescent [dropped {[lindex $key 0] eq "pfet_01v8" && [lindex $key 1] == 0.5 && [lindex $key 2] == 5}] $design tt_27 0.22 1.8} \
    {the ACM table has no finger width 5 um for pfet_01v8 at L = 0.5 um, it has: *}
refused quiescent-3.3 {a table without the mirror unit's nfet length} \
    {gorvik::size::quiescent [dropped {[lindex $key 0] eq "nfet_01v8" && [lindex $key 1] == 2}] $design tt_27 0.22 1.8} \
    {the ACM table has no length 2 um for nfet_01v8, it has: *}
refused quiescent-3.4 {a table row of gds/ID at zero} {gorvik::size::quiescent $zeroed $design tt_27 0.22 1.8} \
    {the table's gds_id holds 0, not a positive number}
refused quiescent-3.5 {VDS9 garbled} {gorvik::size::quiescent $table $design tt_27 0.22V 1.8} {VDS9 = '0.22V' must be a positive number}
refused quiescent-3.6 {VDD negative} {gorvik::size::quiescent $table $design tt_27 0.22 -1.8} {VDD = '-1.8' must be a positive number}
refused quiescent-3.7 {a design without the diode count} {gorvik::size::quiescent $table [dict remove $design diode] tt_27 0.22 1.8} \
    {the design has no diode}
refused quiescent-3.8 {a design whose MN has fingers 'eight'} \
    {gorvik::size::quiescent $table [dict replace $design output [dict replace [dict get $design output] mn \
        [dict replace [dict get $design output mn] fingers eight]]] tt_27 0.22 1.8} \
    {mn: fingers = 'eight' must be a whole number of 1 or more}
refused quiescent-3.9 {a return level above VDD} \
    {gorvik::size::quiescent $table [dict replace $design conditions [dict replace $conditions return 1.9]] tt_27 0.22 1.8} \
    {return level 1.9 V is not under VDD = 1.8 V}
refused quiescent-3.10 {the stacks with no current in M3} {gorvik::size::stacks $table $unit tt_27 0 4.4e-6 0.62 1.8} \
    {IP = '0' must be a positive number}
refused quiescent-3.11 {the stacks' drain so near VDD that the upper device leaves the table} \
    {gorvik::size::stacks $table $unit tt_27 4.4e-6 4.4e-6 1.74 1.8} {the stacks' drain at 1.74 V leaves the upper device *}

# NGSPICE
# cells/busdrv.spice as a unity-gain follower at every corner, one
# operating point a corner, all in parallel
set jobs {}
foreach name [dict keys [dict get $table corners]] {
    set corner [dict merge [dict get $table corners $name] [dict create name $name]]
    lappend jobs $name [follower "busdrv as a unity-gain follower" $corner [gorvik::spice::models $corner all] \
        $conditions $targets $ports cells/busdrv.spice] {op "print i(vvsso)"} {i(vvsso)}
}
if {[catch {simulate $scratch $jobs} runs]} {
    set failure $runs
}

foreach name [dict keys [dict get $table corners]] {
    test quiescent-4.$name "IQ at $name within 5 % of an ngspice operating point of cells/busdrv.spice" -body {
        if {[info exists failure]} {error $failure}
        set result [within [dict get $runs $name i(vvsso)] [dict get [predicted $name] iq] 5.0]
        puts "$name: [lindex $result 1]"
        set result
    } -match glob -result {1 *}
}

test quiescent-4.0 {the judging at 5 %: just inside, just past and a factor of 2 each way} -body {
    lmap predicted {1.0499 1.0501 0.9499 2.0 0.5} {lindex [within 1.0 $predicted 5.0] 0}
} -result {1 0 0 0 0}

file delete -force $scratch
cleanupTests
