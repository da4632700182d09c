# Helpers for the leaf scripts, which run inside Magic with the kit's rc file.
# Magic exits 0 after an uncaught error in a script, so every leaf runs its body
# through gorvik::leaf::build, which turns any error into a message and exit 1.

namespace eval gorvik::leaf {
    namespace export rect pin
}

proc gorvik::leaf::fail {cell message} {
    puts stderr "$cell: $message"
    exit 1
}

# INPUTS
# GORVIK_SIZES, GORVIK_OUT and PDK come from the environment (see the README).
proc gorvik::leaf::inputs {cell} {
    set kit [expr {[info exists ::env(PDK)] ? $::env(PDK) : $::gorvik::kit}]
    if {$kit ne $::gorvik::kit} {
        error "kit $kit is not supported, only $::gorvik::kit is drawn"
    }
    if {[catch {tech name} loaded] || $loaded ne $::gorvik::kit} {
        error "Magic has technology '$loaded' loaded, start it with the $kit rc file"
    }
    set sizesfile [expr {[info exists ::env(GORVIK_SIZES)] ? $::env(GORVIK_SIZES)
                         : [file join $::gorvik::root spec leaf_sizes.tcl]}]
    set out [expr {[info exists ::env(GORVIK_OUT)] ? $::env(GORVIK_OUT)
                   : [file join $::gorvik::root build layout]}]
    set sizes [gorvik::sizes::check [gorvik::sizes::read $sizesfile] $cell $sizesfile]
    return [dict create kit $kit sizes $sizes out [file normalize $out]]
}

# BUILD
# Runs body in a fresh cell and writes CELL.mag and CELL.gds. Both are written
# to a scratch folder beside the target and renamed at the end, so a failed run
# leaves no half-written view behind.
proc gorvik::leaf::build {cell body} {
    if {[catch {
        set inputs [inputs $cell]
        set out [dict get $inputs out]
        file mkdir $out
        set scratch [file join $out .$cell.[pid]]
        file delete -force $scratch
        file mkdir $scratch

        drc off
        load $cell -silent
        select top cell
        erase
        units internal
        snap internal
        uplevel 1 [list set sizes [dict get $inputs sizes]]
        uplevel 1 $body

        select top cell
        cellname filepath $cell $scratch
        save [file join $scratch $cell]
        gds write [file join $scratch $cell.gds]
        foreach view [list $cell.mag $cell.gds] {
            if {![file exists [file join $scratch $view]]} {
                error "Magic did not write $view"
            }
        }
        foreach view [list $cell.mag $cell.gds] {
            file rename -force [file join $scratch $view] [file join $out $view]
        }
        file delete -force $scratch
    } message]} {
        if {[info exists scratch]} {
            file delete -force $scratch
        }
        fail $cell $message
    }
    exit 0
}

# DRAWING
# Coordinates are in um. Magic's box takes the lower-left and upper-right corners.
proc gorvik::leaf::rect {layer x0 y0 x1 y1} {
    box [format %.3fum $x0] [format %.3fum $y0] [format %.3fum $x1] [format %.3fum $y1]
    paint $layer
}

proc gorvik::leaf::pin {name layer x0 y0 x1 y1 index} {
    rect $layer $x0 $y0 $x1 $y1
    label $name FreeSans 0.2um 0 0 0 c $layer
    port make $index
}
