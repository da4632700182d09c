namespace eval gorvik::cells {
    variable names {cascode_nfet cascode_pfet selector}
    variable corners {tt_27 ss_m20 ff_85}  ;# of the generator check
    variable limits {vds 15.0 idle 20.0 table 10.0 servo 1.0 out 0.01}  ;# percent, out in V
    variable servo {current 1e8 voltage 1000}  ;# V/A and V/V of the selector bench
    variable steps 20                      ;# of the output current sweep
    variable results
}

# TARGETS
# spec/busdrv.tcl: a dict with # comment lines, read as data
proc gorvik::cells::targets {path} {
    set body [gorvik::uncomment [gorvik::readfile $path "targets file"]]
    if {[catch {dict size $body} message]} {
        error "targets file $path is not a Tcl dict: $message"
    }
    foreach {key names} {
        mirror {level length width}
        cascode {gain check}
        output {quiescent sense mirror nfet pfet}
        selector {length width}
    } {
        foreach name $names {
            if {![dict exists $body $key $name]} {
                error "targets file $path has no $key $name"
            }
        }
    }
    return $body
}

# Full sink and full source current: the swing rows' levels into the load,
# a dict with the resistance and its return level
proc gorvik::cells::full {limits load} {
    set levels [levels $limits]
    set resistance [dict get $load resistance]
    gorvik::acm::positive "load resistance" $resistance
    set return [dict get $load return]
    dict create sink [expr {($return - [dict get $levels swing_low]) / $resistance}] \
        source [expr {([dict get $levels swing_high] - $return) / $resistance}]
}

# The swing rows' output levels
proc gorvik::cells::levels {limits} {
    set levels {}
    foreach row [dict get $limits spec] {
        foreach {name bound} {swing_low max swing_high min} {
            if {[dict get $row name] eq $name} {
                dict set levels $name [dict get $row $bound]
            }
        }
    }
    foreach name {swing_low swing_high} {
        if {![dict exists $levels $name]} {
            error "the limits have no row $name"
        }
    }
    return $levels
}

# NETLIST
# One instance a finger, so no m= multiplier is needed. A finger of a chain
# longer than 1 is that many devices in series on one gate, joined by nodes
# named after the instance.
proc gorvik::cells::instances {name drain gate source bulk device length width fingers {chain 1}} {
    foreach {what value} [list fingers $fingers chain $chain] {
        if {![string is entier -strict $value] || $value < 1} {
            error "$name: $what = '$value' must be a whole number of 1 or more"
        }
    }
    set model "[gorvik::extract::model $device] w=$width l=$length nf=1 [geometry $width]"
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        set finger [expr {$fingers == 1 ? $name : "${name}_$k"}]
        set top $drain
        for {set i 1} {$i <= $chain} {incr i} {
            set bottom [expr {$i == $chain ? $source : "${finger}_$i"}]
            set instance [expr {$chain == 1 ? $finger : "${finger}_s$i"}]
            lappend lines "x$instance $top $gate $bottom $bulk $model"
            set top $bottom
        }
    }
    return $lines
}

# Drain and source area and perimeter of one finger, as xschem's sky130
# symbols write them for nf = 1: 0.29 um of diffusion beyond the gate
proc gorvik::cells::geometry {width} {
    set area [format %.6g [expr {$width * 0.29}]]
    set perimeter [format %.6g [expr {2.0 * ($width + 0.29)}]]
    return "ad=$area as=$area pd=$perimeter ps=$perimeter"
}

# Sizes of every cell from the targets and the table
proc gorvik::cells::sizes {table targets} {
    dict create cascode_nfet [gorvik::cascode::sizes $table $targets nfet_01v8] \
        cascode_pfet [gorvik::cascode::sizes $table $targets pfet_01v8] \
        selector [gorvik::selector::sizes $targets]
}

proc gorvik::cells::text {name sizes} {
    if {$name eq "selector"} {
        return [gorvik::selector::cell $sizes]
    }
    gorvik::cascode::cell $sizes
}

