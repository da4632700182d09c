namespace eval gorvik::size {
    variable sourcestep 0.01             ;# V, steps of a stack's upper source
}

# QUIESCENT CURRENT
# IQ at one corner with OUT at the return level, from the table alone. The
# stacks must pass MS's current, which fixes the senses. MSI is not MSN,
# because IP = IN reaches MSI through MP over MD, each at its own VDS.
proc gorvik::size::quiescent {table design corner vds9 vdd} {
    foreach {name value} [list VDS9 $vds9 VDD $vdd] {
        gorvik::acm::positive $name $value
    }
    foreach key {current diode {generator n unit} output selectorunit {conditions return}} {
        if {![dict exists $design {*}$key]} {
            error "the design has no $key"
        }
    }
    set current [dict get $design current]
    gorvik::acm::positive "unit current" $current
    set diode [dict get $design diode]
    if {![string is entier -strict $diode] || $diode < 1} {
        error "diode = '$diode' must be a whole number of 1 or more"
    }
    set output [dict get $design output]
    foreach name {mn msn mi msi mp md} {
        if {![dict exists $output $name fingers]} {
            error "the design's output stage has no $name"
        }
        set count [dict get $output $name fingers]
        if {![string is entier -strict $count] || $count < 1} {
            error "$name: fingers = '$count' must be a whole number of 1 or more"
        }
        set fingers($name) $count
        set finger($name) [dict replace [dict get $output $name] fingers 1]
    }
    set unit [dict get $design selectorunit]
    set return [dict get $design conditions return]
    gorvik::acm::positive "return level" $return
    if {$return >= $vdd} {
        error "return level $return V is not under VDD = $vdd V"
    }

    # MS AGAINST M9
    set m9 [held $table [dict get $design generator n unit] $corner $current $vds9]
    set si [dict get $m9 vgs]
    set ms [drainratio $table $m9 $vds9 $si]
    set stack [expr {$diode * $current * $ms}]

    # SENSES AT REST
    # Each pass takes IQ from IN, then MD's and MSI's currents from IQ, and
    # moves IN by the stacks' miss
    set in $stack
    set ip $stack
    set id [expr {$stack * $fingers(mi) / $fingers(msi)}]
    set dp [diode $table $unit $corner $ip]
    for {set k 0} {$k < 100} {incr k} {
        set dn [diode $table $unit $corner $in]
        set vdsn [expr {$vdd - [dict get $dn vds]}]
        set msn [held $table $finger(msn) $corner [expr {$in / $fingers(msn)}] $vdsn]
        set mn [drainratio $table $msn $vdsn $return]
        set iq [expr {$fingers(mn) * $in / $fingers(msn) * $mn}]

        set md [diode $table $finger(md) $corner [expr {$id / $fingers(md)}]]
        set mp [drainratio $table $md [dict get $md vds] [expr {$vdd - $return}]]
        set id [expr {$iq * $fingers(md) / ($fingers(mp) * $mp)}]
        set vdsi [expr {$vdd - [dict get $md vds]}]

        set mi [held $table $finger(mi) $corner [expr {$id / $fingers(mi)}] $vdsi]
        set ip [expr {$fingers(msi) * $id / $fingers(mi) * [drainratio $table $mi $vdsi [expr {$vdd - [dict get $dp vds]}]]}]
        set dp [diode $table $unit $corner $ip]

        set sum [expr {[lindex [stack $table $dn $in $dp $ip $si $vdd] 0] + [lindex [stack $table $dp $ip $dn $in $si $vdd] 0]}]
        if {abs($sum - $stack) <= 1e-8 * $stack} {
            return [dict create iq $iq ms $ms stack $stack in $in ip $ip mn $mn mp $mp si $si]
        }
        set in [expr {$in * $stack / $sum}]
    }
    error "the senses at rest did not settle in 100 steps at $corner"
}

# SPLIT STACKS
# Currents a and b and drops xa and xb of the stacks with M3 at ip, M4 at
# in and the drains at vso. Stack A's lower device is on M4's gate.
proc gorvik::size::stacks {table unit corner ip in vso vdd} {
    foreach {name value} [list IP $ip IN $in "the stacks' drain level" $vso VDD $vdd] {
        gorvik::acm::positive $name $value
    }
    set p [diode $table $unit $corner $ip]
    set n [diode $table $unit $corner $in]
    lassign [stack $table $n $in $p $ip $vso $vdd] a xa
    lassign [stack $table $p $ip $n $in $vso $vdd] b xb
    dict create a $a b $b xa $xa xb $xb
}

