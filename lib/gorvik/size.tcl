namespace eval gorvik::size {
    # Binding rows the sizing reads, with the bound each must have
    variable binding {gain min gbw min pm min iq max psrr_vdd_100k min settle max}
    # Goals of spec/busdrv.tcl against those rows: name, row, scale to the row's unit
    variable goals {gain gain 1.0 gbw gbw 1e-6 pm pm 1.0 iq iq 1e6 psrr psrr_vdd_100k 1.0 settle settle 1e9}
    variable grid 0.005                  ;# um, layout grid of widths and lengths
    variable cox 8.3e-3                  ;# F/m^2, 01v8 devices (toxe 4.15 nm)
    variable overlap 0.25e-9             ;# F/m of gate edge, first estimates only
    variable junction 1.0e-3             ;# F/m^2 of drain area, first estimates only
    variable headroom {ff_85 fs_85}      ;# corners of the stack checks
    variable steps                       ;# lines printed by the procedure
    variable entries                     ;# table entries by device, length, width and corner
    variable entriestable                ;# the table those entries were read from
    variable predictions                 ;# the selector's idle currents by level and output current
    variable resistor {widths {0p35 0.35 0p69 0.69 1p41 1.41 2p85 2.85 5p73 5.73} least 1.0}
}

# CONDITIONS
# The load and the input common mode stand in the limits file's comment
# lines, not in a row, so they are read from there with a strict pattern.
# swing holds the swing rows' output levels and full the output current at
# each. The swing and settle benches run busdrv inverting through resistors
# of gorvik::bench::feedback, so full counts the feedback resistor's current
# beside the load's.
proc gorvik::size::conditions {path} {
    set text [gorvik::readfile $path "limits file"]
    set number {([0-9]+(?:\.[0-9]*)?(?:[eE][-+]?[0-9]+)?)}
    if {![regexp -line "^#\\s*Load $number pF in parallel with $number kOhm, returned to the $number V" \
            $text -> capacitance resistance return]} {
        error "limits file $path has no load line '# Load C pF in parallel with R kOhm, returned to the V V ...'"
    }
    if {![regexp -line "^#\\s*Input common mode $number V" $text -> common]} {
        error "limits file $path has no line '# Input common mode V V.'"
    }
    set result [dict create capacitance [expr {$capacitance * 1e-12}] resistance [expr {$resistance * 1e3}] \
        return [expr {double($return)}] common [expr {double($common)}]]
    set limits [gorvik::limits::read $path]
    set load [gorvik::cells::full $limits $result]
    set feedback $::gorvik::bench::feedback
    set levels [gorvik::cells::levels $limits]
    set low [dict get $levels swing_low]
    set high [dict get $levels swing_high]
    dict set result swing [dict create sink $low source $high]
    dict set result full [dict create sink [expr {[dict get $load sink] + ($common - $low) / $feedback}] \
        source [expr {[dict get $load source] + ($high - $common) / $feedback}]]
    return $result
}

# The binding rows the sizing needs, as name to bound value; a row missing,
# a stretch row or a row with the wrong bound is refused
proc gorvik::size::rows {limits path} {
    variable binding
    set result {}
    foreach {name bound} $binding {
        set found {}
        foreach row [expr {[dict exists $limits spec] ? [dict get $limits spec] : {}}] {
            if {[dict exists $row name] && [dict get $row name] eq $name} {
                set found $row
            }
        }
        if {![llength $found]} {
            error "limits file $path has no binding row $name, which the sizing needs"
        }
        if {[dict exists $found stretch] && [dict get $found stretch]} {
            error "limits file $path: row $name is a stretch row, the sizing needs it binding"
        }
        if {![dict exists $found $bound]} {
            error "limits file $path: row $name has no $bound"
        }
        set value [dict get $found $bound]
        if {![string is double -strict $value]} {
            error "limits file $path: row $name has $bound '$value', not a number"
        }
        dict set result $name [list $bound $value]
    }
    return $result
}

# A goal looser than its row's limit, or not a number, is refused
proc gorvik::size::goals {targets rows} {
    variable goals
    if {![dict exists $targets goals]} {
        error "the targets have no goals"
    }
    set given [dict get $targets goals]
    foreach {name row scale} $goals {
        if {![dict exists $given $name]} {
            error "the targets have no goal $name"
        }
        set value [dict get $given $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "goal $name = '$value' is not a number"
        }
        lassign [dict get $rows $row] bound limit
        set scaled [expr {$value * $scale}]
        if {($bound eq "min" && $scaled < $limit) || ($bound eq "max" && $scaled > $limit)} {
            error "goal $name = $value is looser than the limit of row $row ($bound $limit)"
        }
    }
    set known [lmap {name row scale} $goals {set name}]
    foreach name [dict keys $given] {
        if {$name ni $known} {
            error "the targets have an unknown goal $name"
        }
    }
    return $given
}

# Every number of the targets that the sizing reads, checked once
proc gorvik::size::targets {path} {
    set targets [gorvik::cells::targets $path]
    foreach {key names} {
        bias {reference}
        mirror {level length width}
        pair {length width fingers level}
        folding {ratio}
        cascode {gain check margin most}
        settle {step error feedback}
        output {quiescent sense mirror}
        selector {length width}
        compensation {ratio least}
        classab {margin}
        mim {width length}
        sense {resistance units}
    } {
        foreach name $names {
            if {![dict exists $targets $key $name]} {
                error "targets file $path has no $key $name"
            }
            set value [dict get $targets $key $name]
            if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                error "targets file $path: $key $name = '$value' must be a positive number"
            }
        }
    }
    foreach name {crossover zero} {
        if {![dict exists $targets classab $name]} {
            error "targets file $path has no classab $name"
        }
        set values [dict get $targets classab $name]
        if {![string is list $values] || ![llength $values]} {
            error "targets file $path: classab $name = '$values' must be a list of shares"
        }
        foreach value $values {
            if {![string is double -strict $value] || !($value > 0) || $value >= 1} {
                error "targets file $path: classab $name holds '$value', not a share between 0 and 1"
            }
        }
    }
    if {[dict exists $targets classab network]} {
        foreach name {resistance capacitance} {
            if {![dict exists $targets classab network $name]} {
                error "targets file $path has no classab network $name"
            }
            set value [dict get $targets classab network $name]
            if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
                error "targets file $path: classab network $name = '$value' must be a positive number"
            }
        }
    }
    foreach device {nfet pfet} {
        foreach name {length width} {
            set value [dict get $targets output $device $name]
            if {![string is double -strict $value] || !($value > 0)} {
                error "targets file $path: output $device $name = '$value' must be a positive number"
            }
        }
    }
    foreach {key name} {pair fingers output sense output mirror sense units} {
        set value [dict get $targets $key $name]
        if {![string is entier -strict $value]} {
            error "targets file $path: $key $name = '$value' must be a whole number"
        }
    }
    return $targets
}

# STEP LOG
proc gorvik::size::say {text} {
    variable steps
    lappend steps $text
}

# DEVICE FIGURES
# Level, source-side level, gm, gms and VGS of a device dict at a corner and
# current, its source vsb above its bulk. The table's entries are kept as
# they are found, and dropped when another table is passed.
proc gorvik::size::figures {table device corner current {vsb 0.0}} {
    variable entries
    variable entriestable
    if {![info exists entriestable] || $entriestable ne $table} {
        array unset entries
        set entriestable $table
    }
    set key [list [dict get $device device] [dict get $device length] [dict get $device width] $corner]
    if {![info exists entries($key)]} {
        set entries($key) [gorvik::acm::entry $table {*}$key]
    }
    set entry $entries($key)
    set phit [gorvik::acm::phit [dict get $table corners $corner temp]]
    set is [gorvik::acm::specific $entry [dict get $device length] [dict get $device width] \
        [expr {[dict get $device fingers] * [parallel $device]}]]
    set is [expr {$is / [dict get $device chain]}]
    set level [gorvik::acm::level $current $is]
    set n [dict get $entry n]
    set nb [dict get $entry nb]
    set gmid [gorvik::acm::gmid $n $level $phit]
    dict create entry $entry phit $phit is $is level $level \
        ifs [gorvik::acm::sidelevel $n $nb $level $phit] \
        gm [expr {$gmid * $current}] gms [expr {$nb * $gmid * $current}] \
        vgs [gorvik::acm::vgs [dict get $entry vt0] $n $nb $level $vsb $phit]
}

proc gorvik::size::parallel {device} {
    expr {[dict exists $device parallel] ? [dict get $device parallel] : 1}
}