# BENCHES
proc gorvik::cells::header {table corner title} {
    set description [dict merge [dict get $table corners $corner] [dict create name $corner]]
    set lines [list "* gorvik cellcheck $title $corner"]
    lappend lines {*}[gorvik::spice::models $description [gorvik::extract::modelfiles $description]]
    lappend lines ".temp [dict get $description temp]" "vdd vdd 0 [dict get $description vdd]"
}

# The mirror's output held at mid-supply and the three bias currents from
# ideal sources
proc gorvik::cells::cascodebench {table corner name sizes path} {
    set lines [header $table $corner $name]
    set current [format %.6e [dict get $sizes current]]
    set vdd [dict get $table corners $corner vdd]
    if {[gorvik::extract::sign [dict get $sizes device]] > 0} {
        lappend lines "i1 vdd in $current" "i2 vdd vref $current" "i3 vdd vg7 $current" \
            "x1 in out vref vg7 d2 0 $name"
    } else {
        lappend lines "i1 in 0 $current" "i2 vref 0 $current" "i3 vg7 0 $current" \
            "x1 in out vref vg7 d2 vdd $name"
    }
    lappend lines "vout out 0 [expr {$vdd / 2.0}]" ".include \"[file normalize $path]\"" .end
    join $lines \n
}

# The output current from a source into out, swept from full source to full
# sink. Two servos stand in for the amplifier: one moves x and y together
# until the selector's current equals its reference, the other moves them
# apart until out sits at mid-supply.
proc gorvik::cells::selectorbench {table corner sizes path start} {
    variable servo
    set lines [header $table $corner selector]
    set vdd [dict get $table corners $corner vdd]
    set middle [expr {$vdd / 2.0}]
    lappend lines "vddo vdd vddo 0" "vsso vsso 0 0" "vsel so sel 0" "iout 0 out 0" \
        "bcm cm 0 v = [format %.4f $start] + [dict get $servo current] * ([format %.6e [dict get $sizes reference]] - i(vsel))" \
        "bdm dm 0 v = [dict get $servo voltage] * (v(out) - $middle)" \
        "bx x 0 v = v(cm) - v(dm)" "by y 0 v = v(cm) + v(dm)" \
        "x1 vdd 0 vddo vsso x y out so sel selector" \
        ".nodeset v(cm)=[format %.4f $start] v(dm)=0 v(out)=$middle" \
        ".include \"[file normalize $path]\"" .end
    join $lines \n
}

# The selector's diodes fed from ideal sources at fixed currents, one copy a
# point, each with the unsplit stack or the split pair of stacks into its
# own nfet diode SEL through a 0 V source
proc gorvik::cells::stackbench {table corner sizes form points} {
    set lines [header $table $corner "$form stacks"]
    lappend lines "vdum dum 0 0" "vss vss 0 0"
    set k 0
    foreach point $points {
        incr k
        lassign $point ip in
        lappend lines [format "ip$k dp$k 0 %.6e" $ip] [format "in$k dn$k 0 %.6e" $in] "vs$k so$k sel$k 0"
        foreach {instance drain gate source bulk size} [gorvik::selector::core $form [dict values [dict get $sizes unit]] $k] {
            lappend lines {*}[instances $instance $drain $gate $source $bulk {*}$size]
        }
    }
    lappend lines .end
    join $lines \n
}

# Each point's stack current in A
proc gorvik::cells::stacks {table corner sizes form points folder} {
    variable results
    set results {}
    set vectors [lmap point $points {string cat "i(vs[incr k])"}]
    set driver [list apply {{vectors step output} {
        if {$step == 0} {
            return [list "set wr_singlescale" "set wr_vecnames" "save [join $vectors]" \
                "dc vdum 0 0 1" "wrdata stacks.txt [join $vectors]"]
        }
        set data [gorvik::spice::table stacks.txt]
        set gorvik::cells::results [lmap vector $vectors {
            lindex [gorvik::spice::column $data stacks.txt $vector] 0
        }]
        return done
    }} $vectors]
    gorvik::spice::run [list [dict create folder $folder \
        deck [stackbench $table $corner $sizes $form $points] driver $driver]]
    if {[llength $results] != [llength $points]} {
        error "the stack run gave [llength $results] currents for [llength $points] points"
    }
    return $results
}

