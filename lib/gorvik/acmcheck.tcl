namespace eval gorvik::acmcheck {
    variable levels {1 3 10 30}
    variable lift 0.35                  ;# V, source above bulk in the second servo
    variable drain 1.0                  ;# V, VDS of the servos
    variable gain 10                    ;# gms/gds where VDSsat is read
    variable servo 1000                 ;# V/V of the gate servo
    variable sweepstep 0.002            ;# V, drain sweep
    variable tablevds 0.5               ;# V, where the gds table is checked
    variable limits {gm 10.0 vgs 0.010 gms 10.0 shift 0.010 vdssat 15.0 gds_id 5.0 gms_id 5.0}
    variable units {gm % vgs V gms % shift V vdssat % gds_id % gms_id %}
}

proc gorvik::acmcheck::name {device length width level} {
    string map {. p} "[string index $device 0]_l${length}_w${width}_i$level"
}

proc gorvik::acmcheck::inner {device copy name} {
    return "@m.x${copy}_$name.m[gorvik::extract::model $device]"
}

proc gorvik::acmcheck::points {table corner} {
    variable levels
    set result {}
    dict for {key entry} [dict get $table entries] {
        lassign $key device length width at
        if {$at ne $corner} continue
        foreach level $levels {
            lappend result [list $device $length $width $level $entry]
        }
    }
    if {![llength $result]} {
        error "the ACM table has no entry at corner $corner"
    }
    return $result
}

# DECKS
proc gorvik::acmcheck::header {corner} {
    set lines [list "* gorvik acmcheck [dict get $corner name]"]
    lappend lines {*}[gorvik::spice::models $corner [gorvik::extract::modelfiles $corner]]
    lappend lines ".temp [dict get $corner temp]"
}

# Each device of the table is biased at the current of each level by a servo
# that sets its gate through a high-gain source, in two copies.
#   a  source at 0, drain at VDS: gm, VGS, gms = gm + gmbs + gds
#   b  source lifted to 0.35 V, drain at VDS above it: the VGS shift
# A third copy in a circuit of its own has its gate held at a's gate voltage
# and its drain swept, for VDSsat where gms/gds = 10 and for gds/ID and
# gms/ID at 0.5 V against the table's row of the level. The drain sweep runs
# apart because every sweep point of a circuit with the servos needed source
# stepping. The pfet runs mirrored, every node voltage negated, bulk at 0.
proc gorvik::acmcheck::deck {corner points} {
    variable lift
    variable drain
    variable servo
    set phit [gorvik::acm::phit [dict get $corner temp]]
    set lines [header $corner]
    lappend lines "vdum dum 0 0"
    foreach side {{} p} sign {1 -1} {
        lappend lines "vref$side ref$side 0 [expr {$sign * $drain}]" \
            "vrefl$side refl$side 0 [expr {$sign * ($drain + $lift)}]" \
            "vlift$side lift$side 0 [expr {$sign * $lift}]"
    }
    set nodesets {}
    foreach point $points {
        lassign $point device length width level entry
        set side [gorvik::extract::side $device]
        set sign [gorvik::extract::sign $device]
        set name [name $device $length $width $level]
        set current [expr {$level * [gorvik::acm::specific $entry $length $width]}]
        set model [gorvik::extract::model $device]
        set size "w=$width l=$length nf=1"
        set source [expr {$sign > 0 ? "0 da_$name" : "da_$name 0"}]
        set lifted [expr {$sign > 0 ? "0 db_$name" : "db_$name 0"}]
        lappend lines \
            "ia_$name $source [format %.6e $current]" \
            "ea_$name ga_$name 0 da_$name ref$side $servo" \
            "xa_$name da_$name ga_$name 0 0 $model $size" \
            "ib_$name $lifted [format %.6e $current]" \
            "eb_$name gb_$name 0 db_$name refl$side $servo" \
            "xb_$name db_$name gb_$name lift$side 0 $model $size"
        set guess [gorvik::acm::vgs [dict get $entry vt0] [dict get $entry n] [dict get $entry nb] $level 0 $phit]
        lappend nodesets "v(ga_$name)=[format %.4f [expr {$sign * $guess}]]" \
            "v(gb_$name)=[format %.4f [expr {$sign * ($guess + $lift)}]]" \
            "v(da_$name)=[expr {$sign * $drain}]" "v(db_$name)=[expr {$sign * ($drain + $lift)}]"
    }
    foreach {a b c d} $nodesets {
        lappend lines ".nodeset $a $b $c $d"
    }
    lappend lines .end
    join $lines \n
}