# VDS where the table's gms/gds reaches the check gain, and gds at a VDS.
# A VDS past the grid reads its last column; gds falls with VDS, so the
# input pair's 1.2 to 1.3 V reads a little high.
proc gorvik::size::saturation {table figures check} {
    gorvik::cascode::saturation [dict get $figures entry] [dict get $table levels] [dict get $table vds] \
        [inside $table [dict get $figures level]] $check
}

proc gorvik::size::gds {table figures current vds} {
    set grid [dict get $table vds]
    set vds [expr {min(max($vds, [lindex $grid 0]), [lindex $grid end])}]
    lassign [gorvik::cascode::tabulated [dict get $figures entry] [dict get $table levels] $grid \
        [inside $table [dict get $figures level]] $vds] gdsid
    expr {$gdsid * $current}
}

# A level outside the table's rows stops the check rather than read a row
# that does not hold it
proc gorvik::size::inside {table level} {
    set levels [dict get $table levels]
    if {$level < [lindex $levels 0] || $level > [lindex $levels end]} {
        error "level [format %.3g $level] lies outside the table's levels [lindex $levels 0] to [lindex $levels end]"
    }
    return $level
}

# Gate and drain capacitance of a device for first estimates
proc gorvik::size::capacitance {device} {
    variable cox
    variable overlap
    variable junction
    set count [expr {[dict get $device fingers] * [parallel $device] * [dict get $device chain]}]
    set w [expr {[dict get $device width] * 1e-6}]
    set l [expr {[dict get $device length] * 1e-6}]
    dict create gate [expr {$count * (2.0 / 3.0 * $cox * $w * $l + 2.0 * $overlap * $w)}] \
        drain [expr {$count * ($junction * $w * 0.29e-6 + $overlap * $w)}]
}

# A length on the layout grid, written with three decimals
proc gorvik::size::ongrid {value} {
    variable grid
    format %.3f [expr {round($value / $grid) * $grid}]
}

# THE PROCEDURE
# Returns the design dict: the counts and units chosen, each generator, the
# output stage, the compensation and the corner checks. Every step appends
# the line it prints.
proc gorvik::size::design {table targets conditions rows} {
    variable steps
    variable predictions
    set steps {}
    array unset predictions
    set corner tt_27
    set goals [dict get $targets goals]
    set reference [dict get $targets bias reference]
    set mirror [dict get $targets mirror]
    set cascode [dict get $targets cascode]
    set output [dict get $targets output]
    set unit [mim $targets]
    set pi [expr {acos(-1)}]

    # UNITS
    # IBIAS is split into whole mirror units near the target level, and the
    # diode at S into whole units, so that IQ = sense x diode x unit current
    # comes nearest its target to first order; the corner checks then carry
    # IQ's second-order terms (gorvik::size::quiescent)
    set nunit [dict create device nfet_01v8 length [dict get $mirror length] width [dict get $mirror width] fingers 1 chain 1]
    set is [expr {1e-6 / [dict get [figures $table $nunit $corner 1e-6] level]}]
    set quiescent [dict get $output quiescent]
    set sense [dict get $output sense]
    set best {}
    for {set root 1} {$root <= 64} {incr root} {
        set current [expr {$reference / $root}]
        if {abs(log($current / $is / [dict get $mirror level])) > log(1.3)} continue
        for {set diode 1} {$diode <= 16} {incr diode} {
            set distance [expr {abs(log($sense * $diode * $current / $quiescent))}]
            if {![llength $best] || $distance < [lindex $best 0] - 1e-12} {
                set best [list $distance $root $diode $current]
            }
        }
    }
    if {![llength $best]} {
        error "no whole split of IBIAS puts the mirror unit within 30 % of level [dict get $mirror level]"
    }
    lassign $best -> root diode current
    set level [expr {$current / $is}]
    set iq [expr {$sense * $diode * $current}]
    say [format "units: IBIAS %.3g uA into %d units of nfet %s/%s, %.4g uA a unit (level %.3g); the diode at S is %d units, so IQ = %d x %d x %.4g uA = %.4g uA to first order (target %.4g)" \
        [expr {$reference * 1e6}] $root [dict get $mirror width] [dict get $mirror length] [expr {$current * 1e6}] \
        $level $diode $sense $diode [expr {$current * 1e6}] [expr {$iq * 1e6}] [expr {$quiescent * 1e6}]]

    # INPUT PAIR, TAIL AND CC2
    # Above a few kHz the Y side alone carries the signal, so GBW is
    # (gm1/2)/(2 pi CC2). CC2 must be at least its least value, so that it and
    # not the wiring sets the poles; the tail grows until gm1 at its slowest
    # corner gives the GBW goal on it and the settling estimate meets its goal
    set pair [pair $targets 1]
    set pairis [expr {1e-6 / [dict get [figures $table $pair $corner 1e-6] level]}]
    set fewest [expr {max(1, int(ceil([dict get $targets compensation least] / $unit - 1e-9)))}]
    set settle [dict get $targets settle]
    set found {}
    for {set tail 2} {$tail <= 60} {incr tail 2} {
        set half [expr {$tail * $current / 2.0}]
        set units [expr {max(1, round($half / ([dict get $targets pair level] * $pairis)))}]
        set m1 [pair $targets $units]
        set gm1 [dict get [figures $table $m1 $corner $half] gm]
        set slowest Inf
        foreach name [dict keys [dict get $table corners]] {
            set slowest [expr {min($slowest, [dict get [figures $table $m1 $name $half] gm])}]
        }
        set cc2 [expr {int(floor($slowest / 2.0 / (2.0 * $pi * [dict get $goals gbw] * $unit)))}]
        if {$cc2 < $fewest} continue
        set gbw [expr {$gm1 / 2.0 / (2.0 * $pi * $cc2 * $unit)}]
        set time [settling $half [expr {$cc2 * $unit}] $gbw [dict get $settle feedback] [dict get $settle step] [dict get $settle error]]
        if {$time <= [dict get $goals settle]} {
            set found [list $tail $units $gm1 $cc2 $gbw $time]
            break
        }
    }
    if {![llength $found]} {
        error "no tail up to 60 units gives CC2 of $fewest units and settling within [dict get $goals settle] s"
    }
    lassign $found tail units gm1 cc2 gbw time
    say [format "pair: tail %d units (%.4g uA), %d pair units a side (gm1 %.4g uS); CC2 %d units (%.4g pF, least %d) for GBW %.4g MHz (goal %.4g); slew %.3g V/us, settling %.4g ns (goal %.4g)" \
        $tail [expr {$tail * $current * 1e6}] $units [expr {$gm1 * 1e6}] $cc2 [expr {$cc2 * $unit * 1e12}] $fewest \
        [expr {$gbw * 1e-6}] [expr {[dict get $goals gbw] * 1e-6}] [expr {$half / ($cc2 * $unit) * 1e-6}] \
        [expr {$time * 1e9}] [expr {[dict get $goals settle] * 1e9}]]
    set cc1 [expr {max(1, round($cc2 * [dict get $targets compensation ratio]))}]

    # FOLDING BRANCHES
    # At least the ratio of gm1 in M7 and M8, then more until the main loop's
    # first estimate holds the PM goal
    set gmid7 [expr {[dict get [figures $table $nunit $corner $current] gm] / $current}]
    set fold [expr {int(ceil([dict get $targets folding ratio] * $gm1 / ($gmid7 * $current) - 1e-9))}]
    set design [dict create table $table targets $targets conditions $conditions root $root diode $diode \
        current $current tail $tail pairunits $units fold $fold cc1 $cc1 cc2 $cc2 unitcap $unit gain [dict get $cascode gain]]
    set design [outputs [generators $design]]
    while 1 {
        dict set design stage [checks $design]
        set pm [dict get [mainloop $design $corner] pm]
        if {$pm >= [dict get $goals pm] || $fold >= 60} break
        incr fold
        dict set design fold $fold
    }
    say [format "folding: %d units a branch (%.4g uA), gm of M7 and M8 %.4g uS = %.3g gm1 (least %.3g); first-estimate PM %.3g degrees at tt_27 (goal %.3g%s); M9 and M10 are %d units over the diode's %d at S" \
        $fold [expr {$fold * $current * 1e6}] [expr {$fold * $current * $gmid7 * 1e6}] \
        [expr {$fold * $current * $gmid7 / $gm1}] [dict get $targets folding ratio] $pm [dict get $goals pm] \
        [expr {$pm < [dict get $goals pm] ? ", MISS" : ""}] $fold $diode]
    say [format "compensation: CC1 %d units (%.4g pF) from G to F1, CC2 %d units (%.4g pF) from OUT to SY" \
        $cc1 [expr {$cc1 * $unit * 1e12}] $cc2 [expr {$cc2 * $unit * 1e12}]]

    # CASCODE GENERATORS AND THE GAIN
    # The design A rises tenfold while the least gain over the corners is
    # under its goal and still grows; the best A is kept
    set gain [dict get $cascode gain]
    set best {}
    set checks [dict get $design stage]
    while 1 {
        if {$gain != [dict get $design gain]} {
            dict set design gain $gain
            set design [generators $design]
            set checks [checks $design]
        }
        set worst [least [dict get $checks gain]]
        set value [dict get $checks gain $worst]
        say [format "gain: design A = %g puts the mirrors at %.4g V (nfet) and %.4g V (pfet) at tt_27; least gain %.4g dB at %s (goal %.4g)%s" \
            $gain [dict get $design generator n drop] [dict get $design generator p drop] $value $worst [dict get $goals gain] \
            [expr {$value < [dict get $goals gain] ? " MISS" : ""}]]
        if {![llength $best] || $value > [lindex $best 1]} {
            set best [list $gain $value $checks]
        }
        if {$value >= [dict get $goals gain] || $value < [lindex $best 1] || $gain * 10 > [dict get $cascode most]} break
        set gain [expr {$gain * 10}]
    }
    dict set design gain [lindex $best 0]
    set design [generators $design]
    set checks [lindex $best 2]
    foreach polarity {n p} {
        set g [dict get $design generator $polarity]
        say [format "generator %sfet: level %.3g (source side %.3g), A = %g gives r = %.4f, drawn %d/%d" \
            $polarity [dict get $g level] [dict get $g ifs] [dict get $design gain] [dict get $g r] [dict get $g parallel] [dict get $g chain]]
    }

    # STACKS UNDER X AND Y
    # A stack short of room raises its node: narrower fingers of MI and MSI
    # raise X, of MN and MSN raise Y
    foreach {node device} {x inverter y nfet} {
        while {[set misses [stackmisses $checks $node]] ne ""} {
            set widths [lsort -real -decreasing [widths $table]]
            set now [dict get $design outputwidth $device]
            set next [lsearch -real -exact $widths $now]
            if {$next < 0 || $next + 1 >= [llength $widths]} {
                say "stack $node: no narrower finger is left, short at $misses"
                break
            }
            set narrower [lindex $widths $next+1]
            say [format "stack %s: short at %s, so the %s fingers narrow from %g to %g um" $node $misses \
                [expr {$node eq "x" ? "MI and MSI" : "MN and MSN"}] $now $narrower]
            dict set design outputwidth $device $narrower
            set design [outputs $design]
            set checks [checks $design]
        }
    }
    dict set design stage $checks

    # CLASS AB LOOP
    set design [gorvik::classab::network [gorvik::classab::filter $design]]
    dict set design checks $checks
    return $design
}