# Gate voltage of MN at rest, where the common-mode servo starts
proc gorvik::cells::restgate {table sizes corner} {
    lassign [dict values [dict get $sizes nfet]] length width
    set entry [gorvik::acm::entry $table nfet_01v8 $length $width $corner]
    set level [expr {[dict get $sizes quiescent] / ([gorvik::acm::specific $entry $length $width] * [dict get $sizes sense])}]
    gorvik::acm::vgs [dict get $entry vt0] [dict get $entry n] [dict get $entry nb] $level 0 \
        [gorvik::acm::phit [dict get $table corners $corner temp]]
}

proc gorvik::cells::inner {device path} {
    return "@m.$path.m[gorvik::extract::model $device]"
}

# RUN
# The generator runs one point of its output source, the selector sweeps
# its output current
proc gorvik::cells::driver {key kind device sweep step output} {
    variable results
    switch -- $step {
        0 {
            if {$kind eq "cascode"} {
                set inner [inner $device x1.xm2]
                set vectors [list v(d2) v(vdd) "$inner\[gm\]" "$inner\[gmbs\]" "$inner\[gds\]"]
            } else {
                set vectors {i(vddo) i(vsso) i(vsel) v(out)}
            }
            return [list "set wr_singlescale" "set wr_vecnames" "save [join $vectors]" \
                $sweep "wrdata cell.txt [join $vectors]"]
        }
        1 {
            dict set results $key [measure $kind $device [gorvik::spice::table cell.txt]]
            return done
        }
    }
    error "cellcheck has no step $step"
}

# Figures of one run: for the generator the driven device's VDS and
# gms/gds; for the selector MN's current at full source and at rest, MP's at
# full sink, and the selector's current and the output over the sweep
proc gorvik::cells::measure {kind device data} {
    if {$kind eq "cascode"} {
        set inner [inner $device x1.xm2]
        foreach name {v(d2) v(vdd)} {
            set $name [lindex [gorvik::spice::column $data cell.txt $name] 0]
        }
        foreach p {gm gmbs gds} {
            set $p [expr {abs([lindex [gorvik::spice::column $data cell.txt "$inner\[$p\]"] 0])}]
        }
        if {!($gds > 0)} {
            error "gds of M2 is $gds"
        }
        set vds [expr {[gorvik::extract::sign $device] > 0 ? ${v(d2)} : ${v(vdd)} - ${v(d2)}}]
        return [dict create vds $vds gms_gds [expr {($gm + $gmbs + $gds) / $gds}]]
    }
    set sweep [gorvik::spice::column $data cell.txt i-sweep]
    set count [llength $sweep]
    if {$count < 3 || $count % 2 == 0} {
        error "the output current sweep has $count points, not an odd count of 3 or more"
    }
    set middle [expr {$count / 2}]
    foreach name {i(vddo) i(vsso) i(vsel) v(out)} {
        set $name [gorvik::spice::column $data cell.txt $name]
    }
    dict create source [lindex ${i(vsso)} 0] sink [lindex ${i(vddo)} end] \
        rest [lindex ${i(vsso)} $middle] selector ${i(vsel)} out ${v(out)}
}

