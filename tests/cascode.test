package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))} {
        return ok
    }
    return "$value, expected $expected"
}

# Runs a bin/gorvik; returns the exit code and what it printed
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

# HAND POINTS
# python3, bisection on (3.7) = (3.5) in units of phi_t, r = 1/(alpha - 1)
foreach {number gain level alpha r} {
    1 10 0.1 3.0833423 0.47999792
    2 10 10 2.4645505 0.68280337
    3 10 100 2.3219281 0.75647080
    4 100 0.1 8.6235859 0.13117187
    5 100 10 3.5082013 0.39869209
    6 100 100 2.6629285 0.60134878
} {
    test cascode-1.$number "alpha $alpha and r $r at if = $level, A = $gain" -body {
        set solved [gorvik::cascode::alpha $level $gain]
        list [near $solved $alpha 1e-6] [near [gorvik::cascode::ratio $solved] $r 1e-6]
    } -result {ok ok}
}

# python3, the same bisection with A just above 1
test cascode-1.7 {A = 1.001 at if = 1 is just inside the limit: alpha 1.1850492} -body {
    near [gorvik::cascode::alpha 1 1.001] 1.1850492 1e-6
} -result ok

# LIMITS
test cascode-2.1 {strong inversion: r within 1 % of 0.8 at if = 1e6, A = 10} -body {
    expr {abs([gorvik::cascode::ratio [gorvik::cascode::alpha 1e6 10]] / 0.8 - 1.0) < 0.01}
} -result 1

test cascode-2.2 {strong inversion: r within 1 % of 0.8 at if = 1e6, A = 100} -body {
    expr {abs([gorvik::cascode::ratio [gorvik::cascode::alpha 1e6 100]] / 0.8 - 1.0) < 0.01}
} -result 1

test cascode-2.3 {weak inversion: alpha within 1 % of sqrt(10) at if = 1e-4, A = 10} -body {
    expr {abs([gorvik::cascode::alpha 1e-4 10] / sqrt(10.0) - 1.0) < 0.01}
} -result 1

test cascode-2.4 {weak inversion: alpha within 1 % of 10 at if = 1e-4, A = 100} -body {
    expr {abs([gorvik::cascode::alpha 1e-4 100] / 10.0 - 1.0) < 0.01}
} -result 1

# EQUATIONS
test cascode-3.1 {the drop at the solved alpha equals VDSsat, if = 10, A = 100} -body {
    near [gorvik::cascode::drop 10 [gorvik::cascode::alpha 10 100] 0.025] [gorvik::acm::vdssat 10 100 0.025]
} -result ok

test cascode-3.2 {the drop at the solved alpha equals VDSsat, if = 0.1, A = 10} -body {
    near [gorvik::cascode::drop 0.1 [gorvik::cascode::alpha 0.1 10] 0.025] [gorvik::acm::vdssat 0.1 10 0.025]
} -result ok

# if = 24 and ir = 3 give square roots 5 and 2: phi_t (5 - 2 + ln 4)
test cascode-3.3 {VDS at if = 24 and ir = 3 is 0.10965736 V at phi_t = 25 mV} -body {
    near [gorvik::acm::vds 24 3 0.025] 0.10965736 1e-7
} -result ok

test cascode-3.4 {the series pair at if = 3 and alpha = 8 drops twice that, 0.21931472 V} -body {
    near [gorvik::cascode::drop 3 8 0.025] 0.21931472 1e-7
} -result ok

test cascode-3.5 {an alpha of 1 has no drop} -body {
    gorvik::cascode::drop 3 1 0.025
} -returnCodes error -result {alpha = '1' must be a number above 1}

# REFUSALS
test cascode-4.1 {A = 1 is refused} -body {
    gorvik::cascode::alpha 1 1
} -returnCodes error -result {gain A = '1' must be a number above 1}

test cascode-4.2 {A = 0.5 is refused} -body {
    gorvik::cascode::alpha 1 0.5
} -returnCodes error -result {gain A = '0.5' must be a number above 1}