# One side of the input pair: units of pair_unit
proc gorvik::size::pair {targets units} {
    dict create device nfet_01v8 length [dict get $targets pair length] width [dict get $targets pair width] \
        fingers [expr {$units * [dict get $targets pair fingers]}] parallel 1 chain 1
}

# Slewing at I/C until the remaining error equals the slope of linear
# settling, then settling at tau = 1/(2 pi beta GBW)
proc gorvik::size::settling {current capacitance gbw feedback step accuracy} {
    foreach {name value} [list current $current capacitance $capacitance GBW $gbw "feedback factor" $feedback \
            step $step "error band" $accuracy] {
        gorvik::acm::positive $name $value
    }
    set slew [expr {$current / $capacitance}]
    set tau [expr {1.0 / (2.0 * acos(-1) * $feedback * $gbw)}]
    set linear [expr {$slew * $tau}]
    if {$linear >= $step} {
        return [expr {$tau * log(1.0 / $accuracy)}]
    }
    expr {($step - $linear) / $slew + $tau * log($linear / ($accuracy * $step))}
}

# Finger widths of the nfet in the table
proc gorvik::size::widths {table} {
    set widths {}
    foreach key [dict keys [dict get $table entries]] {
        lassign $key device length width corner
        if {$device eq "nfet_01v8" && $corner eq "tt_27"} {
            lappend widths $width
        }
    }
    lsort -real -unique $widths
}

# The unit capacitance of mim_unit by the kit's typical densities
proc gorvik::size::mim {targets} {
    set densities [gorvik::mim::densities \
        [file join [gorvik::spice::combined] rescap res_typical__cap_typical__lin.spice]]
    gorvik::mim::hand [dict get $targets mim width] [dict get $targets mim length] $densities
}

# Both generators at the unit current: level, source-side level, r for the
# design A and the fraction drawn, from the tt_27 table
proc gorvik::size::generators {design} {
    set table [dict get $design table]
    set mirror [dict get $design targets mirror]
    foreach {polarity device} {n nfet_01v8 p pfet_01v8} {
        set unit [dict create device $device length [dict get $mirror length] width [dict get $mirror width] fingers 1 chain 1]
        set figures [figures $table $unit tt_27 [dict get $design current]]
        set alpha [gorvik::cascode::alpha [dict get $figures ifs] [dict get $design gain]]
        set r [gorvik::cascode::ratio $alpha]
        lassign [gorvik::cascode::fraction $r] parallel chain
        dict set design generator $polarity [dict create unit $unit level [dict get $figures level] \
            ifs [dict get $figures ifs] alpha $alpha r $r parallel $parallel chain $chain \
            drop [gorvik::cascode::drop [dict get $figures ifs] [expr {1.0 + double($chain) / $parallel}] [dict get $figures phit]]]
    }
    return $design
}

# The output stage's units, with the widths that the stack checks narrow
proc gorvik::size::outputs {design} {
    set output [dict get $design targets output]
    if {![dict exists $design outputwidth]} {
        dict set design outputwidth [dict create nfet [dict get $output nfet width] \
            inverter [dict get $output nfet width] pfet [dict get $output pfet width]]
    }
    set sense [dict get $output sense]
    set mirror [dict get $output mirror]
    if {$sense % $mirror} {
        error "sense ratio $sense is not a multiple of the output mirror ratio $mirror, so MI cannot be whole fingers"
    }
    set n [dict create device nfet_01v8 length [dict get $output nfet length] width [dict get $design outputwidth nfet] chain 1]
    set i [dict replace $n width [dict get $design outputwidth inverter]]
    set p [dict create device pfet_01v8 length [dict get $output pfet length] width [dict get $design outputwidth pfet] chain 1]
    dict set design output [dict create \
        mn [dict replace $n fingers $sense] msn [dict replace $n fingers 1] \
        mi [dict replace $i fingers [expr {$sense / $mirror}]] msi [dict replace $i fingers 1] \
        mp [dict replace $p fingers $mirror] md [dict replace $p fingers 1]]
    set unit [dict get $design targets selector]
    dict set design selectorunit [dict create device pfet_01v8 length [dict get $unit length] width [dict get $unit width] fingers 1 chain 1]
    return $design
}

