namespace eval gorvik::cascode {
    variable mostfingers 8              ;# of a series chain and of its parallel fingers
}

# EQUATIONS
# Drop across the series pair MB5 and MB7, (3.7), with ir = ifs and a forward
# level alpha ifs in both
proc gorvik::cascode::drop {ifs alpha phit} {
    gorvik::acm::positive "source-side level" $ifs
    if {![string is double -strict $alpha] || !($alpha > 1.0) || $alpha == Inf} {
        error "alpha = '$alpha' must be a number above 1"
    }
    expr {2.0 * [gorvik::acm::vds [expr {$alpha * $ifs}] $ifs $phit]}
}

# alpha where (3.7) equals (3.5): the drop rises from zero at alpha = 1
# without bound, so the root is bracketed by doubling and then bisected
proc gorvik::cascode::alpha {ifs gain} {
    set phit 1.0
    set target [gorvik::acm::vdssat $ifs $gain $phit]
    set low 1.0
    set high 2.0
    while {[drop $ifs $high $phit] < $target} {
        set low $high
        set high [expr {2.0 * $high}]
        if {$high > 1e12} {
            error "no alpha up to 1e12 gives a drop of $target phi_t at if = $ifs"
        }
    }
    for {set step 0} {$step < 200 && $high - $low > 1e-12 * $high} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[drop $ifs $middle $phit] < $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

proc gorvik::cascode::ratio {alpha} {
    expr {1.0 / ($alpha - 1.0)}
}

# The fraction parallel/chain, both at most mostfingers, nearest to r in
# log; equal distances keep the shorter chain. The two whole counts either
# side of r times the chain are both tried, because rounding picks the
# nearest in linear terms.
proc gorvik::cascode::fraction {r} {
    variable mostfingers
    gorvik::acm::positive "ratio r" $r
    set best {}
    for {set chain 1} {$chain <= $mostfingers} {incr chain} {
        set below [expr {int(floor($r * $chain))}]
        foreach parallel [list $below [expr {$below + 1}]] {
            set parallel [expr {min($mostfingers, max(1, $parallel))}]
            set distance [expr {abs(log(double($parallel) / $chain / $r))}]
            if {![llength $best] || $distance < [lindex $best 2]} {
                set best [list $parallel $chain $distance]
            }
        }
    }
    lrange $best 0 1
}

# TABLE
# Gate-side level of a device whose source-side level is ifs: the inverse of
# gorvik::acm::sidelevel, 1 + sqrt(1 + if) = (nb/n) (1 + sqrt(1 + ifs))
proc gorvik::cascode::gatelevel {n nb ifs} {
    gorvik::acm::positive "source-side level" $ifs
    set root [expr {$nb / $n * (1.0 + sqrt(1.0 + $ifs)) - 1.0}]
    if {$root <= 1.0} {
        set least [expr {pow(2.0 * $n / $nb - 1.0, 2) - 1.0}]
        error "source-side level $ifs is under [format %.3g $least], the least this fit reaches (n = $n, nb = $nb)"
    }
    expr {$root * $root - 1.0}
}

# gds/ID and gms/ID at a gate-side level and a VDS. The logarithm of each
# value is interpolated linearly in log level between the table's rows and
# linearly in VDS, which follows gds near saturation far closer than the
# values themselves.
proc gorvik::cascode::tabulated {entry levels grid level vds} {
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error "level [format %.4g $level] lies outside the table's levels [lindex $levels 0] to [lindex $levels end]"
    }
    if {$vds < [lindex $grid 0] || $vds > [lindex $grid end]} {
        error "VDS = [format %.4g $vds] V lies outside the table's [lindex $grid 0] to [lindex $grid end] V"
    }
    set upper 1
    while {$upper < [llength $levels] - 1 && $level > [lindex $levels $upper]} {
        incr upper
    }
    set low [lindex $levels $upper-1]
    set high [lindex $levels $upper]
    set weight [expr {log(double($level) / $low) / log(double($high) / $low)}]
    lmap name {gds_id gms_id} {
        set rows [dict get $entry $name]
        foreach row [lrange $rows $upper-1 $upper] {
            foreach value $row {
                if {![string is double -strict $value] || !($value > 0)} {
                    error "the table's $name holds $value, not a positive number"
                }
            }
        }
        set a [gorvik::extract::interpolate $grid [lmap value [lindex $rows $upper-1] {expr {log($value)}}] $vds]
        set b [gorvik::extract::interpolate $grid [lmap value [lindex $rows $upper] {expr {log($value)}}] $vds]
        expr {exp($a + ($b - $a) * $weight)}
    }
}