test cascode-4.3 {a negative level is refused} -body {
    gorvik::cascode::alpha -1 10
} -returnCodes error -result {source-side level = '-1' must be a positive number}

test cascode-4.4 {a level of zero is refused} -body {
    gorvik::cascode::alpha 0 10
} -returnCodes error -result {source-side level = '0' must be a positive number}

test cascode-4.5 {a garbled gain is refused} -body {
    gorvik::cascode::alpha 1 10x
} -returnCodes error -result {gain A = '10x' must be a number above 1}

set base {-device nfet_01v8 -length 1 -width 5 -if 6 -gain 1000}
foreach {number arguments message} {
    1 {-gain 1} {gain A = '1' must be a number above 1}
    2 {-gain 0.5} {gain A = '0.5' must be a number above 1}
    3 {-if -1} {source-side level = '-1' must be a positive number}
    4 {-if 0} {source-side level = '0' must be a positive number}
    5 {-check 1} {check gain A = '1' must be a number above 1}
    6 {-check 0.5} {check gain A = '0.5' must be a number above 1}
    7 {-device nfet_03v3} {the ACM table has no device nfet_03v3, it has: nfet_01v8, pfet_01v8}
    8 {-corner tt_0} {the ACM table has no corner tt_0, it has: tt_27, *}
    9 {-length 3} {the ACM table has no length 3 um for nfet_01v8, it has: 0.5, 1, 2, 4}
    10 {-width 2} {the ACM table has no finger width 2 um for nfet_01v8 at L = 1 um, it has: 1, 3, 5}
    11 {-table tests/cases/cascode/nokit.tcl} {ACM table */nokit.tcl is of kit nokit, only sky130A is supported}
    12 {-table tests/cases/cascode/absent.tcl} {ACM table */absent.tcl is missing or unreadable}
    13 {-foo 1} {unknown option -foo, known: -table, -device, -length, -width, -if, -gain, -check, -corner}
    14 {-gain abc} {gain A = 'abc' must be a number above 1}
    15 {-if 6x} {source-side level = '6x' must be a positive number}
    16 {-gain} {options come in pairs: *}
} {
    test cascode-4.[expr {5 + $number}] "gorvik cascode refuses $arguments, exit 1" -body {
        gorvik bin/gorvik cascode {*}$base {*}$arguments
    } -match glob -result [list 1 "gorvik cascode: $message"]
}

test cascode-4.22 {gorvik cascode needs a gain} -body {
    gorvik bin/gorvik cascode -device nfet_01v8 -length 1 -width 5 -if 6
} -result {1 {gorvik cascode: -gain is needed}}

test cascode-4.23 {gorvik cascode needs a level} -body {
    gorvik bin/gorvik cascode -device nfet_01v8 -length 1 -width 5 -gain 1000
} -result {1 {gorvik cascode: -if is needed}}

test cascode-4.24 {a check gain of 1.001 is just inside its limit} -body {
    lindex [gorvik bin/gorvik cascode {*}$base -check 1.001] 0
} -result 0

# GATE-SIDE LEVEL
# 1 + sqrt(1 + if) = (nb/n) (1 + sqrt(1 + ifs)): 0.8 x 5 - 1 = 3, so if = 8
test cascode-5.1 {gatelevel at n = 1.5, nb = 1.2 and ifs = 15 is 8} -body {
    near [gorvik::cascode::gatelevel 1.5 1.2 15] 8.0
} -result ok

test cascode-5.2 {sidelevel undoes gatelevel at ifs = 15} -body {
    near [gorvik::acm::sidelevel 1.5 1.2 [gorvik::cascode::gatelevel 1.5 1.2 15] 0.025] 15.0
} -result ok

# The least source-side level is (2 n/nb - 1)^2 - 1 = 1.25; python3 for 1.3
test cascode-5.3 {ifs = 1.3, just above the reach, gives if = 0.026695972} -body {
    near [gorvik::cascode::gatelevel 1.5 1.2 1.3] 0.026695972 1e-7
} -result ok