# DEVICES
# Every transistor as name to a dict of device, length, width, fingers,
# parallel chains, chain length, drain, gate, source and bulk. A chain of c
# units on one gate is c devices in series; parallel chains share the ends.
proc gorvik::size::devices {design} {
    set n [dict get $design generator n]
    set p [dict get $design generator p]
    set nu [dict get $n unit]
    set pu [dict get $p unit]
    set root [dict get $design root]
    set fold [dict get $design fold]
    set tail [dict get $design tail]
    set output [dict get $design output]
    set pair [pair [dict get $design targets] [dict get $design pairunits]]
    set nseries [dict replace $nu parallel [dict get $n parallel] chain [dict get $n chain]]
    set pseries [dict replace $pu parallel [dict get $p parallel] chain [dict get $p chain]]
    set list {}
    foreach {name unit count drain gate source bulk} [list \
        MB0A $nu $root ibias ibias nb0 vss \
        MB0B $nseries $root nb0 ibias vss vss \
        MA5N $nu 1 vcn vcn xn5 vss \
        MB5N $nseries 1 xn5 vcn xn7 vss \
        MB7N $nseries 1 xn7 ibias vss vss \
        M3N $nu 1 vbn vcn nn1 vss \
        M1N $nu 1 nn1 vbn vss vss \
        MF1A $nu 1 vbp ibias nf1 vss \
        MF1B $nseries 1 nf1 ibias vss vss \
        MF2A $nu 1 vcp ibias nf2 vss \
        MF2B $nseries 1 nf2 ibias vss vss \
        MF3A $nu 1 vg7p ibias nf3 vss \
        MF3B $nseries 1 nf3 ibias vss vss \
        M1P $pu 1 np1 vbp vdd vdd \
        M3P $pu 1 vbp vcp np1 vdd \
        MA5P $pu 1 vcp vcp xp5 vdd \
        MB5P $pseries 1 xp5 vcp xp7 vdd \
        MB7P $pseries 1 xp7 vg7p vdd vdd \
        M6P $pu 1 vg7p vg7p xp6 vdd \
        MA7P $pseries 1 xp6 vg7p vdd vdd \
        MS1A $pu 1 ns1 vbp vdd vdd \
        MS1B $pu 1 vcn vcp ns1 vdd \
        MS2A $pu 1 ns2 vbp vdd vdd \
        MS2B $pu 1 vbn vcp ns2 vdd \
        M0 $nu $tail tail vbn vss vss \
        M1 $pair 1 f1 inn tail vss \
        M2 $pair 1 f2 inp tail vss \
        M3 $pu [expr {$fold + $tail / 2}] f1 vbp vdd vdd \
        M4 $pu [expr {$fold + $tail / 2}] f2 vbp vdd vdd \
        M5 $pu $fold x vcp f1 vdd \
        M6 $pu $fold y vcp f2 vdd \
        M7 $nu $fold x vcn sx vss \
        M8 $nu $fold y vcn sy vss \
        M9 $nu $fold sx si vss vss \
        M10 $nu $fold sy si vss vss \
        MS $nu [dict get $design diode] si si vss vss \
        MN [dict get $output mn] 1 out y vsso vss \
        MP [dict get $output mp] 1 out g vddo vddo \
        MD [dict get $output md] 1 g g vddo vddo \
        MI [dict get $output mi] 1 g x vssi vss \
        MSN [dict get $output msn] 1 dn yf vss vss \
        MSI [dict get $output msi] 1 dp xf vss vss] {
        set item [dict merge $unit [dict create parallel [parallel $unit] drain $drain gate $gate source $source bulk $bulk]]
        if {$count != 1} {
            dict set item fingers [expr {[dict get $unit fingers] * $count}]
        }
        dict set list $name $item
    }
    set dummy [dict merge $pair [dict create fingers [expr {2 * [dict get $design pairunits]}] parallel 1 \
        drain vss gate vss source tail bulk vss]]
    dict set list MDP1 $dummy
    dict set list MDP2 $dummy
    foreach {instance drain gate source bulk size} [gorvik::selector::core split \
            [list [dict get $design targets selector length] [dict get $design targets selector width]]] {
        if {$instance eq "msel"} continue
        dict set list [string toupper "S$instance"] [dict create device [lindex $size 0] length [lindex $size 1] \
            width [lindex $size 2] fingers 1 parallel 1 chain 1 drain $drain gate $gate source $source bulk $bulk]
    }
    return $list
}

# CORNER CHECKS
# Node voltages and device figures at each corner from that corner's
# table, with every bias current fixed by IBIAS. Returns a dict of: rows
# (corner, device, state, VDS, VDSsat at the check A plus the margin, and
# pass or fail), stacks (corner, node, state, level, level needed), the
# states' currents and gate levels, gain, rx, gbw, settle, iq, supply and
# the mirrors' VDS.
proc gorvik::size::checks {design} {
    variable headroom
    set table [dict get $design table]
    set targets [dict get $design targets]
    set conditions [dict get $design conditions]
    set check [dict get $targets cascode check]
    set margin [dict get $targets cascode margin]
    set current [dict get $design current]
    set fold [expr {[dict get $design fold] * $current}]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    set three [expr {$fold + $half}]
    set output [dict get $design output]
    set sense [dict get $targets output sense]
    set mirror [dict get $targets output mirror]
    set resistance [dict get $conditions resistance]
    set middle [dict get $conditions return]
    set full [dict get $conditions full]
    set devices [devices $design]
    foreach {name device} {pair M1 foldn M9 foldp M5 threep M3 tailn M0} {
        set $name [dict get $devices $device]
    }
    set result [dict create rows {} stacks {}]
    foreach corner [dict keys [dict get $table corners]] {
        set vdd [dict get $table corners $corner vdd]

        # BIAS LEVELS
        # Each generator's gate: the series drop plus the diode's VGS with
        # its source at that drop
        foreach polarity {n p} {
            set generator [dict get $design generator $polarity]
            set unit [figures $table [dict get $generator unit] $corner $current]
            set drop($polarity) [gorvik::cascode::drop [dict get $unit ifs] \
                [expr {1.0 + double([dict get $generator chain]) / [dict get $generator parallel]}] [dict get $unit phit]]
            set gate($polarity) [expr {$drop($polarity) + [dict get [figures $table [dict get $generator unit] $corner $current $drop($polarity)] vgs]}]
        }
        set vds9 [below $table $foldn $corner $fold $gate(n)]
        set vsd3 [below $table $foldp $corner $fold $gate(p)]
        set f1 [expr {$vdd - $vsd3}]
        set vtail [below $table $pair $corner $half [dict get $conditions common]]
        set iq [dict get [quiescent $table $design $corner $vds9 $vdd] iq]

        # OUTPUT STATES
        set scale [gorvik::selector::scale $table [dict create unit [dict create length \
            [dict get $targets selector length] width [dict get $targets selector width]] \
            sensecurrent [expr {$iq / $sense}]] $corner]
        dict set result scale $corner $scale
        set ib [dict get $scale ib]
        set sink [predict $ib $iq [dict get $full sink]]
        set source [predict $ib $iq [dict get $full source]]
        set state(rest) [list $iq $iq]
        set state(sink) [list [expr {[dict get $full sink] + [dict get $sink sink]}] [dict get $sink sink]]
        set state(source) [list [dict get $source source] [expr {[dict get $full source] + [dict get $source source]}]]

        # OPERATING POINT AT EACH STATE
        # The output sits at the return level at rest and at the swing rows'
        # levels at full sink and full source
        set states {}
        foreach name {rest sink source} level [list $middle [dict get $conditions swing sink] [dict get $conditions swing source]] {
            dict set states $name [list {*}$state($name) $level]
        }
        set point [operating $design $corner $vds9 $vsd3 $states]
        dict for {key group} $point {
            dict set result $key $corner $group
        }
        foreach name {rest sink source} {
            set x($name) [dict get $point state $name x]
            set y($name) [dict get $point state $name y]
        }

        # HEADROOM OF THE SIGNAL PATH
        # Each device at the state where its VDS is least
        set rows {}
        lappend rows [list M0 rest $tailn [expr {2 * $half}] $vtail]
        lappend rows [list M1 rest $pair $half [expr {$f1 - $vtail}]]
        lappend rows [list M3 rest $threep $three $vsd3]
        lappend rows [list M5 source $foldp $fold [expr {$f1 - $x(source)}]]
        lappend rows [list M6 sink $foldp $fold [expr {$f1 - $y(sink)}]]
        lappend rows [list M7 sink $foldn $fold [expr {$x(sink) - $vds9}]]
        lappend rows [list M8 source $foldn $fold [expr {$y(source) - $vds9}]]
        lappend rows [list M9 rest $foldn $fold $vds9]
        lassign $state(source) in ip
        set vsgd [dict get [figures $table [dict get $output md] $corner [expr {$ip / $mirror}]] vgs]
        lappend rows [list MI source [dict get $output mi] [expr {$ip / $mirror}] [expr {$vdd - $vsgd}]]
        lappend rows [list MN rest [dict get $output mn] $iq $middle]
        lappend rows [list MP rest [dict get $output mp] $iq [expr {$vdd - $middle}]]
        foreach {name which} {MSN sink MSI source} {
            lassign $state($which) in ip
            set sensed [expr {($name eq "MSN" ? $in : $ip) / $sense}]
            set diode [dict get [figures $table [dict get $design selectorunit] $corner $sensed] vgs]
            lappend rows [list $name $which [dict get $output [string tolower $name]] $sensed [expr {$vdd - $diode}]]
        }
        foreach row $rows {
            lassign $row name which device id vds
            set least [expr {[saturation $table [figures $table $device $corner $id] $check] + $margin}]
            dict lappend result rows [list $corner $name $which $vds $least [expr {$vds >= $least ? "pass" : "fail"}]]
            set need($name) $least
        }
        if {$corner in $headroom} {
            dict lappend result stacks [list $corner x sink $x(sink) [expr {$vds9 + $need(M7)}]]
            dict lappend result stacks [list $corner y source $y(source) [expr {$vds9 + $need(M8)}]]
        }

        # GAIN, GBW, SETTLING AND SUPPLY AT REST
        # R at X and Y is the cascoded resistance up and down in parallel
        set m1 [figures $table $pair $corner $half]
        set m3 [figures $table $threep $corner $three]
        set m5 [figures $table $foldp $corner $fold]
        set m7 [figures $table $foldn $corner $fold]
        set gds1 [gds $table $m1 $half [expr {$f1 - $vtail}]]
        set gds3 [gds $table $m3 $three $vsd3]
        set gds9 [gds $table $m7 $fold $vds9]
        set up [expr {[dict get $m5 gms] / [gds $table $m5 $fold [expr {$f1 - $x(rest)}]] / ($gds3 + $gds1)}]
        set down [expr {[dict get $m7 gms] / [gds $table $m7 $fold [expr {$x(rest) - $vds9}]] / $gds9}]
        set rx [expr {1.0 / (1.0 / $up + 1.0 / $down)}]
        set mn [figures $table [dict get $output mn] $corner $iq]
        set mi [figures $table [dict get $output mi] $corner [expr {$iq / $mirror}]]
        set mp [figures $table [dict get $output mp] $corner $iq]
        set load [expr {1.0 / (1.0 / $resistance + [gds $table $mn $iq $middle] + [gds $table $mp $iq [expr {$vdd - $middle}]])}]
        set gain [expr {[dict get $m1 gm] / 2.0 * $rx * ([dict get $mn gm] + $mirror * [dict get $mi gm]) * $load}]
        dict set result gain $corner [expr {20.0 * log10($gain)}]
        dict set result rx $corner $rx
        set cc2 [expr {[dict get $design cc2] * [dict get $design unitcap]}]
        set gbw [expr {[dict get $m1 gm] / 2.0 / (2.0 * acos(-1) * $cc2)}]
        dict set result gbw $corner $gbw
        set settle [dict get $targets settle]
        dict set result settle $corner [settling $half $cc2 $gbw [dict get $settle feedback] [dict get $settle step] [dict get $settle error]]
        dict set result iq $corner $iq
        dict set result supply $corner [expr {[dict get $targets bias reference] + 5 * $current + 2 * $three \
            + $iq * (1.0 + 1.0 / $mirror + 2.0 / $sense) + $iq / $sense}]
        dict set result vds9 $corner $vds9
        dict set result vsd3 $corner $vsd3
    }
    return $result
}

