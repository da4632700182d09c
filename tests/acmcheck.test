package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test acmcheck.[pid]]
file mkdir $scratch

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

# ROWS
foreach {number figure measured predicted verdict} {
    1 gm 1.0 1.1001 fail
    2 gm 1.0 1.0999 pass
    3 gm 1.0 0.8999 fail
    4 vgs 0.7 0.71001 fail
    5 vgs 0.7 0.68999 fail
    6 vgs 0.7 0.70999 pass
    7 gms 1.0 1.1001 fail
    8 gms 1.0 0.9001 pass
    9 shift 0.08 0.09001 fail
    10 shift 0.08 0.06999 fail
    11 shift 0.08 0.08999 pass
    12 vdssat 0.1 0.11501 fail
    13 vdssat 0.1 0.08499 fail
    14 vdssat 0.1 0.11499 pass
    15 gds_id 0.2 0.21001 fail
    16 gds_id 0.2 0.18999 fail
    17 gds_id 0.2 0.20999 pass
    18 gms_id 20 21.001 fail
    19 gms_id 20 19.001 pass
} {
    test acmcheck-1.$number "$figure: ngspice $measured, table $predicted" -body {
        lindex [gorvik::acmcheck::row $figure $measured $predicted] end
    } -result $verdict
}

# The drain voltage where gms/gds rises through 10: gm + gmbs = 9 gds at 0.1 V
test acmcheck-2.1 {VDSsat between two sweep points} -body {
    format %.4f [gorvik::acmcheck::crossing {0.05 0.1 0.15} {1 4.5 9} {0 0 0} {1 0.5 0.5} 10]
} -result 0.1000

test acmcheck-2.2 {a sweep that never reaches the gain} -body {
    gorvik::acmcheck::crossing {0.05 0.1} {1 2} {0 0} {1 1} 10
} -returnCodes error -result {gms/gds never rises through 10 in the drain sweep}

test acmcheck-2.3 {a sweep with no output conductance} -body {
    gorvik::acmcheck::crossing {0.05 0.1} {1 2} {0 0} {1 0} 10
} -returnCodes error -result {gds is 0 at VDS = 0.1 V}

test acmcheck-2.4 {the gds table at a level and a VDS of its grid} -body {
    gorvik::acmcheck::tabulated {gds_id {{1 2} {3 4}} gms_id {{10 20} {30 40}}} {{1 10} {0.1 0.5}} 10 0.5
} -result {4 40}

test acmcheck-2.5 {a level the gds table lacks} -body {
    gorvik::acmcheck::tabulated {gds_id {{1 2} {3 4}} gms_id {{10 20} {30 40}}} {{1 10} {0.1 0.5}} 3 0.5
} -returnCodes error -result {the ACM table has no gds row at level 3, it has: 1, 10}

test acmcheck-2.6 {a VDS the gds table lacks} -body {
    gorvik::acmcheck::tabulated {gds_id {{1 2} {3 4}} gms_id {{10 20} {30 40}}} {{1 10} {0.1 0.5}} 10 0.3
} -returnCodes error -result {the ACM table has no gds column at VDS = 0.3 V, it has: 0.1, 0.5}

# SECOND SIMULATION AT TT
# The table of tt_27 is extracted into the scratch folder and checked once;
# each test holds one device, length and width to every figure at every level.
set table [file join build test acmcheck.[pid] table.tcl]
lassign [gorvik bin/gorvik extract -corners tt_27 -out $table] code output
if {$code} {
    error "extraction for tests/acmcheck.test failed: $output"
}
set rows [gorvik::acmcheck::run [gorvik::acm::load $table] tt_27 [file join $scratch run]]
foreach device $gorvik::extract::devices {
    foreach length $gorvik::extract::lengths {
        foreach width $gorvik::extract::widths {
            test acmcheck-3.[gorvik::extract::tag $device $length $width] \
                "$device L = $length W = $width at tt_27: gm, VGS, gms, VGS shift, VDSsat, gds/ID and gms/ID" -body {
                set failed {}
                foreach row $rows {
                    lassign $row d l w level figure measured predicted error limit verdict
                    if {$d eq $device && $l == $length && $w == $width && $verdict ne "pass"} {
                        lappend failed [format "if=%s %s ngspice %.4g table %.4g error %.3g" \
                            $level $figure $measured $predicted $error]
                    }
                }
                join $failed {; }
            } -result {}
        }
    }
}

# PLANTED BUGS
# Each patch of tests/patches is applied to a copy of bin and lib, the copy
# extracts nfet_01v8 and pfet_01v8 at L = 1 W = 5 at tt_27, and the check
# must fail the figures the bug spoils.
proc planted {name} {
    global root scratch
    set copy [file join $scratch $name]
    file mkdir $copy
    foreach part {bin lib} {
        file copy [file join $root $part] $copy
    }
    file mkdir [file join $copy signoff]
    file copy [file join $root signoff busdrv.limits.toml] [file join $copy signoff]
    exec patch -p1 -d $copy -i [file join $root tests patches $name.patch]
    set program [file join $copy bin gorvik]
    lassign [gorvik $program extract -corners tt_27 -lengths 1 -widths 5] code output
    if {$code} {
        error "extraction with $name failed: $output"
    }
    lassign [gorvik $program acmcheck -table build/devices/sky130_acm.tcl] code output
    set figures [lsort -unique [lmap line [split $output \n] {
        if {![regexp {^acmcheck: \S+ L=\S+ W=\S+ if=\S+ (\w+):} $line -> figure]} continue
        set figure
    }]]
    list $code $figures
}

test acmcheck-4.1 {a halved isq fails gm and VGS} -body {
    lassign [planted halved_isq] code figures
    list $code [expr {"gm" in $figures}] [expr {"vgs" in $figures}]
} -result {1 1 1}

test acmcheck-4.2 {a doubled n fails gm} -body {
    lassign [planted doubled_n] code figures
    list $code [expr {"gm" in $figures}]
} -result {1 1}

test acmcheck-4.3 {nb taken as n fails gms, the VGS shift and VDSsat} -body {
    lassign [planted nb_as_n] code figures
    list $code $figures
} -result {1 {gms shift vdssat}}

# FINGER WIDTH
# The model bins follow finger width, so 1 um fingers sized from the 5 um
# entry must fail. The W = 1 entries at L = 1 get the W = 5 figures.
test acmcheck-5.1 {1 um fingers checked against the 5 um entry fail} -body {
    set full [gorvik::acm::load $table]
    set entries {}
    foreach device $gorvik::extract::devices {
        dict set entries [list $device 1 1 tt_27] [dict get $full entries [list $device 1 5 tt_27]]
    }
    dict set full entries $entries
    set failed {}
    foreach row [gorvik::acmcheck::run $full tt_27 [file join $scratch widths]] {
        lassign $row device length width level figure measured predicted error limit verdict
        if {$verdict eq "fail"} {
            lappend failed "$device $figure"
        }
    }
    list [expr {"nfet_01v8 vgs" in $failed}] [expr {"pfet_01v8 vgs" in $failed}]
} -result {1 1}

file delete -force $scratch
cleanupTests