test cascode-5.4 {ifs = 1.2, under the reach, is refused} -body {
    gorvik::cascode::gatelevel 1.5 1.2 1.2
} -returnCodes error -result {source-side level 1.2 is under 1.25, the least this fit reaches (n = 1.5, nb = 1.2)}

test cascode-5.5 {gorvik cascode refuses a level under the table entry's reach} -body {
    gorvik bin/gorvik cascode {*}$base -if 1
} -result {1 {gorvik cascode: source-side level 1 is under 1.13, the least this fit reaches (n = 1.5176, nb = 1.2334)}}

# FRACTIONS
# Distance of a fraction from r in log, and the nearest of every
# parallel/chain up to 8 by plain search
proc distance {parallel chain r} {
    expr {abs(log(double($parallel) / $chain / $r))}
}

proc nearest {r} {
    set best {}
    for {set chain 1} {$chain <= 8} {incr chain} {
        for {set parallel 1} {$parallel <= 8} {incr parallel} {
            set d [distance $parallel $chain $r]
            if {![llength $best] || $d < [lindex $best 2] - 1e-12} {
                set best [list $parallel $chain $d]
            }
        }
    }
    lrange $best 0 1
}

# ln distances: 1/5 0.171, 1/4 0.052, 2/7 0.186; 2/8 ties 1/4 exactly
test cascode-6.1 {r = 0.2373 is drawn 1/4, not 2/8} -body {
    gorvik::cascode::fraction 0.2373
} -result {1 4}

# ln distances: 1/4 0.159, 2/7 0.026, 1/3 0.128
test cascode-6.2 {r = 0.2932 is drawn 2/7} -body {
    gorvik::cascode::fraction 0.2932
} -result {2 7}

test cascode-6.3 {both picks are nearer in log than their neighbours} -body {
    list [expr {[distance 1 4 0.2373] < min([distance 1 5 0.2373], [distance 2 7 0.2373])}] \
        [expr {[distance 2 7 0.2932] < min([distance 1 4 0.2932], [distance 1 3 0.2932])}] \
        [nearest 0.2373] [nearest 0.2932]
} -result {1 1 {1 4} {2 7}}

test cascode-6.4 {r = 0.5 is drawn 1/2, the shortest of four equal fractions} -body {
    gorvik::cascode::fraction 0.5
} -result {1 2}

# 1/4 and 2/7 lie equally far in log from sqrt(1/14) = 0.2672612
test cascode-6.5 {r = 0.26726, just under the 1/4 to 2/7 midpoint, is drawn 1/4} -body {
    gorvik::cascode::fraction 0.26726
} -result {1 4}

test cascode-6.6 {r = 0.26727, just over the 1/4 to 2/7 midpoint, is drawn 2/7} -body {
    gorvik::cascode::fraction 0.26727
} -result {2 7}

# 2/7 and 1/3 lie equally far in log from sqrt(2/21) = 0.3086067
test cascode-6.7 {r = 0.30860, just under the 2/7 to 1/3 midpoint, is drawn 2/7} -body {
    gorvik::cascode::fraction 0.30860
} -result {2 7}

test cascode-6.8 {r = 0.30861, just over the 2/7 to 1/3 midpoint, is drawn 1/3} -body {
    gorvik::cascode::fraction 0.30861
} -result {1 3}

# ln distances: 1/1 0.0677, 8/7 0.0659
test cascode-6.9 {r = 1.07 is drawn 8/7, nearer in log than 1/1} -body {
    gorvik::cascode::fraction 1.07
} -result {8 7}

# ln distances: 4/1 0.1156, 5/1 0.1076
test cascode-6.10 {r = 4.49 is drawn 5/1, nearer in log than 4/1} -body {
    gorvik::cascode::fraction 4.49
} -result {5 1}