# Gate levels of X and Y and the current, VGS and VDS of each signal-path
# device at a corner, magnitudes for the pfet, for states given by name as
# {in ip level}: MN carrying in, MP carrying ip and the output at level.
# Returns state and operating, each by state name.
proc gorvik::size::operating {design corner vds9 vsd3 states} {
    set table [dict get $design table]
    set targets [dict get $design targets]
    set conditions [dict get $design conditions]
    set output [dict get $design output]
    set devices [devices $design]
    set sense [dict get $targets output sense]
    set mirror [dict get $targets output mirror]
    set current [dict get $design current]
    set fold [expr {[dict get $design fold] * $current}]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    set three [expr {$fold + $half}]
    foreach {name device} {pair M1 foldn M9 foldp M5 threep M3 tailn M0} {
        set $name [dict get $devices $device]
    }
    set vdd [dict get $table corners $corner vdd]
    set f1 [expr {$vdd - $vsd3}]
    set vtail [below $table $pair $corner $half [dict get $conditions common]]

    set unitcurrent [expr {[dict get $design diode] * $current}]
    set ms [figures $table [dict get $devices MS] $corner $unitcurrent]
    set mirrors [list M0 [list [expr {2 * $half}] [dict get [figures $table $tailn $corner [expr {2 * $half}]] vgs] $vtail] \
        M1 [list $half [expr {[dict get $conditions common] - $vtail}] [expr {$f1 - $vtail}]] \
        M3 [list $three [dict get [figures $table $threep $corner $three] vgs] $vsd3] \
        M9 [list $fold [dict get [figures $table $foldn $corner $fold] vgs] $vds9] \
        MS [list $unitcurrent [dict get $ms vgs] [dict get $ms vgs]]]
    set vgs5 [dict get [figures $table $foldp $corner $fold $vsd3] vgs]
    set vgs7 [dict get [figures $table $foldn $corner $fold $vds9] vgs]
    set result [dict create state {} operating {}]
    dict for {name figures} $states {
        lassign $figures in ip level
        set x [dict get [figures $table [dict get $output mi] $corner [expr {$ip / $mirror}]] vgs]
        set y [dict get [figures $table [dict get $output mn] $corner $in] vgs]
        dict set result state $name [dict create in $in ip $ip x $x y $y]
        set vsgd [dict get [figures $table [dict get $output md] $corner [expr {$ip / $mirror}]] vgs]
        set diodes {}
        foreach {sensed copy} [list n [expr {$in / $sense}] p [expr {$ip / $sense}]] {
            dict set diodes $sensed [dict get [figures $table [dict get $design selectorunit] $corner $copy] vgs]
        }
        set point [dict merge $mirrors [dict create \
            M2 [dict get $mirrors M1] M4 [dict get $mirrors M3] M10 [dict get $mirrors M9] \
            M5 [list $fold $vgs5 [expr {$f1 - $x}]] M6 [list $fold $vgs5 [expr {$f1 - $y}]] \
            M7 [list $fold $vgs7 [expr {$x - $vds9}]] M8 [list $fold $vgs7 [expr {$y - $vds9}]] \
            MN [list $in $y $level] \
            MP [list $ip [dict get [figures $table [dict get $output mp] $corner $ip] vgs] [expr {$vdd - $level}]] \
            MD [list [expr {$ip / $mirror}] $vsgd $vsgd] MI [list [expr {$ip / $mirror}] $x [expr {$vdd - $vsgd}]] \
            MSN [list [expr {$in / $sense}] $y [expr {$vdd - [dict get $diodes n]}]] \
            MSI [list [expr {$ip / $sense}] $x [expr {$vdd - [dict get $diodes p]}]] \
            SM4 [list [expr {$in / $sense}] [dict get $diodes n] [dict get $diodes n]] \
            SM3 [list [expr {$ip / $sense}] [dict get $diodes p] [dict get $diodes p]]]]
        dict for {device values} $point {
            lassign $values id vgs vds
            dict set result operating $name $device [dict create id $id vgs $vgs vds $vds]
        }
    }
    return $result
}

# The split selector's idle currents, kept by level and currents because
# each prediction solves nested roots
proc gorvik::size::predict {ib iq iout} {
    variable predictions
    set key [list $ib $iq $iout]
    if {![info exists predictions($key)]} {
        set predictions($key) [gorvik::selector::predict split $ib $iq $iout]
    }
    return $predictions($key)
}

# VDS of the device under a cascode whose gate is at gate: the gate less
# the cascode's VGS at its current with its source at that VDS, solved by
# fixed-point steps, since the body effect moves VGS by (nb - 1) per volt
proc gorvik::size::below {table device corner current gate} {
    set vds 0.0
    for {set k 0} {$k < 50} {incr k} {
        set next [expr {$gate - [dict get [figures $table $device $corner $current $vds] vgs]}]
        if {abs($next - $vds) < 1e-7} {
            return $next
        }
        set vds $next
    }
    error "the source of [dict get $device device] under a gate at $gate V did not settle in 50 steps"
}

# Stack rows short of room, as "corner room" words
proc gorvik::size::stackmisses {checks node} {
    set misses {}
    foreach row [dict get $checks stacks] {
        lassign $row corner which state level need
        if {$which eq $node && $level < $need} {
            lappend misses "$corner [format %.1f [expr {1e3 * ($level - $need)}]] mV"
        }
    }
    join $misses ", "
}

# The key of a dict of figures whose value is least, or greatest; equal
# values keep the first
proc gorvik::size::least {figures {sense least}} {
    if {$sense ni {least greatest}} {
        error "no pick '$sense', known: least, greatest"
    }
    if {![dict size $figures]} {
        error "no figures to pick the $sense of"
    }
    set pick {}
    dict for {key value} $figures {
        if {![string is double -strict $value] || $value != $value} {
            error "figure '$value' at $key is not a number"
        }
        if {![llength $pick] || ($sense eq "least" ? $value < [lindex $pick 1] : $value > [lindex $pick 1])} {
            set pick [list $key $value]
        }
    }
    lindex $pick 0
}