# Runs each cell at each of its corners, one ngspice process a run, and
# returns a dict of {cell corner} to figures
proc gorvik::cells::run {table sizes paths runs full folder} {
    variable results
    variable steps
    set results {}
    set sink [dict get $full sink]
    set source [dict get $full source]
    set jobs {}
    foreach run $runs {
        lassign $run name corner
        set cellsizes [dict get $sizes $name]
        set path [dict get $paths $name]
        if {$name eq "selector"} {
            set kind selector
            set device pfet_01v8
            set deck [selectorbench $table $corner $cellsizes $path [restgate $table $cellsizes $corner]]
            set sweep [format "dc iout %.6e %.6e %.6e" [expr {-$source}] $sink [expr {($sink + $source) / $steps}]]
        } else {
            set kind cascode
            set device [dict get $cellsizes device]
            set deck [cascodebench $table $corner $name $cellsizes $path]
            set middle [expr {[dict get $table corners $corner vdd] / 2.0}]
            set sweep "dc vout $middle $middle 0.1"
        }
        lappend jobs [dict create folder [file join $folder ${name}_$corner] deck $deck \
            driver [list gorvik::cells::driver $run $kind $device $sweep]]
    }
    gorvik::spice::run $jobs
    foreach run $runs {
        if {![dict exists $results $run]} {
            error "cellcheck has no figures of [join $run { at }]"
        }
    }
    return $results
}

# JUDGING
# One row a figure: cell, corner, figure, ngspice, prediction, error and
# pass or fail. VDS, the idle and rest currents, the selector's current
# and the table's gms/gds at the simulated VDS are held within their limits
# in percent of the prediction, the servoed output within its limit in V,
# and gms/gds to at least the check gain.
proc gorvik::cells::judge {name corner figure measured predicted} {
    variable limits
    if {$figure eq "gms_gds"} {
        set error [expr {$measured - $predicted}]
        set verdict [expr {$measured >= $predicted ? "pass" : "fail"}]
        return [list $name $corner $figure $measured $predicted $error at_least $verdict]
    }
    if {$figure eq "servo_out"} {
        set error [expr {$measured - $predicted}]
        set limit [dict get $limits out]
        return [list $name $corner $figure $measured $predicted $error $limit [expr {abs($error) <= $limit ? "pass" : "fail"}]]
    }
    set limit [dict get $limits [dict get {vds vds gms_gds_table table sink_idle idle source_idle idle
        rest idle servo_current servo} $figure]]
    set error [expr {100.0 * ($measured / $predicted - 1.0)}]
    list $name $corner $figure $measured $predicted $error $limit [expr {abs($error) <= $limit ? "pass" : "fail"}]
}

# The value of a list farthest from a target
proc gorvik::cells::farthest {values target} {
    if {![llength $values]} {
        error "no values to pick the farthest of"
    }
    set pick [lindex $values 0]
    foreach value $values {
        if {abs($value - $target) > abs($pick - $target)} {
            set pick $value
        }
    }
    return $pick
}

proc gorvik::cells::rows {table sizes results full} {
    set rows {}
    dict for {run figures} $results {
        lassign $run name corner
        set cellsizes [dict get $sizes $name]
        if {$name eq "selector"} {
            set expected [gorvik::selector::expect $table $cellsizes $corner [dict get $full sink]]
            set source [gorvik::selector::expect $table $cellsizes $corner [dict get $full source]]
            lappend rows [judge $name $corner sink_idle [dict get $figures sink] [dict get $expected sink]] \
                [judge $name $corner source_idle [dict get $figures source] [dict get $source source]] \
                [judge $name $corner rest [dict get $figures rest] [dict get $cellsizes quiescent]]
            set reference [dict get $cellsizes reference]
            set middle [expr {[dict get $table corners $corner vdd] / 2.0}]
            lappend rows [judge $name $corner servo_current [farthest [dict get $figures selector] $reference] $reference] \
                [judge $name $corner servo_out [farthest [dict get $figures out] $middle] $middle]
        } else {
            set expected [gorvik::cascode::expect $table $cellsizes $corner]
            set unit [gorvik::acm::entry $table [dict get $cellsizes device] [dict get $cellsizes length] \
                [dict get $cellsizes width] $corner]
            set tabulated [gorvik::cascode::gain $unit [dict get $table levels] [dict get $table vds] \
                [dict get $expected level] [dict get $figures vds]]
            lappend rows [judge $name $corner vds [dict get $figures vds] [dict get $expected vds]] \
                [judge $name $corner gms_gds [dict get $figures gms_gds] [dict get $expected check]] \
                [judge $name $corner gms_gds_table [dict get $figures gms_gds] $tabulated]
        }
    }
    return $rows
}