test cascode-6.11 {r beyond the finger range is drawn 8/1 above and 1/8 below} -body {
    list [gorvik::cascode::fraction 20] [gorvik::cascode::fraction 0.01]
} -result {{8 1} {1 8}}

test cascode-6.12 {r of zero is refused} -body {
    gorvik::cascode::fraction 0
} -returnCodes error -result {ratio r = '0' must be a positive number}

test cascode-6.13 {a garbled r is refused} -body {
    gorvik::cascode::fraction 0.2x
} -returnCodes error -result {ratio r = '0.2x' must be a positive number}

# TABLE
# Row 1 has gms/gds 10, 20, 40, 80 over the grid; row 10 has 1.25 to 10
set entry {gds_id {{2 1 0.5 0.25} {8 4 2 1}} gms_id {{20 20 20 20} {10 10 10 10}}}
set levels {1 10}
set grid {0.1 0.2 0.3 0.4}

test cascode-7.1 {gain 30 is reached halfway from 0.2 V (20) to 0.3 V (40)} -body {
    format %.6f [gorvik::cascode::saturation $entry $levels $grid 1 30]
} -result 0.250000

test cascode-7.2 {gain 20 is reached on the grid point 0.2 V} -body {
    format %.6f [gorvik::cascode::saturation $entry $levels $grid 1 20]
} -result 0.200000

test cascode-7.3 {gain 8 is already reached at the first grid point} -body {
    format %.6f [gorvik::cascode::saturation $entry $levels $grid 1 8]
} -result 0.100000

test cascode-7.4 {gain 80 is reached only at the last grid point} -body {
    format %.6f [gorvik::cascode::saturation $entry $levels $grid 1 80]
} -result 0.400000