# RESISTOR
# xhigh_po as the kit's combined models write it (models_resistors.spice),
# nominal: two heads of 188.2/(weff + 1.41) Ohm and a body of
# 2000 (l - 0.0592)/weff Ohm, weff = w - 0.056, for w of 0.69 um or more.
# The narrowest wrapper whose body is at least the least length is drawn.
proc gorvik::size::resistance {width length} {
    gorvik::acm::positive "resistor width" $width
    gorvik::acm::positive "resistor length" $length
    set weff [effective $width]
    expr {2.0 * 188.2 / ($weff + 1.41) + 2000.0 * ($length - 0.0592) / $weff}
}

# The body's width in the model, with its narrowing under 0.69 um
proc gorvik::size::effective {width} {
    expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0.0)}
}

proc gorvik::size::resistor {value} {
    variable resistor
    foreach {name width} [dict get $resistor widths] {
        set length [expr {($value - [resistance $width 0.0592]) * [effective $width] / 2000.0 + 0.0592}]
        if {$length >= [dict get $resistor least]} {
            set length [ongrid $length]
            return [dict create model sky130_fd_pr__res_xhigh_po_$name width $width length $length \
                resistance [resistance $width $length]]
        }
    }
    error "no xhigh_po wrapper gives [format %.4g $value] Ohm with a body of [dict get $resistor least] um or more"
}

# MAIN LOOP FIRST ESTIMATE
# The loop gain of the unity-gain follower through the Y side, which alone
# carries the signal above a few kHz, with cascoded Miller compensation:
# (gm1/2)/(s CC2) (1 + s CC2/gmc) over the pole pair of C_Y and CL,
# 1 + s C_Y (CL + CC2)/(gm_N CC2) + s^2 C_Y CL/(gm_N gmc). Returns the
# crossover, the phase margin, the pair and G's pole at rest and at full
# sink, which this estimate prints but leaves out of the loop.
proc gorvik::size::mainloop {design corner} {
    set table [dict get $design table]
    set targets [dict get $design targets]
    set conditions [dict get $design conditions]
    set checks [dict get $design stage]
    set devices [devices $design]
    set mirror [dict get $targets output mirror]
    set current [dict get $design current]
    set iq [dict get $checks iq $corner]
    set cl [dict get $conditions capacitance]
    set cc2 [expr {[dict get $design cc2] * [dict get $design unitcap]}]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    set gm1 [dict get [figures $table [dict get $devices M1] $corner $half] gm]
    set gmn [dict get [figures $table [dict get $devices MN] $corner $iq] gm]
    set gmc [dict get [figures $table [dict get $devices M8] $corner [expr {[dict get $design fold] * $current}]] gms]
    set cy 0.0
    foreach {name kind} {MN gate MSN gate M6 drain M8 drain} {
        set cy [expr {$cy + [dict get [capacitance [dict get $devices $name]] $kind]}]
    }
    set cg [expr {[dict get [capacitance [dict get $devices MP]] gate] + [dict get [capacitance [dict get $devices MD]] gate] \
        + [dict get [capacitance [dict get $devices MI]] drain] + [dict get $design cc1] * [dict get $design unitcap]}]
    set result {}
    foreach state {rest sink} {
        set ip [dict get $checks state $corner $state ip]
        set md [figures $table [dict get $devices MD] $corner [expr {$ip / $mirror}]]
        dict set result g_$state [expr {[dict get $md gm] / (2.0 * acos(-1) * $cg)}]
    }
    set parts [dict create gm1 [expr {$gm1 / 2.0}] cc2 $cc2 gmc $gmc cy $cy cl $cl gmn $gmn]
    set crossing [gorvik::classab::crossing [list gorvik::size::mainresponse $parts]]
    dict set result pair [expr {sqrt($gmn * $gmc / ($cy * $cl)) / (2.0 * acos(-1))}]
    dict set result damping [expr {$cy * ($cl + $cc2) / ($gmn * $cc2) / 2.0 * sqrt($gmn * $gmc / ($cy * $cl))}]
    dict merge $result $crossing
}

proc gorvik::size::mainresponse {parts f} {
    set s [list 0.0 [expr {2.0 * acos(-1) * $f}]]
    dict with parts {
        set numerator [gorvik::model::csum {1.0 0.0} [scaled $s [expr {$cc2 / $gmc}]]]
        set denominator [gorvik::model::csum [gorvik::model::csum {1.0 0.0} [scaled $s [expr {$cy * ($cl + $cc2) / ($gmn * $cc2)}]]] \
            [scaled [gorvik::model::cproduct $s $s] [expr {$cy * $cl / ($gmn * $gmc)}]]]
        set integrator [gorvik::model::cquotient [list $gm1 0.0] [scaled $s $cc2]]
    }
    gorvik::model::cproduct $integrator [gorvik::model::cquotient $numerator $denominator]
}

proc gorvik::size::scaled {a k} {
    list [expr {[lindex $a 0] * $k}] [expr {[lindex $a 1] * $k}]
}

# BIAS FEEDS
# Output resistance of each feed and its share of the supply rejection at
# 100 kHz: a feed of current I and resistance R moves a device of current
# ID by ID/(I R) per volt, which reaches the input as if divided by gm1/2,
# and the class AB loop divides a common-mode error by 1 + T there
proc gorvik::size::feeds {design} {
    set table [dict get $design table]
    set devices [devices $design]
    set checks [dict get $design stage]
    set corner tt_27
    set current [dict get $design current]
    set vdd [dict get $table corners $corner vdd]
    set n [dict get $design generator n]
    set p [dict get $design generator p]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    set gm1 [dict get [figures $table [dict get $devices M1] $corner $half] gm]
    set three [expr {([dict get $design fold] + [dict get $design tail] / 2) * $current}]
    set network [dict get $design network]
    set loop [gorvik::classab::loop [dict replace [gorvik::classab::parts $design $corner rest] resistance [dict get $network resistance] \
        capacitance [dict get $network capacitance]] 1e5]
    set rejection [expr {hypot(1.0 + [lindex $loop 0], [lindex $loop 1])}]

    # A self-cascode: the unit over r units in the linear region. The lower
    # devices' drain conductance is gmd at the joint, where their reverse
    # level is the unit's source-side level ifs, with the source-side
    # specific current ID/ifs scaled by r. The unit sees about a pfet VSG
    # below VDD, less 0.1 V at its source.
    set upper [figures $table [dict get $n unit] $corner $current]
    set ifs [dict get $upper ifs]
    set lower [expr {2.0 * $current / $ifs * [dict get $n parallel] / [dict get $n chain] \
        / [dict get $upper phit] * (sqrt(1.0 + $ifs) - 1.0)}]
    set vupper [expr {$vdd - [dict get [figures $table [dict get $p unit] $corner $current] vgs] - 0.1}]
    set rupper [expr {1.0 / [gds $table $upper $current $vupper]}]
    set composite [expr {$rupper + (1.0 + [dict get $upper gms] * $rupper) / $lower}]
    set pupper [figures $table [dict get $p unit] $corner $current]
    set pcascoded [expr {[dict get $pupper gms] / [gds $table $pupper $current 0.5] / [gds $table $pupper $current [dict get $p drop]]}]
    set tail [figures $table [dict get $devices M0] $corner [expr {2.0 * $half}]]
    set vtail [lindex [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $checks rows] $corner] M0] 3]
    set rtail [expr {1.0 / [gds $table $tail [expr {2.0 * $half}] $vtail]}]
    set result {}
    foreach {name resistance device rail} [list \
            "M3 and M4's gate line (MF1, self-cascode)" $composite $three vdd \
            "VCP branch (MF2, self-cascode)" $composite $three vdd \
            "VG7P branch (MF3, self-cascode)" $composite $three vdd \
            "VCN and VBN branches (MS1, MS2, cascoded)" $pcascoded [expr {2.0 * $half}] vss \
            "tail M0 (plain)" $rtail [expr {2.0 * $half}] vss] {
        set feed [expr {$name eq "tail M0 (plain)" ? 2.0 * $half : $current}]
        set bare [expr {$gm1 / 2.0 * $feed * $resistance / $device}]
        lappend result [list $name $resistance $rail [expr {20.0 * log10($bare)}] [expr {20.0 * log10($bare * $rejection)}]]
    }
    return $result
}

