package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set scratch [file join $root build test range.[pid]]

# LEAVES ACROSS THEIR SIZE RANGE
# Each case is drawn by its leaf script, renamed to a cell of its own and
# judged by signoff's drc and lvs in a scratch project root.
set cases {
    pair_min  pair_unit {w 0.42 l 0.15 fingers 2}
    pair_long pair_unit {w 1.0 l 4.0 fingers 2}
    pair_four pair_unit {w 3.0 l 0.5 fingers 4}
    mim_min   mim_unit  {w 2.0 l 2.0}
    mim_max   mim_unit  {w 30.0 l 30.0}
}

proc schematic {name leaf sizes} {
    dict with sizes {}
    set lines [list ".subckt $name"]
    if {$leaf eq "pair_unit"} {
        lappend lines "+ D G S B"
        set device "sky130_fd_pr__nfet_01v8 w=$w l=$l"
        for {set i 1} {$i <= $fingers} {incr i} {
            lappend lines [expr {$i % 2 ? "XM$i D G S B $device" : "XM$i S G D B $device"}]
        }
        lappend lines "XDL B B S B $device" "XDR B B S B $device"
    } else {
        lappend lines "+ TOP BOT" "XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=$w l=$l"
    }
    lappend lines .ends
    join $lines \n
}

proc draw {name leaf sizes} {
    global root rc scratch
    set folder [file join $scratch draw $name]
    file mkdir $folder [file join $scratch cells] [file join $scratch build layout]
    set channel [open [file join $folder sizes.tcl] w]
    puts $channel [list $leaf $sizes]
    close $channel
    exec env GORVIK_SIZES=[file join $folder sizes.tcl] GORVIK_OUT=$folder \
        magic -dnull -noconsole -rcfile $rc [file join $root layout leaf $leaf.tcl] \
        < /dev/null >& [file join $folder magic.out]
    file copy -force [file join $folder $leaf.mag] [file join $scratch build layout $name.mag]
    set channel [open [file join $scratch cells $name.spice] w]
    puts $channel [schematic $name $leaf $sizes]
    close $channel
}

file delete -force $scratch
file mkdir [file join $scratch signoff]
file copy [file join $root tests cases leaf_range range.toml] [file join $scratch signoff range.toml]
foreach {name leaf sizes} $cases {
    draw $name $leaf $sizes
}
set verdict [exec sh -c "cd [list $scratch] && signoff run signoff/range.toml --only drc,lvs -v 2>&1; true"]

foreach {name leaf sizes} $cases {
    test drawn-$name "$leaf at $sizes is clean in DRC" -body {
        regexp -line "^\\s+pass $name: no violation\$" $verdict
    } -result 1
    test drawn-$name-lvs "$leaf at $sizes matches its schematic" -body {
        regexp -line "^\\s+pass $name: \\d+ devices and \\d ports match\$" $verdict
    } -result 1
}

test drawn-verdict {signoff judged both checks and found nothing} -body {
    list [regexp -line {^PASS\s+drc\s} $verdict] [regexp -line {^PASS\s+lvs\s} $verdict]
} -result {1 1}

file delete -force $scratch
cleanupTests