proc gorvik::cascode::gain {entry levels grid level vds} {
    lassign [tabulated $entry $levels $grid $level $vds] gdsid gmsid
    expr {$gmsid / $gdsid}
}

# The least VDS of the grid range where the table's gms/gds reaches a gain,
# interpolated between grid points. A ratio within 1e-12 of the gain counts
# as reaching it, because the logarithms of the table's values round.
proc gorvik::cascode::saturation {entry levels grid level gain} {
    set last {}
    foreach vds $grid {
        set ratio [gorvik::cascode::gain $entry $levels $grid $level $vds]
        if {$ratio >= $gain * (1.0 - 1e-12)} {
            if {![llength $last]} {
                return $vds
            }
            lassign $last v0 r0
            return [expr {$v0 + ($vds - $v0) * ($gain - $r0) / ($ratio - $r0)}]
        }
        set last [list $vds $ratio]
    }
    error "the table's gms/gds never reaches $gain up to VDS = [lindex $grid end] V at level [format %.3g $level]"
}

# DESIGN
# Every figure of a generator for a mirror device at source-side level ifs,
# design gain and check gain, from the table entry of the corner
proc gorvik::cascode::design {table entry corner length width ifs gain check} {
    if {![string is double -strict $check] || !($check > 1.0) || $check == Inf} {
        error "check gain A = '$check' must be a number above 1"
    }
    set phit [gorvik::acm::phit [dict get $table corners $corner temp]]
    set alpha [alpha $ifs $gain]
    set r [ratio $alpha]
    set level [gatelevel [dict get $entry n] [dict get $entry nb] $ifs]
    set levels [dict get $table levels]
    set grid [dict get $table vds]
    set vds [gorvik::acm::vdssat $ifs $gain $phit]
    set tablesat [saturation $entry $levels $grid $level $check]
    set reference [expr {double($width) / $length}]
    dict create alpha $alpha r $r level $level ifs $ifs \
        reference_wl $reference series_wl [expr {$r * $reference}] \
        vds $vds vdssat [gorvik::acm::vdssat $ifs $check $phit] \
        vdssat_table $tablesat margin [expr {$vds - $tablesat}] \
        gms_gds [gain $entry $levels $grid $level $vds] check $check
}

proc gorvik::cmd::cascode args {
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        device {}
        length {}
        width {}
        if {}
        gain {}
        check 10
        corner tt_27
    } $args {device length width if gain}]
    set table [gorvik::acm::load [file join $::gorvik::root [dict get $options table]]]
    lassign [lmap key {device length width if gain check corner} {dict get $options $key}] \
        device length width level gain check corner
    set entry [gorvik::acm::entry $table $device $length $width $corner]
    set figures [gorvik::cascode::design $table $entry $corner $length $width $level $gain $check]
    dict with figures {
        puts "alpha = [format %.5g $alpha]"
        puts "r = [format %.5g $r]"
        puts "reference_wl = [format %.5g $reference_wl]"
        puts "series_wl = [format %.5g $series_wl]"
        puts "level = [format %.5g $level]"
        puts "vds = [format %.5g $vds]"
        puts "vdssat = [format %.5g $vdssat]"
        puts "vdssat_table = [format %.5g $vdssat_table]"
        puts "margin = [format %.5g $margin]"
        puts "gms_gds = [format %.5g $gms_gds]"
        puts "saturated = [expr {$gms_gds >= $check ? "yes" : "no"}]"
    }
}

