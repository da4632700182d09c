# Run inside Magic with the sky130A rc file, see the README.
lappend auto_path [file join [file dirname [file normalize [info script]]] .. .. lib]
if {[catch {package require gorvik; namespace import gorvik::leaf::rect gorvik::leaf::pin} message]} {
    puts stderr "pair_unit: $message"
    exit 1
}

gorvik::leaf::build pair_unit {
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set fingers [dict get $sizes fingers]

    # RULE VALUES
    # Source and drain regions are wider than the 0.28 um minimum so that every
    # contact keeps 0.095 um from the gate, which holds for any gate length.
    set sd 0.36
    set cut 0.17
    set strap 0.23
    set pitch [expr {$sd + $l}]
    set gates [expr {$fingers + 2}]
    set width [expr {($gates + 1) * $pitch - $l}]
    set pad [expr {max($l, 0.27)}]

    proc center {k} {
        upvar pitch pitch sd sd
        expr {$k * $pitch + $sd / 2.0}
    }

    # DIFFUSION AND GATES
    # Gate 0 and the last gate are dummies, tied with the outer regions to B.
    rect ndiff 0 0 $width $w
    for {set g 0} {$g < $gates} {incr g} {
        set x0 [expr {$g * $pitch + $sd}]
        set x1 [expr {$x0 + $l}]
        set xc [expr {($x0 + $x1) / 2.0}]
        if {$g == 0 || $g == $gates - 1} {
            rect poly $x0 -0.5 $x1 [expr {$w + 0.13}]
            rect poly [expr {$xc - $pad / 2}] -0.5 [expr {$xc + $pad / 2}] -0.17
            rect pc [expr {$xc - $pad / 2 + 0.05}] -0.42 [expr {$xc + $pad / 2 - 0.05}] -0.25
        } else {
            rect poly $x0 -0.13 $x1 [expr {$w + 0.5}]
            rect poly [expr {$xc - $pad / 2}] [expr {$w + 0.17}] [expr {$xc + $pad / 2}] [expr {$w + 0.5}]
            rect pc [expr {$xc - $pad / 2 + 0.05}] [expr {$w + 0.25}] [expr {$xc + $pad / 2 - 0.05}] [expr {$w + 0.42}]
        }
    }

    # SOURCE, DRAIN AND OUTER CONTACTS
    # Metal 1 runs 0.06 um past each mcon column end, li 0.08 um past each
    # contact end, as the enclosure rules ask on one pair of sides.
    set sources {}
    set drains {}
    for {set k 0} {$k <= $gates} {incr k} {
        set xc [center $k]
        rect ndc [expr {$xc - $cut / 2}] 0.06 [expr {$xc + $cut / 2}] [expr {$w - 0.06}]
        rect li [expr {$xc - $cut / 2}] -0.02 [expr {$xc + $cut / 2}] [expr {$w + 0.02}]
        if {$k == 0 || $k == $gates} continue
        rect mcon [expr {$xc - $cut / 2}] 0.06 [expr {$xc + $cut / 2}] [expr {$w - 0.06}]
        if {($k - 1) % 2 == 0} {
            rect m1 [expr {$xc - $strap / 2}] -0.8 [expr {$xc + $strap / 2}] $w
            lappend sources $xc
        } else {
            rect m1 [expr {$xc - $strap / 2}] 0 [expr {$xc + $strap / 2}] [expr {$w + 0.98}]
            lappend drains $xc
        }
    }

    # SUBSTRATE TAP
    rect psd 0 -1.5 $width -1.0
    rect psc 0.12 -1.335 [expr {$width - 0.12}] -1.165
    rect li 0.04 -1.335 [expr {$width - 0.04}] -1.165
    rect mcon 0.2 -1.335 [expr {$width - 0.2}] -1.165

    # DUMMY TIES
    # The outer contacts run down on li to the tap, and pick up the dummy gates.
    foreach {k g} [list 0 0 $gates [expr {$gates - 1}]] {
        set xo [center $k]
        set xg [expr {$g * $pitch + $sd + $l / 2.0}]
        rect li [expr {$xo - $cut / 2}] -1.335 [expr {$xo + $cut / 2}] [expr {$w - 0.06}]
        rect li [expr {min($xo - $cut / 2, $xg - $pad / 2 - 0.03)}] -0.42 \
            [expr {max($xo + $cut / 2, $xg + $pad / 2 + 0.03)}] -0.25
    }

    # GATE STRAP
    set first [expr {$pitch + $sd}]
    set last [expr {$fingers * $pitch + $sd + $l}]
    set x0 [center 0]
    rect li [expr {$x0 - $cut / 2}] [expr {$w + 0.25}] [expr {$last - $l / 2 + $pad / 2 + 0.03}] [expr {$w + 0.42}]
    rect mcon [expr {$x0 - $cut / 2}] [expr {$w + 0.25}] [expr {$x0 + $cut / 2}] [expr {$w + 0.42}]

    # PORTS
    pin G m1 [expr {$x0 - $strap / 2}] [expr {$w + 0.14}] [expr {$x0 + $strap / 2}] [expr {$w + 0.55}] 2
    pin D m1 [expr {[lindex $drains 0] - $strap / 2}] [expr {$w + 0.75}] [expr {[lindex $drains end] + $strap / 2}] [expr {$w + 0.98}] 1
    pin S m1 [expr {[lindex $sources 0] - $strap / 2}] -0.8 [expr {[lindex $sources end] + $strap / 2}] -0.57 3
    pin B m1 0 -1.4 $width -1.1 4
}