test cascode-7.5 {gain 81 is never reached on row 1} -body {
    gorvik::cascode::saturation $entry $levels $grid 1 81
} -returnCodes error -result {the table's gms/gds never reaches 81 up to VDS = 0.4 V at level 1}

test cascode-7.6 {gain 20 is never reached on row 10} -body {
    gorvik::cascode::saturation $entry $levels $grid 10 20
} -returnCodes error -result {the table's gms/gds never reaches 20 up to VDS = 0.4 V at level 10}

test cascode-8.1 {a table row at one of its grid points} -body {
    lmap value [gorvik::cascode::tabulated $entry $levels $grid 1 0.2] {format %.6g $value}
} -result {1 20}

# Halfway in log between the rows: sqrt(2 x 8) and sqrt(20 x 10)
test cascode-8.2 {at level sqrt(10), halfway between the rows in log} -body {
    lmap value [gorvik::cascode::tabulated $entry $levels $grid [expr {sqrt(10.0)}] 0.1] {format %.6g $value}
} -result {4 14.1421}

# Levels 3 and 10 written as integers, as the table writes them: 10/3 must
# not divide as integers (3), which would put sqrt(30) at 0.547 of the way
test cascode-8.6 {at level sqrt(30) between integer levels 3 and 10, halfway in log} -body {
    lmap value [gorvik::cascode::tabulated $entry {3 10} $grid [expr {sqrt(30.0)}] 0.1] {format %.6g $value}
} -result {4 14.1421}

test cascode-8.7 {the sizing's profile at level sqrt(30) between integer levels 3 and 10, halfway in log} -body {
    set table [dict create levels {3 10} vds $grid]
    set figures [dict create level [expr {sqrt(30.0)}] entry $entry ifs 5.0 phit 0.0259]
    lrange [dict get [gorvik::size::profile $table $figures] values] 0 1
} -result {4.0 2.0}

# Halfway between 0.1 and 0.2 V the values meet in log: sqrt(2 x 1), not 1.5
test cascode-8.3 {at 0.15 V, halfway between two grid points} -body {
    lmap value [gorvik::cascode::tabulated $entry $levels $grid 1 0.15] {format %.6g $value}
} -result {1.41421 20}

test cascode-8.4 {a level under the table's levels is refused} -body {
    gorvik::cascode::tabulated $entry $levels $grid 0.99 0.2
} -returnCodes error -result {level 0.99 lies outside the table's levels 1 to 10}

test cascode-8.5 {a level over the table's levels is refused} -body {
    gorvik::cascode::tabulated $entry $levels $grid 10.1 0.2
} -returnCodes error -result {level 10.1 lies outside the table's levels 1 to 10}

test cascode-8.6 {a VDS under the grid is refused} -body {
    gorvik::cascode::tabulated $entry $levels $grid 1 0.09
} -returnCodes error -result {VDS = 0.09 V lies outside the table's 0.1 to 0.4 V}

test cascode-8.7 {a VDS over the grid is refused} -body {
    gorvik::cascode::tabulated $entry $levels $grid 1 0.41
} -returnCodes error -result {VDS = 0.41 V lies outside the table's 0.1 to 0.4 V}

test cascode-8.8 {a gds_id of zero is refused} -body {
    gorvik::cascode::tabulated {gds_id {{2 0 0.5 0.25} {8 4 2 1}} gms_id {{20 20 20 20} {10 10 10 10}}} $levels $grid 1 0.2
} -returnCodes error -result {the table's gds_id holds 0, not a positive number}

test cascode-8.9 {a negative gds_id is refused} -body {
    gorvik::cascode::tabulated {gds_id {{2 1 0.5 0.25} {8 4 2 -1}} gms_id {{20 20 20 20} {10 10 10 10}}} $levels $grid 5 0.2
} -returnCodes error -result {the table's gds_id holds -1, not a positive number}

test cascode-8.10 {a garbled gds_id is refused} -body {
    gorvik::cascode::tabulated {gds_id {{2 1x 0.5 0.25} {8 4 2 1}} gms_id {{20 20 20 20} {10 10 10 10}}} $levels $grid 1 0.2
} -returnCodes error -match glob -result {*1x*}

# COMMAND
proc figures {output} {
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set result $name $value
        }
    }
    return $result
}

lassign [gorvik bin/gorvik cascode -device nfet_01v8 -length 1 -width 5 -if 6 -gain 1000 -check 20] code output
set printed [figures $output]

test cascode-9.1 {gorvik cascode prints its figures one name = value a line} -body {
    list $code [llength [split $output \n]] [dict keys $printed]
} -result {0 11 {alpha r reference_wl series_wl level vds vdssat vdssat_table margin gms_gds saturated}}

# python3, bisection on (3.7) = (3.5) at if = 6, A = 1000: 5.5237115 and 0.22105742
test cascode-9.2 {alpha and r at if = 6, A = 1000} -body {
    lmap name {alpha r} {dict get $printed $name}
} -result {5.5237 0.22106}

# phi_t = 1.380649e-23 x 300.15 / 1.602176634e-19 = 25.864926 mV; (3.5) with
# sqrt(7) gives 0.22123581 V at A = 1000 and 0.12005163 V at A = 20
test cascode-9.3 {vds is (3.5) at A = 1000 and vdssat is (3.5) at A = 20} -body {
    lmap name {vds vdssat} {dict get $printed $name}
} -result {0.22124 0.12005}

# nfet_01v8 L = 1, W = 5 at tt_27 has n = 1.5176 and nb = 1.2334: if = 2.853423
test cascode-9.4 {the gate-side level and the W/L of the reference and series devices} -body {
    lmap name {level reference_wl series_wl} {dict get $printed $name}
} -result {2.8534 5 1.1053}

test cascode-9.5 {margin is vds less vdssat_table, and gms/gds over 20 reads saturated} -body {
    lassign [lmap name {vds vdssat_table margin gms_gds saturated} {dict get $printed $name}] \
        vds vdssat_table margin gms_gds saturated
    list [expr {abs($vds - $vdssat_table - $margin) < 2e-5}] [expr {$gms_gds >= 20}] $saturated
} -result {1 1 yes}

cleanupTests