# CELL
# Sizes of the generator cell of one polarity: the reference unit and its
# current from the mirror targets at tt_27, and the series devices MB5, MB7
# and MA7 drawn as parallel fingers of chains of the unit in series, so that
# r = parallel/chain within one model bin. The fraction nearest to r in log
# wins, and ties keep the shorter chain.
proc gorvik::cascode::sizes {table targets device} {
    set mirror [dict get $targets mirror]
    set length [dict get $mirror length]
    set width [dict get $mirror width]
    set level [dict get $mirror level]
    set gain [dict get $targets cascode gain]
    set check [dict get $targets cascode check]
    set corner tt_27
    set unit [gorvik::acm::entry $table $device $length $width $corner]
    set ifs [gorvik::acm::sidelevel [dict get $unit n] [dict get $unit nb] $level \
        [gorvik::acm::phit [dict get $table corners $corner temp]]]
    set alpha [alpha $ifs $gain]
    set r [ratio $alpha]
    lassign [fraction $r] parallel chain
    dict create device $device length $length width $width level $level \
        current [expr {$level * [gorvik::acm::specific $unit $length $width]}] \
        ifs $ifs gain $gain check $check alpha $alpha r $r \
        parallel $parallel chain $chain r_drawn [expr {double($parallel) / $chain}]
}

# The mirror of figure 3.4(a), M1 to M4, and the generator of figure 3.5
# with MA5 and M6 at the unit and MB5, MB7 and MA7 as chains of it. The
# three bias currents enter at in, vref and vg7; d2 is the drain of M2.
proc gorvik::cascode::cell {sizes} {
    set device [dict get $sizes device]
    set name cascode_[string range $device 0 3]
    set rail [expr {[gorvik::extract::sign $device] > 0 ? "vss" : "vdd"}]
    set unit [list $device [dict get $sizes length] [dict get $sizes width] 1]
    set series [list $device [dict get $sizes length] [dict get $sizes width] \
        [dict get $sizes parallel] [dict get $sizes chain]]
    set lines [list \
        "* Generated by bin/gorvik cells (lib/gorvik/cascode.tcl) from spec/busdrv.tcl and devices/sky130_acm.tcl; not edited by hand." \
        "* Cascode mirror biased by the series-device generator: r = [format %.4f [dict get $sizes r]] for A = [dict get $sizes gain], drawn [format %.4f [dict get $sizes r_drawn]]." \
        "" ".subckt $name in out vref vg7 d2 $rail"]
    foreach {instance drain gate source size} [list \
            m1 n1 in $rail $unit  m3 in vref n1 $unit \
            m2 d2 in $rail $unit  m4 out vref d2 $unit \
            ma5 vref vref x5 $unit  mb5 x5 vref x7 $series  mb7 x7 vg7 $rail $series \
            m6 vg7 vg7 x6 $unit  ma7 x6 vg7 $rail $series] {
        lappend lines {*}[gorvik::cells::instances $instance $drain $gate $source $rail {*}$size]
    }
    lappend lines ".ends"
    join $lines \n
}

# The cell's prediction at a corner: its bias current fixed at the tt_27
# value, so the level moves with the corner's specific current
proc gorvik::cascode::expect {table sizes corner} {
    set unit [gorvik::acm::entry $table [dict get $sizes device] [dict get $sizes length] [dict get $sizes width] $corner]
    set phit [gorvik::acm::phit [dict get $table corners $corner temp]]
    set level [expr {[dict get $sizes current] / [gorvik::acm::specific $unit [dict get $sizes length] [dict get $sizes width]]}]
    set ifs [gorvik::acm::sidelevel [dict get $unit n] [dict get $unit nb] $level $phit]
    set alpha [expr {1.0 + 1.0 / [dict get $sizes r_drawn]}]
    dict create level $level ifs $ifs alpha $alpha vds [drop $ifs $alpha $phit] check [dict get $sizes check]
}
