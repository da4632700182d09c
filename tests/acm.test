package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set cases [file join $root tests cases acm]

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))} {
        return ok
    }
    return "$value, expected $expected"
}

# EQUATIONS
# The expected values are worked by hand at points where the square roots
# are whole: if = 8 gives sqrt(1 + if) = 3, if = 3 gives 2.
test acm-1.1 {phi_t at 27 C is k T / q} -body {
    near [gorvik::acm::phit 27] [expr {1.380649e-23 * 300.15 / 1.602176634e-19}]
} -result ok

test acm-1.2 {phi_t at 27 C is 25.86 mV} -body {
    format %.2f [expr {1e3 * [gorvik::acm::phit 27]}]
} -result 25.86

test acm-1.3 {F(3) is zero} -body {
    near [gorvik::acm::uicm 3] 0.0
} -result ok

test acm-1.4 {F(8) is 3 - 2 + ln 2} -body {
    near [gorvik::acm::uicm 8] [expr {1.0 + log(2.0)}]
} -result ok

test acm-1.5 {f(3) is 1} -body {
    near [gorvik::acm::f 3] 1.0
} -result ok

test acm-1.6 {f inverse of 2 + ln 2 is 8} -body {
    near [gorvik::acm::finv [expr {2.0 + log(2.0)}]] 8.0
} -result ok

test acm-1.7 {f inverse undoes f deep in weak and strong inversion} -body {
    lmap i {1e-6 0.01 1 100 1e5} {near [gorvik::acm::finv [gorvik::acm::f $i]] $i 1e-9}
} -result {ok ok ok ok ok}

test acm-1.8 {gm/ID at if = 8 is 2 / (4 n phi_t)} -body {
    near [gorvik::acm::gmid 1.5 8 0.025] [expr {2.0 / (1.5 * 0.025 * 4.0)}]
} -result ok

test acm-1.9 {(3.4): gms, gmd and gm at if = 8 and ir = 3} -body {
    set g [gorvik::acm::conductances 1e-6 1.5 8 3 0.025]
    list [near [dict get $g gms] 1.6e-4] [near [dict get $g gmd] 8e-5] [near [dict get $g gm] [expr {8e-5 / 1.5}]]
} -result {ok ok ok}

test acm-1.10 {(3.4): VDS at if = 8 and ir = 3 is phi_t (3 - 2 + ln 2)} -body {
    near [gorvik::acm::vds 8 3 0.025] [expr {0.025 * (1.0 + log(2.0))}]
} -result ok

test acm-1.11 {the source-side level of gms/ID = 20 at phi_t = 25 mV is 8} -body {
    near [gorvik::acm::sourcelevel 20 0.025] 8.0
} -result ok

test acm-1.12 {nb = 1.2 and n = 1.5 at if = 8 give gms/ID = 16 and if_s = 15} -body {
    near [gorvik::acm::sidelevel 1.5 1.2 8 0.025] 15.0
} -result ok

test acm-1.13 {VDSsat at if_s = 8 and A = 10 is phi_t (ln 10 + 2)} -body {
    near [gorvik::acm::vdssat 8 10 0.025] [expr {0.025 * (log(10.0) + 2.0)}]
} -result ok

test acm-1.14 {VGS at if = 8 with VSB = 0.35 V} -body {
    near [gorvik::acm::vgs 0.5 1.5 1.2 8 0.35 0.025] [expr {0.5 + 0.2 * 0.35 + 1.5 * 0.025 * (1.0 + log(2.0))}]
} -result ok

test acm-1.15 {the thesis's constants 0.88 and 0.531} -body {
    set c [gorvik::acm::linearconstants]
    list [format %.3f [dict get $c current]] [format %.3f [dict get $c ratio]]
} -result {0.880 0.531}

test acm-1.16 {the linear constants: F(ir) = -1/2 and the current is IS (3 - ir)} -body {
    set c [gorvik::acm::linearconstants]
    list [near [gorvik::acm::uicm [dict get $c ir]] -0.5] [near [dict get $c current] [expr {3.0 - [dict get $c ir]}]]
} -result {ok ok}

# BAD VALUES
test acm-2.1 {a level of zero has no F} -body {
    gorvik::acm::uicm 0
} -returnCodes error -result {inversion level = '0' must be a positive number}

test acm-2.2 {a negative reverse level} -body {
    gorvik::acm::conductances 1e-6 1.5 8 -1 0.025
} -returnCodes error -result {reverse level = '-1' must be a number of zero or more}

test acm-2.3 {gms/ID at 1/phi_t is beyond any level} -body {
    gorvik::acm::sourcelevel 40 0.025
} -returnCodes error -result {gms/ID = 40 is at or above 1/phi_t, beyond any inversion level}

test acm-2.4 {a gain of 1 has no saturation voltage} -body {
    gorvik::acm::vdssat 8 1 0.025
} -returnCodes error -result {gain A = '1' must be a number above 1}

