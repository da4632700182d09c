package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build test leaf.[pid]]

# Runs one leaf script in Magic with the given sizes text and kit, in a fresh
# output folder, and returns its exit code, its error lines and the files left.
proc leaf {cell sizes {kit sky130A}} {
    global root rc scratch
    set out [file join $scratch $cell.[incr ::run]]
    file delete -force $out
    file mkdir $out
    set sizesfile [file join $out sizes.tcl]
    if {$sizes ne "missing"} {
        set channel [open $sizesfile w]
        puts $channel $sizes
        close $channel
    }
    set code [catch {
        exec env GORVIK_SIZES=$sizesfile GORVIK_OUT=[file join $out views] PDK=$kit \
            magic -dnull -noconsole -rcfile $rc [file join $root layout leaf $cell.tcl] \
            2> [file join $out stderr] < /dev/null > [file join $out stdout]
    }]
    set channel [open [file join $out stderr]]
    set errors [string trim [read $channel]]
    close $channel
    set views [lsort [lmap f [glob -nocomplain -directory [file join $out views] -tails * .*] {
        if {$f in {. ..}} continue
        set f
    }]]
    list $code $errors $views
}

set pair "pair_unit {w 5.0 l 1.0 fingers 2}"
set mim "mim_unit {w 10 l 10}"

# GOOD INPUT
test leaf-1.1 {pair_unit writes its two views and nothing else} -body {
    leaf pair_unit $pair
} -result {0 {} {pair_unit.gds pair_unit.mag}}

test leaf-1.2 {mim_unit writes its two views and nothing else} -body {
    leaf mim_unit $mim
} -result {0 {} {mim_unit.gds mim_unit.mag}}

test leaf-1.3 {pair_unit at the kit minimum size is drawn} -body {
    leaf pair_unit "pair_unit {w 0.42 l 0.15 fingers 2}"
} -result {0 {} {pair_unit.gds pair_unit.mag}}

# BAD INPUT
# Each must exit non-zero, say what is wrong and leave no view.
test leaf-2.1 {missing sizes file} -body {
    leaf pair_unit missing
} -match glob -result {1 {pair_unit: sizes file *sizes.tcl is missing or unreadable} {}}

test leaf-2.2 {missing size} -body {
    leaf pair_unit "pair_unit {w 5.0 fingers 2}"
} -match glob -result {1 {pair_unit: *pair_unit has no value for l} {}}

test leaf-2.3 {non-numeric size} -body {
    leaf pair_unit "pair_unit {w five l 1.0 fingers 2}"
} -match glob -result {1 {pair_unit: *w = 'five' is not a number} {}}

test leaf-2.4 {negative size} -body {
    leaf pair_unit "pair_unit {w 5.0 l -1.0 fingers 2}"
} -match glob -result {1 {pair_unit: *l = -1.0 must be positive} {}}

test leaf-2.5 {length below the kit minimum} -body {
    leaf pair_unit "pair_unit {w 5.0 l 0.14 fingers 2}"
} -match glob -result {1 {pair_unit: *l = 0.14 is below the kit minimum 0.15} {}}

test leaf-2.6 {a kit other than sky130A} -body {
    leaf pair_unit $pair nokit
} -result {1 {pair_unit: kit nokit is not supported, only sky130A is drawn} {}}

test leaf-2.7 {mim_unit: missing sizes file} -body {
    leaf mim_unit missing
} -match glob -result {1 {mim_unit: sizes file *sizes.tcl is missing or unreadable} {}}

test leaf-2.8 {mim_unit: missing size} -body {
    leaf mim_unit "mim_unit {w 10}"
} -match glob -result {1 {mim_unit: *mim_unit has no value for l} {}}

test leaf-2.9 {mim_unit: non-numeric size} -body {
    leaf mim_unit "mim_unit {w 10 l ten}"
} -match glob -result {1 {mim_unit: *l = 'ten' is not a number} {}}

test leaf-2.10 {mim_unit: negative size} -body {
    leaf mim_unit "mim_unit {w -10 l 10}"
} -match glob -result {1 {mim_unit: *w = -10 must be positive} {}}

test leaf-2.11 {mim_unit: side below the kit minimum} -body {
    leaf mim_unit "mim_unit {w 1.9 l 10}"
} -match glob -result {1 {mim_unit: *w = 1.9 is below the kit minimum 2.0} {}}

test leaf-2.12 {mim_unit: a kit other than sky130A} -body {
    leaf mim_unit $mim nokit
} -result {1 {mim_unit: kit nokit is not supported, only sky130A is drawn} {}}

test leaf-2.13 {a garbled sizes file} -body {
    set channel [open [file join $root tests cases sizes_garbled.tcl]]
    set garbled [read $channel]
    close $channel
    leaf pair_unit $garbled
} -match glob -result {1 {pair_unit: sizes file * is not a dict of cell names to parameter dicts} {}}

# NOTHING LOST
test leaf-3.1 {a refused run leaves an earlier view as it was} -body {
    set out [file join $scratch keep]
    file delete -force $out
    file mkdir $out
    set channel [open [file join $out pair_unit.mag] w]
    puts -nonewline $channel "earlier view"
    close $channel
    set code [catch {
        exec env GORVIK_OUT=$out GORVIK_SIZES=[file join $root tests cases sizes_garbled.tcl] \
            magic -dnull -noconsole -rcfile $rc [file join $root layout leaf pair_unit.tcl] \
            < /dev/null >& /dev/null
    }]
    set channel [open [file join $out pair_unit.mag]]
    set text [read $channel]
    close $channel
    list $code $text [lsort [glob -nocomplain -directory $out -tails * .*]]
} -result {1 {earlier view} {. .. pair_unit.mag}}

file delete -force $scratch
cleanupTests