# Each transistor's current at tt_27 at rest, as the sizing puts it
proc gorvik::size::currents {design} {
    set current [dict get $design current]
    set targets [dict get $design targets]
    set iq [dict get $design checks iq tt_27]
    set sense [dict get $targets output sense]
    set mirror [dict get $targets output mirror]
    set fold [expr {[dict get $design fold] * $current}]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    set result {}
    foreach name [dict keys [devices $design]] {
        switch -glob -- $name {
            MB0* {set value [dict get $targets bias reference]}
            M0 {set value [expr {2.0 * $half}]}
            M1 - M2 {set value $half}
            M3 - M4 {set value [expr {$fold + $half}]}
            M5 - M6 - M7 - M8 - M9 - M10 {set value $fold}
            MS {set value [expr {[dict get $design diode] * $current}]}
            MN - MP {set value $iq}
            MI - MD {set value [expr {$iq / $mirror}]}
            MSN - MSI - SM3 - SM4 {set value [expr {$iq / $sense}]}
            SM1* - SM2* {set value [expr {$iq / $sense / 2.0}]}
            MDP* {set value 0.0}
            default {set value $current}
        }
        dict set result $name $value
    }
    return $result
}

# MATCHING
# The kit's VT matching constants in V um (models_global.spice), to which
# the nfet_01v8 subcircuit applies a size factor near 1 at these sizes
proc gorvik::size::matching {} {
    set path [file join [gorvik::spice::combined] continuous models_global.spice]
    set text [gorvik::readfile $path "kit file"]
    set result {}
    foreach device {nfet_01v8 pfet_01v8} {
        if {![regexp -line "sw_mm_vth0_sky130_fd_pr__${device}\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value] || !($value > 0)} {
            error "kit file $path has no VT matching constant for $device"
        }
        dict set result $device $value
    }
    return $result
}

# One-sigma VT of a device dict in V: each finger varies on its own
proc gorvik::size::sigma {constants device} {
    set count [expr {[dict get $device fingers] * [parallel $device] * [dict get $device chain]}]
    expr {[dict get $constants [dict get $device device]] / sqrt([dict get $device width] * [dict get $device length] * $count)}
}

# Spread of IQ at tt_27, relative, first order: the pair of M9 and MS that
# divides the folding current down to the selector's, the folding current
# (M3 against M1P, M0 against M1N, the feeds MF1 and MS2 from the root),
# the senses against their output devices, and the selector's diodes and
# stacks. Returns the terms and their root sum of squares.
proc gorvik::size::iqspread {design} {
    set constants [matching]
    set table [dict get $design table]
    set devices [devices $design]
    set currents [currents $design]
    set terms {}
    foreach {name pairs} {
        "M9 and MS" {M9 MS}
        "M3 and M1P" {M3 M1P}
        "M0 and M1N" {M0 M1N}
        "feed MF1A and MB0A" {MF1A MB0A}
        "feed MS2A and M1P" {MS2A M1P}
        "MSN and MN" {MSN MN}
        "MSI and MI" {MSI MI}
        "selector diodes SM3 and SM4" {SM3 SM4}
        "selector stacks SM1A and SM2B" {SM1A SM2B}
    } {
        lassign $pairs a b
        set device [dict get $devices $a]
        set gmid [expr {[dict get [figures $table $device tt_27 [dict get $currents $a]] gm] / [dict get $currents $a]}]
        set vt [expr {hypot([sigma $constants $device], [sigma $constants [dict get $devices $b]])}]
        dict set terms $name [expr {$gmid * $vt}]
    }
    set current [dict get $design current]
    set fold [expr {[dict get $design fold] * $current}]
    set half [expr {[dict get $design tail] * $current / 2.0}]
    dict set terms "M3 and M1P" [expr {[dict get $terms "M3 and M1P"] * ($fold + $half) / $fold}]
    dict set terms "M0 and M1N" [expr {[dict get $terms "M0 and M1N"] * $half / $fold}]
    dict set terms "feed MS2A and M1P" [expr {[dict get $terms "feed MS2A and M1P"] * $half / $fold}]
    dict set terms "MSN and MN" [expr {[dict get $terms "MSN and MN"] / 2.0}]
    dict set terms "MSI and MI" [expr {[dict get $terms "MSI and MI"] / 2.0}]
    set total 0.0
    dict for {name value} $terms {
        set total [expr {$total + $value * $value}]
    }
    dict create terms $terms total [expr {sqrt($total)}]
}

# FILES
proc gorvik::size::sizesfile {design} {
    set lines [list "# Generated by bin/gorvik size (lib/gorvik/size.tcl) from spec/busdrv.tcl, signoff/busdrv.limits.toml and devices/sky130_acm.tcl; not edited by hand." \
        "# Lengths and finger widths in um. fingers counts parallel copies, parallel the chains in one copy, chain the units in series." \
        "" "devices \{"]
    set devices [devices $design]
    dict for {name device} $devices {
        set fields [concat {*}[lmap key {device length width fingers parallel chain drain gate source bulk} {
            list $key [dict get $device $key]
        }]]
        lappend lines "    $name \{$fields\}"
    }
    lappend lines "\}" "" "capacitors \{"
    set unit [dict get $design targets mim]
    foreach {name units top bottom} [list CC1 [dict get $design cc1] g f1 CC2 [dict get $design cc2] sy out \
            CS [dict get $design network units] ns vss CFN [dict get $design filter units] yf vss \
            CFP [dict get $design filter units] xf vss] {
        lappend lines "    $name \{units $units top $top bottom $bottom width [dict get $unit width] length [dict get $unit length]\}"
    }
    lappend lines "\}" "" "resistors \{" \
        "    RS \{model [dict get $design network model] length [dict get $design network length] a so b ns bulk vss\}" \
        "    RFN \{model [dict get $design filter model] length [dict get $design filter length] a y b yf bulk vss\}" \
        "    RFP \{model [dict get $design filter model] length [dict get $design filter length] a x b xf bulk vss\}" "\}"
    join $lines \n
}

proc gorvik::size::leaffile {design} {
    set targets [dict get $design targets]
    set output [dict get $design output]
    join [list "# Generated by bin/gorvik size (lib/gorvik/size.tcl) from spec/busdrv.tcl; not edited by hand." \
        "# Lengths in um. fingers counts the unit's own gates, dummies not included." "" \
        "pair_unit \{w [format %.2f [dict get $targets pair width]] l [format %.2f [dict get $targets pair length]] fingers [dict get $targets pair fingers]\}" \
        "mim_unit  \{w [format %.1f [dict get $targets mim width]] l [format %.1f [dict get $targets mim length]]\}" \
        "mirror_unit \{nfet \{w [dict get $targets mirror width] l [dict get $targets mirror length]\} pfet \{w [dict get $targets mirror width] l [dict get $targets mirror length]\}\}" \
        "out_finger \{nfet \{w [dict get $output mn width] l [dict get $output mn length]\} inverter \{w [dict get $output mi width] l [dict get $output mi length]\} pfet \{w [dict get $output mp width] l [dict get $output mp length]\}\}"] \n
}

# THE NETLIST
# Reads only the sizes dict, as the layout will. One instance a finger and
# no m=, so each device is repeated; every transistor carries the junction
# geometry of one finger as xschem's sky130 symbols write it for nf = 1.
proc gorvik::size::netlist {sizes ports} {
    set upper {}
    foreach port $ports {
        dict set upper [string tolower $port] $port
    }
    set lines [list "* Generated by bin/gorvik size (lib/gorvik/size.tcl) from spec/busdrv_sizes.tcl; not edited by hand." \
        "* busdrv: folded-cascode class AB column-bus driver" "" ".subckt busdrv [join $ports]"]
    dict for {name item} [dict get $sizes devices] {
        dict with item {
            foreach node {drain gate source bulk} {
                if {[dict exists $upper [set $node]]} {
                    set $node [dict get $upper [set $node]]
                }
            }
            lappend lines {*}[gorvik::cells::instances [string tolower $name] $drain $gate $source $bulk \
                $device $length $width [expr {$fingers * $parallel}] $chain]
        }
    }
    dict for {name capacitor} [dict get $sizes capacitors] {
        dict with capacitor {
            foreach node {top bottom} {
                if {[dict exists $upper [set $node]]} {
                    set $node [dict get $upper [set $node]]
                }
            }
            for {set k 1} {$k <= $units} {incr k} {
                lappend lines "x[string tolower $name]_$k $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$width l=$length"
            }
        }
    }
    dict for {name resistor} [dict get $sizes resistors] {
        dict with resistor {
            foreach node {a b bulk} {
                if {[dict exists $upper [set $node]]} {
                    set $node [dict get $upper [set $node]]
                }
            }
            lappend lines "x[string tolower $name] $a $b $bulk $model l=$length"
        }
    }
    lappend lines ".ends busdrv"
    join $lines \n
}

# Ports of the cell busdrv in the signoff configuration
proc gorvik::size::ports {path} {
    set configuration [gorvik::limits::read $path]
    foreach cell [expr {[dict exists $configuration cell] ? [dict get $configuration cell] : {}}] {
        if {[dict exists $cell name] && [dict get $cell name] eq "busdrv"} {
            if {![dict exists $cell ports]} {
                error "signoff configuration $path: cell busdrv has no ports"
            }
            return [dict get $cell ports]
        }
    }
    error "signoff configuration $path has no cell busdrv"
}

# COMMAND
proc gorvik::cmd::size args {
    set start [clock microseconds]
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        targets spec/busdrv.tcl
        limits signoff/busdrv.limits.toml
        configuration signoff/busdrv.toml
        out {}
    } $args]
    set root $::gorvik::root
    set path [file join $root [dict get $options limits]]
    set rows [gorvik::size::rows [gorvik::limits::read $path] $path]
    set conditions [gorvik::size::conditions $path]
    set targets [gorvik::size::targets [file join $root [dict get $options targets]]]
    gorvik::size::goals $targets $rows
    set table [gorvik::acm::load [file join $root [dict get $options table]]]
    set limits [gorvik::limits::corners $path]
    foreach corner $limits {
        gorvik::acm::entry $table nfet_01v8 [dict get $targets mirror length] [dict get $targets mirror width] [dict get $corner name]
    }
    set ports [gorvik::size::ports [file join $root [dict get $options configuration]]]
    set design [gorvik::size::design $table $targets $conditions $rows]
    set report [gorvik::size::report $design $rows]
    set sizes [gorvik::size::sizesfile $design]
    set netlist [gorvik::size::netlist [gorvik::size::parse $sizes] $ports]
    set leaves [gorvik::size::leaffile $design]

    set out [dict get $options out]
    if {$out eq ""} {
        set paths [list [file join $root spec busdrv_sizes.tcl] [file join $root spec leaf_sizes.tcl] [file join $root cells busdrv.spice]]
    } else {
        set paths [lmap name {busdrv_sizes.tcl leaf_sizes.tcl busdrv.spice} {file join $root $out $name}]
    }
    foreach line $report {
        puts "size: $line"
    }
    gorvik::writefiles $paths [list $sizes $leaves $netlist]
    foreach path $paths {
        puts "size: wrote $path"
    }
    puts [format "size: wall time %.3f s" [expr {([clock microseconds] - $start) * 1e-6}]]
}