# One stack's current and the drop vx across its lower device. The lower
# device carries its diode's current times the drain ratio from the diode's
# VSD down to vx. The upper device's source sits vx under the rail, and with
# gate, drain and bulk held d ln ID = -gms/ID dVS.
proc gorvik::size::stack {table lower lowercurrent upper uppercurrent vso vdd} {
    variable sourcestep
    set room [expr {$vdd - $vso}]
    set first [lindex [dict get $table vds] 0]
    if {$room - $first <= 2.0 * $sourcestep} {
        error "the stacks' drain at $vso V leaves the upper device [format %.3g $room] V, too near the table's least VDS of $first V"
    }
    set near [profile $table $lower]
    set base [expr {log($lowercurrent) - [along $near [dict get $lower vds]]}]
    set rail [expr {log($uppercurrent * [drainratio $table $upper [dict get $upper vds] $room])}]
    set gap [list apply {{table upper rail room near base vs drop h} {
        expr {$base + [gorvik::size::along $near [expr {$vs + $h}]] - $rail \
            - [gorvik::size::sourcefall $table $upper $room $vs $drop $h]}
    }} $table $upper $rail $room $near $base]

    # The upper source walks down from the rail until the lower device
    # would carry more than the upper
    set vs 0.0
    set drop 0.0
    set short -Inf
    while 1 {
        if {$room - $vs - $sourcestep < $first} {
            error "the stack on diodes at [format %.4g $lowercurrent] and [format %.4g $uppercurrent] A finds no balance above VDS = $first V"
        }
        set next [sourcefall $table $upper $room $vs $drop $sourcestep]
        set over [expr {$base + [along $near [expr {$vs + $sourcestep}]] - $rail - $next}]
        if {$over >= 0} break
        set vs [expr {$vs + $sourcestep}]
        set drop $next
        set short $over
    }

    # Illinois steps inside the last step. At the rail the lower device
    # carries nothing, so that end is bisected.
    set low 0.0
    set high $sourcestep
    set h $high
    set side 0
    while {$over > 0 && $high - $low > 1e-10} {
        set h [expr {$short == -Inf ? ($low + $high) / 2.0 : $low - $short * ($high - $low) / ($over - $short)}]
        set value [{*}$gap $vs $drop $h]
        if {$value < 0} {
            set low $h
            set short $value
            if {$side < 0} {
                set over [expr {$over / 2.0}]
            }
            set side -1
        } elseif {$value > 0} {
            set high $h
            set over $value
            if {$side > 0 && $short != -Inf} {
                set short [expr {$short / 2.0}]
            }
            set side 1
        } else {
            break
        }
    }
    set vx [expr {$vs + $h}]
    list [expr {exp($base + [along $near $vx])}] $vx
}

# One RK4 step of ln(ID over ID at the rail) as the upper source falls by h
# from vs
proc gorvik::size::sourcefall {table upper room vs drop h} {
    set k1 [sourceslope $table $upper $room $vs $drop]
    set k2 [sourceslope $table $upper $room [expr {$vs + $h / 2.0}] [expr {$drop + $h / 2.0 * $k1}]]
    set k3 [sourceslope $table $upper $room [expr {$vs + $h / 2.0}] [expr {$drop + $h / 2.0 * $k2}]]
    set k4 [sourceslope $table $upper $room [expr {$vs + $h}] [expr {$drop + $h * $k3}]]
    expr {$drop + $h / 6.0 * ($k1 + 2.0 * $k2 + 2.0 * $k3 + $k4)}
}

proc gorvik::size::sourceslope {table upper room vs drop} {
    set grid [dict get $table vds]
    set level [inside $table [expr {[dict get $upper level] * exp($drop)}]]
    lassign [gorvik::cascode::tabulated [dict get $upper entry] [dict get $table levels] $grid $level \
        [expr {min($room - $vs, [lindex $grid end])}]] -> gmsid
    expr {-$gmsid}
}

# DRAIN RATIO
# ID at VDS to over ID at VDS from, on the gate of the table's row at the
# figures' level
proc gorvik::size::drainratio {table figures from to} {
    set profile [profile $table $figures]
    expr {exp([along $profile $to] - [along $profile $from])}
}