# The selector's check corner besides tt_27: where its predicted idle
# current, at full sink or full source, is least
proc gorvik::cells::selectorcorner {table sizes full} {
    set figures {}
    foreach corner [dict keys [dict get $table corners]] {
        set sink [dict get [gorvik::selector::expect $table $sizes $corner [dict get $full sink]] sink]
        set source [dict get [gorvik::selector::expect $table $sizes $corner [dict get $full source]] source]
        dict set figures $corner [expr {min($sink, $source)}]
    }
    gorvik::selector::least $figures
}

# Every cell and corner that the check runs: each generator at its three
# corners, the selector at tt_27 and at its least corner
proc gorvik::cells::runs {table sizes full} {
    variable corners
    set runs {}
    foreach name {cascode_nfet cascode_pfet} {
        foreach corner $corners {
            lappend runs [list $name $corner]
        }
    }
    foreach corner [lsort -unique [list tt_27 [selectorcorner $table [dict get $sizes selector] $full]]] {
        lappend runs [list selector $corner]
    }
    return $runs
}

# COMMANDS
proc gorvik::cmd::cells args {
    variable ::gorvik::cells::names
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        targets spec/busdrv.tcl
        out cells
    } $args]
    set table [gorvik::acm::load [file join $::gorvik::root [dict get $options table]]]
    set targets [gorvik::cells::targets [file join $::gorvik::root [dict get $options targets]]]
    set sizes [gorvik::cells::sizes $table $targets]
    set texts [lmap name $names {gorvik::cells::text $name [dict get $sizes $name]}]
    foreach name $names text $texts {
        set path [file join $::gorvik::root [dict get $options out] $name.spice]
        gorvik::writefile $path $text
        puts "cells: wrote $path"
    }
}

proc gorvik::cmd::cellcheck args {
    variable ::gorvik::cells::names
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        targets spec/busdrv.tcl
        limits signoff/busdrv.limits.toml
        cells cells
        out build/cells/cellcheck.tsv
    } $args]
    set root $::gorvik::root
    set table [gorvik::acm::load [file join $root [dict get $options table]]]
    set targets [gorvik::cells::targets [file join $root [dict get $options targets]]]
    set limits [file join $root [dict get $options limits]]
    set full [dict get [gorvik::size::conditions $limits] full]
    set sizes [gorvik::cells::sizes $table $targets]
    set paths {}
    foreach name $names {
        dict set paths $name [file join $root [dict get $options cells] $name.spice]
    }
    set runs [gorvik::cells::runs $table $sizes $full]
    set results [gorvik::cells::run $table $sizes $paths $runs $full [file join $root build run cellcheck]]
    set rows [gorvik::cells::rows $table $sizes $results $full]
    set lines [list [join {cell corner figure ngspice predicted error limit result} \t]]
    set failed 0
    foreach row $rows {
        lassign $row name corner figure measured predicted error limit verdict
        lappend lines [join [list $name $corner $figure [format %.5g $measured] [format %.5g $predicted] \
            [format %.4g $error] $limit $verdict] \t]
        puts [format "cellcheck: %-13s %-7s %-12s ngspice %-11.5g predicted %-11.5g %s" \
            $name $corner $figure $measured $predicted $verdict]
        if {$verdict ne "pass"} {
            incr failed
        }
    }
    gorvik::writefile [file join $root [dict get $options out]] [join $lines \n]
    if {$failed} {
        error "$failed of [llength $rows] cell figures past their limits"
    }
}