# The sizes file read back as data, so the netlist comes from the file's text
proc gorvik::size::parse {text} {
    set body [gorvik::uncomment $text]
    foreach key {devices capacitors resistors} {
        if {[catch {dict get $body $key}]} {
            error "sizes text has no $key"
        }
    }
    return $body
}

# The printed lines: every step, the stacks, each corner's least headroom
# and figures, the feeds and the current budget
proc gorvik::size::report {design rows} {
    variable steps
    set checks [dict get $design checks]
    set lines $steps
    set frequencies [gorvik::predict::grid 1e3 1e9 40]
    foreach row [dict get $checks stacks] {
        lassign $row corner node state level need
        lappend lines [format "stack %s at %s, %s: %.4g V against %.4g V needed (%+.1f mV) %s" $node $corner $state \
            $level $need [expr {1e3 * ($level - $need)}] [expr {$level >= $need ? "pass" : "MISS"}]]
    }
    set misses 0
    foreach corner [dict keys [dict get $design table corners]] {
        set worst {}
        foreach row [dict get $checks rows] {
            lassign $row c name state vds need verdict
            if {$c ne $corner} continue
            if {$verdict ne "pass"} {
                incr misses
                lappend lines [format "headroom %s: MISS %s at %s, VDS %.4g V under %.4g V" $corner $name $state $vds $need]
            }
            if {![llength $worst] || $vds - $need < [lindex $worst 2]} {
                set worst [list $name $state [expr {$vds - $need}]]
            }
        }
        set pm [mainloop $design $corner]
        set full [gorvik::predict::mainloop [gorvik::model::full $design $corner rest open] $frequencies]
        lassign $worst name state room
        lappend lines [format "corner %-6s least headroom %s %s %+.1f mV; gain %.4g dB, GBW %.4g MHz, settling %.4g ns, PM %.3g deg at %.4g MHz (Y pair %.3g MHz, damping %.2f, G %.3g MHz at rest and %.3g at full sink), full model's main loop PM %.3g deg at %.4g MHz and gain margin %.3g dB, IQ %.4g uA, supply %.4g uA" \
            $corner $name $state [expr {1e3 * $room}] [dict get $checks gain $corner] [expr {[dict get $checks gbw $corner] * 1e-6}] \
            [expr {[dict get $checks settle $corner] * 1e9}] [dict get $pm pm] [expr {[dict get $pm crossover] * 1e-6}] \
            [expr {[dict get $pm pair] * 1e-6}] [dict get $pm damping] [expr {[dict get $pm g_rest] * 1e-6}] [expr {[dict get $pm g_sink] * 1e-6}] \
            [dict get $full pm] [expr {[dict get $full crossover] * 1e-6}] [dict get $full gm] \
            [expr {[dict get $checks iq $corner] * 1e6}] [expr {[dict get $checks supply $corner] * 1e6}]]
    }
    set network [dict get $design network]
    lassign [gorvik::classab::loop [dict replace [gorvik::classab::parts $design tt_27 rest] resistance [dict get $network resistance] \
        capacitance [dict get $network capacitance]] 1e5] re im
    lappend lines [format "class AB: loop gain %.3g dB at 100 kHz at tt_27 at rest" [expr {20.0 * log10(hypot($re, $im))}]]
    set psrr [dict get $design targets goals psrr]
    foreach feed [feeds $design] {
        lassign $feed name resistance rail bare closed
        lappend lines [format "feed %s: %.3g MOhm from %s; supply rejection share %.3g dB alone, %.3g dB with the class AB loop at 100 kHz%s" \
            $name [expr {$resistance * 1e-6}] [string toupper $rail] $bare $closed \
            [expr {$closed < $psrr + 6.0 ? " MISS, under the goal plus 6 dB" : ""}]]
    }
    set devices [devices $design]
    dict for {name id} [currents $design] {
        set device [dict get $devices $name]
        set count [expr {[dict get $device fingers] * [dict get $device parallel]}]
        if {$id > 0} {
            set f [figures [dict get $design table] $device tt_27 $id]
            lappend lines [format "device %-5s %s W %g L %g x %d%s: ID %.4g uA, level %.3g, gm %.4g uS" $name \
                [dict get $device device] [dict get $device width] [dict get $device length] $count \
                [expr {[dict get $device chain] > 1 ? " in chains of [dict get $device chain]" : ""}] \
                [expr {$id * 1e6}] [dict get $f level] [expr {[dict get $f gm] * 1e6}]]
        } else {
            lappend lines [format "device %-5s %s W %g L %g x %d: off" $name [dict get $device device] \
                [dict get $device width] [dict get $device length] $count]
        }
    }
    set spread [iqspread $design]
    set iq [dict get $checks iq tt_27]
    set largest [least [dict get $spread terms] greatest]
    set low [least [dict get $checks iq]]
    set high [least [dict get $checks iq] greatest]
    lappend lines [format "IQ: %.4g uA at tt_27, %.4g uA at %s to %.4g uA at %s, with MS against M9, the selector's diodes and MN against MSN each at its own VDS; one sigma of mismatch from the kit's VT constants %.3g %% (%.3g uA), most from %s" \
        [expr {$iq * 1e6}] [expr {[dict get $checks iq $low] * 1e6}] $low [expr {[dict get $checks iq $high] * 1e6}] $high \
        [expr {100.0 * [dict get $spread total]}] [expr {$iq * [dict get $spread total] * 1e6}] $largest]
    set supply [dict get $checks supply]
    set high [least $supply greatest]
    lassign [dict get $rows iq] bound limit
    set goal [dict get $design targets goals iq]
    set top [expr {[dict get $supply $high] + 3.0 * $iq * [dict get $spread total] * (1.0 + 1.0 / [dict get $design targets output mirror])}]
    lappend lines [format "budget: supply %.4g uA at %s, the highest corner, %.4g uA with IQ three sigma high, against the goal of %g uA and the %g uA limit%s" \
        [expr {[dict get $supply $high] * 1e6}] $high [expr {$top * 1e6}] [expr {$goal * 1e6}] $limit \
        [expr {$top > $goal ? " MISS" : ""}]]
    lappend lines "headroom: $misses rows under VDSsat at A = [dict get $design targets cascode check] plus [dict get $design targets cascode margin] V"
    return $lines
}