# gds/ID of the row at the figures' level at each VDS of the grid, with the
# figures' source-side level and phi_t for the linear region under the grid
proc gorvik::size::profile {table figures} {
    lassign [between $table [dict get $figures level]] upper weight
    set rows [lrange [dict get $figures entry gds_id] $upper-1 $upper]
    set values [lmap a [lindex $rows 0] b [lindex $rows 1] {
        if {!($a > 0) || !($b > 0)} {
            error "the table's gds_id holds [expr {$a > 0 ? $b : $a}], not a positive number"
        }
        expr {$a * pow($b / $a, $weight)}
    }]
    dict create grid [dict get $table vds] values $values ifs [dict get $figures ifs] phit [dict get $figures phit]
}

# LOOKUP
# The row above a level and the level's weight towards it
proc gorvik::size::between {table level} {
    set levels [dict get $table levels]
    set level [inside $table $level]
    set upper 1
    while {$upper < [llength $levels] - 1 && $level > [lindex $levels $upper]} {
        incr upper
    }
    set low [lindex $levels $upper-1]
    list $upper [expr {log(double($level) / $low) / log(double([lindex $levels $upper]) / $low)}]
}

# ln ID at vds less ln ID at the grid's first VDS, along a profile. ln gds/ID
# is linear in VDS between grid points, so each piece integrates in closed
# form, and past the grid's end the last column holds. Under the grid the
# device is in the linear region, where ACM gives ID = IS (ifs - irs) with
# F(irs) = F(ifs) - VDS/phi_t at the source-side level.
proc gorvik::size::along {profile vds} {
    if {![string is double -strict $vds] || !($vds > 0) || $vds == Inf} {
        error "VDS = '$vds' must be a positive number"
    }
    set grid [dict get $profile grid]
    set values [dict get $profile values]
    set first [lindex $grid 0]
    if {$vds < $first} {
        set ifs [dict get $profile ifs]
        set f [gorvik::acm::f $ifs]
        set phit [dict get $profile phit]
        set far [expr {$ifs - [gorvik::acm::finv [expr {$f - $first / $phit}]]}]
        set near [expr {$ifs - [gorvik::acm::finv [expr {$f - $vds / $phit}]]}]
        return [expr {log($near / $far)}]
    }
    set total 0.0
    for {set k 1} {$k < [llength $grid]} {incr k} {
        set a [lindex $grid $k-1]
        if {$vds <= $a} break
        set b [lindex $grid $k]
        set ga [lindex $values $k-1]
        set gb [lindex $values $k]
        if {$vds < $b} {
            set gb [expr {$ga * pow($gb / $ga, ($vds - $a) / ($b - $a))}]
            set b $vds
        }
        set total [expr {$total + ($ga == $gb ? ($b - $a) * $ga : ($b - $a) * ($gb - $ga) / log($gb / $ga))}]
    }
    if {$vds > [lindex $grid end]} {
        set total [expr {$total + ($vds - [lindex $grid end]) * [lindex $values end]}]
    }
    return $total
}

# ROW FIGURES
# Figures of the table's row on whose gate a device carries current at
# vds. The rows sit at the gate voltage of their level at VDS = 1 V.
proc gorvik::size::held {table device corner current vds} {
    gorvik::acm::positive "current" $current
    set reference $current
    for {set k 0} {$k < 50} {incr k} {
        set f [figures $table $device $corner $reference]
        set next [expr {$current / [drainratio $table $f 1.0 $vds]}]
        if {abs($next - $reference) <= 1e-11 * $reference} {
            return $f
        }
        set reference $next
    }
    error "the row of [dict get $device device] at [format %.4g $current] A and VDS $vds V did not settle in 50 steps"
}

# A diode at current: its row figures, with its VGS as vds
proc gorvik::size::diode {table device corner current} {
    gorvik::acm::positive "current" $current
    set reference $current
    set vds 1.0
    for {set k 0} {$k < 50} {incr k} {
        set f [figures $table $device $corner $reference]
        set vgs [dict get $f vgs]
        set next [expr {$current / [drainratio $table $f 1.0 $vgs]}]
        if {abs($next - $reference) <= 1e-11 * $reference && abs($vgs - $vds) < 1e-10} {
            return [dict replace $f vds $vgs]
        }
        set reference $next
        set vds $vgs
    }
    error "the diode [dict get $device device] at [format %.4g $current] A did not settle in 50 steps"
}