test acm-2.5 {f inverse of a word} -body {
    gorvik::acm::finv abc
} -returnCodes error -result {f value 'abc' must be a finite number}

test acm-2.6 {a garbled specific current} -body {
    gorvik::acm::level 1e-6 2e-7x
} -returnCodes error -result {specific current = '2e-7x' must be a positive number}

# TABLE
test acm-3.1 {an entry by device, length, width and corner; 1.0 is length 1} -body {
    set table [gorvik::acm::load [file join $cases small.tcl]]
    set entry [gorvik::acm::entry $table nfet_01v8 1.0 5 tt_27]
    list [dict get $entry n] [dict get $entry isq]
} -result {1.5 2.5e-07}

test acm-3.2 {the specific current of two fingers of 5 um at L = 1 um} -body {
    set table [gorvik::acm::load [file join $cases small.tcl]]
    near [gorvik::acm::specific [gorvik::acm::entry $table nfet_01v8 1 5 tt_27] 1 5 2] 2.5e-6
} -result ok

foreach {number file message} {
    1 no_levels.tcl {ACM table */no_levels.tcl has no levels}
    2 garbled_n.tcl {ACM table */garbled_n.tcl: entry nfet_01v8 1 5 tt_27 has n = '1.5x', not a number}
    3 short_row.tcl {ACM table */short_row.tcl: entry nfet_01v8 1 5 tt_27 has a row of gds_id with 1 values for 2 VDS points}
    4 no_vt0.tcl {ACM table */no_vt0.tcl: entry nfet_01v8 1 5 tt_27 has no vt0}
    5 unbalanced.tcl {ACM table */unbalanced.tcl is not a Tcl dict: *}
    6 absent.tcl {ACM table */absent.tcl is missing or unreadable}
    7 negative_cgd.tcl {ACM table */negative_cgd.tcl: entry nfet_01v8 1 5 tt_27 has cgd = '-1e-16', not a positive number}
    8 charge_no_levels.tcl {ACM table */charge_no_levels.tcl: entry nfet_01v8 1 5 tt_27 has a charge step, but the table lists no charge levels}
    9 charge_short_row.tcl {ACM table */charge_short_row.tcl: entry nfet_01v8 1 5 tt_27 has a row of charge with 3 values, not 9}
    10 charge_garbled.tcl {ACM table */charge_garbled.tcl: entry nfet_01v8 1 5 tt_27 has charge value '4e-16x', not a number}
    11 charge_rows.tcl {ACM table */charge_rows.tcl: entry nfet_01v8 1 5 tt_27 has 2 rows of charge for 3 levels}
} {
    test acm-4.$number "a bad table: $file" -body {
        gorvik::acm::load [file join $cases $file]
    } -returnCodes error -match glob -result $message
}

foreach {number arguments message} {
    1 {nofet 1 5 tt_27} {the ACM table has no device nofet, it has: nfet_01v8}
    2 {nfet_01v8 0.7 5 tt_27} {the ACM table has no length 0.7 um for nfet_01v8, it has: 1}
    3 {nfet_01v8 1 2 tt_27} {the ACM table has no finger width 2 um for nfet_01v8 at L = 1 um, it has: 5}
    4 {nfet_01v8 1 5 ss_85} {the ACM table has no corner ss_85, it has: tt_27}
    5 {nfet_01v8 1x 5 tt_27} {length '1x' is not a number}
} {
    test acm-5.$number "an entry the table lacks: $arguments" -body {
        gorvik::acm::entry [gorvik::acm::load [file join $cases small.tcl]] {*}$arguments
    } -returnCodes error -result $message
}

# COMMAND
set gorvik [list tclsh [file join $root bin gorvik]]
test acm-6.1 {gorvik acm prints the entry one name = value a line} -body {
    exec {*}$gorvik acm -table tests/cases/acm/small.tcl -device nfet_01v8 -length 1 -width 5
} -result {n = 1.5
nb = 1.2
nb_spread = 1.3
isq = 2.5e-07
vt0 = 0.65
gm_error = -4.6
vg_error = 4.5
points = 61
n_linear = 1.44
vt0_linear = 0.626
isq_linear = 1.6e-07
plateau_spread = 3.7}

test acm-6.2 {gorvik acm refuses a corner the table lacks, exit 1} -body {
    list [catch {exec {*}$gorvik acm -table tests/cases/acm/small.tcl -device nfet_01v8 -length 1 -width 5 -corner ff_85} message] $message
} -match glob -result {1 {gorvik acm: the ACM table has no corner ff_85, it has: tt_27*}}

test acm-6.3 {gorvik acm needs a device} -body {
    list [catch {exec {*}$gorvik acm -table tests/cases/acm/small.tcl -length 1 -width 5} message] $message
} -match glob -result {1 {gorvik acm: -device is needed*}}

cleanupTests