# Every device with its gate held at the servo's gate voltage and its drain
# on the swept node
proc gorvik::acmcheck::sweepdeck {corner points gates} {
    set lines [header $corner]
    lappend lines "vsw sw 0 0" "esp swp 0 sw 0 -1"
    foreach point $points gate $gates {
        lassign $point device length width level
        set side [gorvik::extract::side $device]
        set name [name $device $length $width $level]
        lappend lines "vc_$name gc_$name 0 [format %.9f $gate]" \
            "xc_$name sw$side gc_$name 0 0 [gorvik::extract::model $device] w=$width l=$length nf=1"
    }
    lappend lines .end
    join $lines \n
}

proc gorvik::acmcheck::vectors {points copy} {
    set result {}
    foreach point $points {
        lassign $point device length width level
        set name [name $device $length $width $level]
        if {$copy eq "servo"} {
            lappend result v(ga_$name) v(gb_$name)
            foreach p {gm gmbs gds} {
                lappend result "[inner $device a $name]\[$p\]"
            }
        } else {
            foreach p {gm gmbs gds id} {
                lappend result "[inner $device c $name]\[$p\]"
            }
        }
    }
    return $result
}

# The first drain voltage where gms/gds rises through the gain, interpolated
proc gorvik::acmcheck::crossing {vd gm gmbs gds gain} {
    set last {}
    foreach v $vd m $gm b $gmbs d $gds {
        set v [expr {abs($v)}]
        if {!($d > 0)} {
            error "gds is [format %.3g $d] at VDS = $v V"
        }
        set ratio [expr {(abs($m) + abs($b) + $d) / $d}]
        if {[llength $last]} {
            lassign $last v0 r0
            if {$r0 < $gain && $ratio >= $gain} {
                return [expr {$v0 + ($v - $v0) * ($gain - $r0) / ($ratio - $r0)}]
            }
        }
        set last [list $v $ratio]
    }
    error "gms/gds never rises through $gain in the drain sweep"
}

# JUDGING
# One row a figure: ngspice's value, the table's, the error (percent of
# ngspice's value, or V) and pass or fail against its limit.
proc gorvik::acmcheck::row {figure measured predicted} {
    variable limits
    variable units
    set limit [dict get $limits $figure]
    if {[dict get $units $figure] eq "%"} {
        set error [expr {100.0 * ($predicted / $measured - 1.0)}]
    } else {
        set error [expr {$predicted - $measured}]
    }
    list $figure $measured $predicted $error $limit [expr {abs($error) <= $limit ? "pass" : "fail"}]
}

# The table's gds/ID and gms/ID at a level and a VDS of its grid
proc gorvik::acmcheck::tabulated {entry grid level vds} {
    lassign $grid levels points
    set row [lsearch -real -exact $levels $level]
    set column [lsearch -real -exact $points $vds]
    if {$row < 0} {
        error "the ACM table has no gds row at level $level, it has: [join $levels {, }]"
    }
    if {$column < 0} {
        error "the ACM table has no gds column at VDS = $vds V, it has: [join $points {, }]"
    }
    list [lindex [dict get $entry gds_id] $row $column] [lindex [dict get $entry gms_id] $row $column]
}

proc gorvik::acmcheck::judge {corner grid points servo sweep} {
    variable lift
    variable gain
    variable tablevds
    set phit [gorvik::acm::phit [dict get $corner temp]]
    set rows {}
    set vd [gorvik::spice::column $sweep drain.txt v-sweep]
    set magnitude [lmap v $vd {expr {abs($v)}}]
    foreach point $points {
        lassign $point device length width level entry
        set name [name $device $length $width $level]
        set where "$device L=$length W=$width if=$level"
        if {[catch {
            foreach p {gm gmbs gds} {
                set $p [expr {abs([lindex [gorvik::spice::column $servo servo.txt "[inner $device a $name]\[$p\]"] 0])}]
            }
            set vgs [expr {abs([lindex [gorvik::spice::column $servo servo.txt v(ga_$name)] 0])}]
            set lifted [expr {abs([lindex [gorvik::spice::column $servo servo.txt v(gb_$name)] 0]) - $lift}]
            set sweepcolumns [lmap p {gm gmbs gds id} {gorvik::spice::column $sweep drain.txt "[inner $device c $name]\[$p\]"}]
            set vdssat [crossing $vd {*}[lrange $sweepcolumns 0 2] $gain]
            lassign [lmap column $sweepcolumns {
                expr {abs([gorvik::extract::interpolate $magnitude $column $tablevds])}
            }] gmat gmbsat gdsat idat
            lassign [tabulated $entry $grid $level $tablevds] gdsid gmsid
        } message]} {
            error "$where: $message"
        }
        set n [dict get $entry n]
        set nb [dict get $entry nb]
        set vt0 [dict get $entry vt0]
        set current [expr {$level * [gorvik::acm::specific $entry $length $width]}]
        set predicted [expr {[gorvik::acm::gmid $n $level $phit] * $current}]
        set resting [gorvik::acm::vgs $vt0 $n $nb $level 0 $phit]
        foreach figure {gm vgs gms shift vdssat gds_id gms_id} \
                measured [list $gm $vgs [expr {$gm + $gmbs + $gds}] [expr {$lifted - $vgs}] $vdssat \
                    [expr {$gdsat / $idat}] [expr {($gmat + $gmbsat + $gdsat) / $idat}]] \
                model [list $predicted \
                    $resting \
                    [expr {$nb * $predicted}] \
                    [expr {[gorvik::acm::vgs $vt0 $n $nb $level $lift $phit] - $resting}] \
                    [gorvik::acm::vdssat [gorvik::acm::sidelevel $n $nb $level $phit] $gain $phit] \
                    $gdsid $gmsid] {
            lappend rows [list $device $length $width $level {*}[row $figure $measured $model]]
        }
    }
    return $rows
}

