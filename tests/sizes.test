package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

proc sizes {text} {
    set path [makeFile $text sizes_case.tcl]
    gorvik::sizes::check [gorvik::sizes::read $path] pair_unit case
}

# ACCEPTED
test sizes-1.1 {the project's sizes file passes} -body {
    set all [gorvik::sizes::read [file join $root spec leaf_sizes.tcl]]
    list [dict size [gorvik::sizes::check $all pair_unit]] [dict size [gorvik::sizes::check $all mim_unit]]
} -result {3 2}

test sizes-1.2 {values at the kit minimum pass} -body {
    sizes "pair_unit {w 0.42 l 0.15 fingers 2}"
} -result {w 0.42 l 0.15 fingers 2}

test sizes-1.3 {comment lines are dropped} -body {
    sizes "# a comment\npair_unit {w 1 l 1 fingers 4}"
} -result {w 1 l 1 fingers 4}

# REFUSED
test sizes-2.1 {a width just under the kit minimum} -body {
    sizes "pair_unit {w 0.419 l 0.15 fingers 2}"
} -returnCodes error -match glob -result {*w = 0.419 is below the kit minimum 0.42}

test sizes-2.2 {a length just under the kit minimum} -body {
    sizes "pair_unit {w 1 l 0.149 fingers 2}"
} -returnCodes error -match glob -result {*l = 0.149 is below the kit minimum 0.15}

test sizes-2.3 {a negative width} -body {
    sizes "pair_unit {w -5 l 1 fingers 2}"
} -returnCodes error -match glob -result {*w = -5 must be positive}

test sizes-2.4 {a non-numeric length} -body {
    sizes "pair_unit {w 5 l 1u fingers 2}"
} -returnCodes error -match glob -result {*l = '1u' is not a number}

test sizes-2.5 {NaN is not a number} -body {
    sizes "pair_unit {w NaN l 1 fingers 2}"
} -returnCodes error -match glob -result {*w = 'NaN' is not a number}

test sizes-2.6 {a missing size} -body {
    sizes "pair_unit {w 5 fingers 2}"
} -returnCodes error -match glob -result {*pair_unit has no value for l}

test sizes-2.7 {an odd finger count} -body {
    sizes "pair_unit {w 5 l 1 fingers 3}"
} -returnCodes error -match glob -result {*fingers = 3 is odd*}

test sizes-2.8 {a fractional finger count} -body {
    sizes "pair_unit {w 5 l 1 fingers 2.5}"
} -returnCodes error -match glob -result {*fingers = '2.5' is not a whole number}

test sizes-2.9 {an unknown parameter} -body {
    sizes "pair_unit {w 5 l 1 fingers 2 m 4}"
} -returnCodes error -match glob -result {*unknown parameter m}

test sizes-2.10 {a cell with no entry} -body {
    sizes "mim_unit {w 10 l 10}"
} -returnCodes error -match glob -result {*cell pair_unit has no entry}

test sizes-2.11 {a MIM side just over the kit maximum} -body {
    set path [makeFile "mim_unit {w 30.01 l 10}" sizes_case.tcl]
    gorvik::sizes::check [gorvik::sizes::read $path] mim_unit case
} -returnCodes error -match glob -result {*w = 30.01 is above the kit maximum 30.0}

test sizes-2.12 {a MIM side just under the kit minimum} -body {
    set path [makeFile "mim_unit {w 10 l 1.99}" sizes_case.tcl]
    gorvik::sizes::check [gorvik::sizes::read $path] mim_unit case
} -returnCodes error -match glob -result {*l = 1.99 is below the kit minimum 2.0}

test sizes-3.1 {a missing file} -body {
    gorvik::sizes::read [file join $root tests cases no_such_sizes.tcl]
} -returnCodes error -match glob -result {sizes file *no_such_sizes.tcl is missing or unreadable}

test sizes-3.2 {a garbled file} -body {
    gorvik::sizes::read [file join $root tests cases sizes_garbled.tcl]
} -returnCodes error -match glob -result {sizes file * is not a dict of cell names to parameter dicts}

test sizes-3.3 {an entry that is not a dict} -body {
    sizes "pair_unit {w 5 l}"
} -returnCodes error -match glob -result {*entry pair_unit is not a parameter dict}

test sizes-3.4 {a file is read as data and never run} -body {
    sizes "pair_unit {w {\[exit 7\]} l 1 fingers 2}"
} -returnCodes error -match glob -result {*w = '\[exit 7\]' is not a number}

cleanupTests