# RUN
# Step 0 solves the servos, step 1 loads the sweep circuit with the gates the
# servos found and sweeps the drains, step 2 judges.
proc gorvik::acmcheck::driver {corner grid points step output} {
    variable sweepstep
    variable drain
    variable result
    switch -- $step {
        0 {
            set servo [vectors $points servo]
            return [list "set wr_singlescale" "set wr_vecnames" "save [join $servo]" \
                "dc vdum 0 0 1" "wrdata servo.txt [join $servo]"]
        }
        1 {
            set servo [gorvik::spice::table servo.txt]
            set gates [lmap point $points {
                lassign $point device length width level
                lindex [gorvik::spice::column $servo servo.txt v(ga_[name $device $length $width $level])] 0
            }]
            gorvik::writefile sweep.cir [sweepdeck $corner $points $gates]
            set sweep [vectors $points sweep]
            return [list "source sweep.cir" "save [join $sweep]" \
                "dc vsw 0 [expr {$drain + 0.2}] $sweepstep" "wrdata drain.txt [join $sweep]"]
        }
        2 {
            set result [judge $corner $grid $points [gorvik::spice::table servo.txt] [gorvik::spice::table drain.txt]]
            return done
        }
    }
    error "acmcheck has no step $step"
}

proc gorvik::acmcheck::run {table corner folder} {
    variable result
    set corners [dict get $table corners]
    if {![dict exists $corners $corner]} {
        error "the ACM table has no corner $corner, it has: [join [dict keys $corners] {, }]"
    }
    set description [dict merge [dict get $corners $corner] [dict create name $corner]]
    set points [points $table $corner]
    set grid [list [dict get $table levels] [dict get $table vds]]
    set result {}
    gorvik::spice::run [list [dict create folder $folder deck [deck $description $points] \
        driver [list gorvik::acmcheck::driver $description $grid $points]]]
    if {![llength $result]} {
        error "acmcheck produced no figures in $folder"
    }
    return $result
}

# REPORT
proc gorvik::acmcheck::write {rows path} {
    set lines [list [join {device length width if figure ngspice acm error limit result} \t]]
    foreach row $rows {
        lassign $row device length width level figure measured model error limit verdict
        lappend lines [join [list $device $length $width $level $figure \
            [format %.5g $measured] [format %.5g $model] [format %.4g $error] $limit $verdict] \t]
    }
    gorvik::writefile $path [join $lines \n]
}

proc gorvik::cmd::acmcheck args {
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        corner tt_27
        out build/acm/acmcheck.tsv
    } $args]
    set table [gorvik::acm::load [file join $::gorvik::root [dict get $options table]]]
    set rows [gorvik::acmcheck::run $table [dict get $options corner] \
        [file join $::gorvik::root build run acmcheck]]
    gorvik::acmcheck::write $rows [file join $::gorvik::root [dict get $options out]]
    set failed [lmap row $rows {
        if {[lindex $row end] ne "fail"} continue
        set row
    }]
    foreach row $failed {
        lassign $row device length width level figure measured model error limit
        puts [format "acmcheck: %s L=%s W=%s if=%s %s: ngspice %.4g, table %.4g, error %.3g past %g" \
            $device $length $width $level $figure $measured $model $error $limit]
    }
    puts "acmcheck: [expr {[llength $rows] - [llength $failed]}] of [llength $rows] figures within their limits at [dict get $options corner], written to [dict get $options out]"
    if {[llength $failed]} {
        error "[llength $failed] figures past their limits"
    }
}
