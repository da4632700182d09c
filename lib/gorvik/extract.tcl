namespace eval gorvik::extract {
    variable devices {nfet_01v8 pfet_01v8}
    variable lengths {0.5 1 2 4}        ;# um, each at the lower edge of a model bin
    variable widths {1 3 5}             ;# um a finger, one in each width bin
    variable window {0.3 30}            ;# inversion levels of the fit
    variable limits {gm 10.0 vg 0.010}  ;# percent of gm/ID, V of gate voltage
    variable least 10                   ;# sweep points in the window at least
    variable gatestep 0.005             ;# V, gate sweeps
    variable drainstep 0.005            ;# V, drain sweeps
    variable plateau {1e-10 3e-9}       ;# A, weak-inversion window of the linear method
    variable plateauleast 5
    variable levels {0.3 1 3 5 10 30}   ;# of the gds table
    variable vds {0.05 0.075 0.1 0.125 0.15 0.2 0.25 0.3 0.4 0.5 0.6 0.8 1.0 1.2}
    variable capacitance {level 3 vds 0.9 frequency 1e6}  ;# bias and frequency of the capacitance step
    variable charges {0.01 0.03 0.1 0.3 1 3 10 30}  ;# levels of the charge step, at the capacitance step's VDS
    variable matrix {cgg cgd cgs cdg cdd cds csg csd css}  ;# BSIM4's dQj/dVk over g, d and s
    variable results
}

# NAMES
proc gorvik::extract::tag {device length width} {
    string map {. p} "x[string index $device 0]_l${length}_w$width"
}

proc gorvik::extract::model {device} {
    return sky130_fd_pr__$device
}

# Polarity: 1 for the nfet, -1 for the pfet. The decks run the pfet mirrored,
# every node voltage negated, on nodes whose names end in the side "p".
proc gorvik::extract::sign {device} {
    expr {[string index $device 0] eq "n" ? 1 : -1}
}

proc gorvik::extract::side {device} {
    expr {[sign $device] > 0 ? "" : "p"}
}

proc gorvik::extract::vectors {device length width} {
    set tag [tag $device $length $width]
    set inner "@m.$tag.m[model $device]"
    list "vs_$tag#branch" "$inner\[gm\]" "$inner\[gmbs\]" "$inner\[gds\]"
}

# Columns of one device in a data file: current, gm, gmbs and gds as
# magnitudes, since the pfet is swept with negative voltages.
proc gorvik::extract::columns {data device length width path} {
    set result {}
    foreach key {id gm gmbs gds} name [vectors $device $length $width] {
        dict set result $key [lmap value [gorvik::spice::column $data $path $name] {expr {abs($value)}}]
    }
    return $result
}

# PICKING
# The value of largest magnitude and its index, sign kept
proc gorvik::extract::worst {values} {
    if {![llength $values]} {
        error "no values to pick the worst of"
    }
    set index 0
    set pick [lindex $values 0]
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {abs([lindex $values $i]) > abs($pick)} {
            set pick [lindex $values $i]
            set index $i
        }
    }
    list $pick $index
}

proc gorvik::extract::median {values} {
    if {![llength $values]} {
        error "no values to take the median of"
    }
    set sorted [lsort -real $values]
    set count [llength $sorted]
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}
}

# Linear interpolation of y at x on a rising list xs
proc gorvik::extract::interpolate {xs ys x} {
    set count [llength $xs]
    if {$count < 2 || $x < [lindex $xs 0] || $x > [lindex $xs end]} {
        error "$x lies outside the swept range [lindex $xs 0] to [lindex $xs end]"
    }
    for {set i 1} {$i < $count} {incr i} {
        set x1 [lindex $xs $i]
        if {$x <= $x1} {
            set x0 [lindex $xs $i-1]
            set y0 [lindex $ys $i-1]
            set y1 [lindex $ys $i]
            if {$x1 == $x0} {
                return $y1
            }
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Gate voltage at a drain current, interpolated in log current between the
# first two points of the sweep that bracket it
proc gorvik::extract::gateat {vg id current} {
    for {set i 1} {$i < [llength $id]} {incr i} {
        set i0 [lindex $id $i-1]
        set i1 [lindex $id $i]
        if {$i0 > 0 && $i0 <= $current && $current <= $i1} {
            set v0 [lindex $vg $i-1]
            set v1 [lindex $vg $i]
            if {$i1 == $i0} {
                return $v0
            }
            return [expr {$v0 + ($v1 - $v0) * log($current / $i0) / log($i1 / $i0)}]
        }
    }
    error "the sweep never reaches [format %.3g $current] A"
}

# FIT
# n and IS of gm/ID = 2 / (n phi_t (1 + sqrt(1 + ID/IS))) over the points
# whose level lies in the window. For a given IS the model's shape is fixed and
# n only scales it, so the n that minimises the worst relative error is the
# mean of the least and greatest pointwise n, and the error follows from them.
# IS is searched on a logarithmic grid and then on a finer grid around the
# best point, a fixed number of trials in all.
proc gorvik::extract::trial {id gmid phit is} {
    variable window
    lassign $window low high

    # WINDOW
    # id is sorted, so the points in the window are one run of it; the run's
    # ends are found by bisection and then settled by the exact test below.
    set count [llength $id]
    set first [expr {max(0, [lsearch -bisect -real $id [expr {$low * $is}]])}]
    while {$first > 0 && [lindex $id $first-1] / $is >= $low} {incr first -1}
    while {$first < $count && [lindex $id $first] / $is < $low} {incr first}
    set last [lsearch -bisect -real $id [expr {$high * $is}]]
    while {$last + 1 < $count && [lindex $id $last+1] / $is <= $high} {incr last}
    while {$last >= 0 && [lindex $id $last] / $is > $high} {incr last -1}
    if {$last < $first} {
        return [list Inf 0 0]
    }

    set least Inf
    set most 0
    foreach current [lrange $id $first $last] ratio [lrange $gmid $first $last] {
        set level [expr {$current / $is}]
        set pointwise [expr {2.0 / ($phit * (1.0 + sqrt(1.0 + $level))) / $ratio}]
        if {$pointwise < $least} {set least $pointwise}
        if {$pointwise > $most} {set most $pointwise}
    }
    list [expr {($most - $least) / ($most + $least)}] [expr {($most + $least) / 2.0}] [expr {$last - $first + 1}]
}

proc gorvik::extract::fit {vg id gm gmbs phit} {
    variable window
    variable least
    lassign $window low high
    set count [llength $vg]
    foreach name {id gm gmbs} {
        if {[llength [set $name]] != $count} {
            error "sweep has [llength [set $name]] $name values for $count gate voltages"
        }
    }

    # POINTS
    set keep {}
    foreach v $vg i $id g $gm b $gmbs {
        if {$i > 0 && $g > 0} {
            lappend keep [list $v $i $g $b [expr {$g / $i}]]
        }
    }
    set vg [lmap point $keep {lindex $point 0}]
    set id [lmap point $keep {lindex $point 1}]
    set sorted [lsort -real -index 1 $keep]
    set ids [lmap point $sorted {lindex $point 1}]
    set gmid [lmap point $sorted {lindex $point 4}]
    if {[llength $id] < $least} {
        error "sweep has [llength $id] points with current, at least $least are needed"
    }
    set lowest [tcl::mathfunc::min {*}$id]
    set highest [tcl::mathfunc::max {*}$id]
    set from [expr {log($lowest / $low)}]
    set to [expr {log($highest / $high)}]
    if {$from > $to} {
        error "sweep from [format %.3g $lowest] to [format %.3g $highest] A does not span the window of levels $low to $high"
    }

    # SEARCH
    set best {}
    foreach span {coarse fine} {
        set trials 200
        for {set k 0} {$k <= $trials} {incr k} {
            set logis [expr {$from + ($to - $from) * $k / double($trials)}]
            lassign [trial $ids $gmid $phit [expr {exp($logis)}]] error n points
            if {$points < $least} continue
            if {![llength $best] || $error < [lindex $best 0]} {
                set best [list $error $n $logis $points]
            }
        }
        if {![llength $best]} {
            error "no specific current puts $least sweep points in the window of levels $low to $high"
        }
        set width [expr {($to - $from) / double($trials)}]
        set from [expr {[lindex $best 2] - $width}]
        set to [expr {[lindex $best 2] + $width}]
    }
    lassign $best error n logis points
    set is [expr {exp($logis)}]

    # THRESHOLD AND ERRORS
    set vt0 [gateat $vg $id [expr {3.0 * $is}]]
    set gmerrors {}
    set vgerrors {}
    set body {}
    foreach point $keep {
        lassign $point v i g b ratio
        set level [expr {$i / $is}]
        if {$level < $low || $level > $high} continue
        lappend gmerrors [expr {100.0 * ([gorvik::acm::gmid $n $level $phit] / $ratio - 1.0)}]
        lappend vgerrors [expr {[gorvik::acm::vgs $vt0 $n 1.0 $level 0.0 $phit] - $v}]
        lappend body [expr {1.0 + $b / $g}]
    }
    set nb [median $body]
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$body] - [tcl::mathfunc::min {*}$body]) / $nb}]
    dict create n $n is $is vt0 $vt0 nb $nb nb_spread $spread \
        gm_error [lindex [worst $gmerrors] 0] vg_error [lindex [worst $vgerrors] 0] points $points
}

# A fit whose worst error is past a limit is refused
proc gorvik::extract::judge {fit} {
    variable limits
    set gm [dict get $fit gm_error]
    set vg [dict get $fit vg_error]
    set problems {}
    if {abs($gm) > [dict get $limits gm]} {
        lappend problems [format "worst gm/ID error %.2f %% is past %g %%" $gm [dict get $limits gm]]
    }
    if {abs($vg) > [dict get $limits vg]} {
        lappend problems [format "worst gate voltage error %.2f mV is past %g mV" [expr {1e3 * $vg}] [expr {1e3 * [dict get $limits vg]}]]
    }
    if {[llength $problems]} {
        error "fit refused: [join $problems {, }]"
    }
    return $fit
}

# LINEAR REGION
# The method of the thesis: gm/ID at VDS = phi_t/2, its weak-inversion value
# taken as the median over the plateau window, and VT0 where gm/ID falls to
# the share that linearconstants gives, with ID there a known share of IS.
proc gorvik::extract::linear {vg id gm phit} {
    variable plateau
    variable plateauleast
    lassign $plateau low high
    set count [llength $vg]
    if {[llength $id] != $count || [llength $gm] != $count} {
        error "linear sweep has unequal columns"
    }
    set values {}
    set top -1
    set index 0
    foreach i $id g $gm {
        if {$i >= $low && $i <= $high && $g > 0} {
            lappend values [expr {$g / $i}]
            set top $index
        }
        incr index
    }
    if {[llength $values] < $plateauleast} {
        error "linear sweep has [llength $values] points between [format %g $low] and [format %g $high] A, at least $plateauleast are needed"
    }
    set weak [median $values]
    set spread [expr {100.0 * ([tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]) / $weak}]
    set constants [gorvik::acm::linearconstants]
    set target [expr {[dict get $constants ratio] * $weak}]
    for {set k [expr {$top + 1}]} {$k < $count} {incr k} {
        set i1 [lindex $id $k]
        set i0 [lindex $id $k-1]
        if {$i1 <= 0 || $i0 <= 0} continue
        set r1 [expr {[lindex $gm $k] / $i1}]
        set r0 [expr {[lindex $gm $k-1] / $i0}]
        if {$r0 >= $target && $r1 < $target} {
            set share [expr {($r0 - $target) / ($r0 - $r1)}]
            set vt0 [expr {[lindex $vg $k-1] + $share * ([lindex $vg $k] - [lindex $vg $k-1])}]
            set current [expr {exp(log($i0) + $share * (log($i1) - log($i0)))}]
            return [dict create vt0 $vt0 is [expr {$current / [dict get $constants current]}] \
                n [expr {1.0 / ($phit * $weak)}] spread $spread]
        }
    }
    error "linear sweep never falls to [format %.3f [dict get $constants ratio]] of its weak-inversion gm/ID"
}

# GDS TABLE
# gds/ID and gms/ID at each tabulated VDS, from a drain sweep at the gate
# voltage of one level, ID taken at that VDS
proc gorvik::extract::drain {vd columns} {
    variable vds
    set gdsid {}
    set gmsid {}
    set id [dict get $columns id]
    set gm [dict get $columns gm]
    set gmbs [dict get $columns gmbs]
    set gds [dict get $columns gds]
    foreach v $vds {
        set current [interpolate $vd $id $v]
        if {!($current > 0)} {
            error "drain sweep carries no current at VDS = $v V"
        }
        set output [interpolate $vd $gds $v]
        set source [expr {[interpolate $vd $gm $v] + [interpolate $vd $gmbs $v] + $output}]
        lappend gdsid [format %.4g [expr {$output / $current}]]
        lappend gmsid [format %.4g [expr {$source / $current}]]
    }
    list $gdsid $gmsid
}

# DECK
# Each device twice: one for the sweeps, and one with the drain and source
# areas of the netlists on sources of its own for the capacitance step, so
# that the sweeps' figures do not move with the junctions
proc gorvik::extract::deck {corner devices lengths widths} {
    set lines [list "* gorvik extract [dict get $corner name]"]
    lappend lines {*}[gorvik::spice::models $corner [modelfiles $corner]]
    lappend lines ".options abstol=1e-15" ".temp [dict get $corner temp]"
    lappend lines "vg g 0 0" "vd d 0 dc 1 ac 1" "egp gp 0 g 0 -1" "edp dp 0 d 0 -1"
    foreach device $devices {
        set side [side $device]
        foreach length $lengths {
            foreach width $widths {
                set tag [tag $device $length $width]
                lappend lines "vs_$tag d$tag d$side 0" "vo_$tag g$tag g$side 0" \
                    "$tag d$tag g$tag 0 0 [model $device] w=$width l=$length nf=1" \
                    "vcs_$tag dc$tag d$side 0" "vco_$tag gc$tag g$side 0" \
                    "${tag}_c dc$tag gc$tag 0 0 [model $device] w=$width l=$length nf=1 [gorvik::cells::geometry $width]"
            }
        }
    }
    lappend lines .end
    join $lines \n
}

proc gorvik::extract::modelfiles {corner} {
    set process [dict get $corner process]
    set res [dict get $corner res]
    set cap [dict get $corner cap]
    set res [expr {$res eq "typ" ? "nom" : $res}]
    set cap [expr {$cap eq "typ" ? "nom" : $cap}]
    list parameters_fet_$process parameters_res_$res parameters_cap_$cap models_global models_fet
}

# DRIVER
# Step 0 runs the gate sweeps, step 1 fits every device and runs the drain
# sweeps at the fitted levels, step 2 builds the gds table and runs one AC
# point with every device at the capacitance level, step 3 reads each
# device's gate-drain and drain-bulk capacitance from it and starts an
# operating point at each charge level, and step 4 reads BSIM4's charge
# matrix of every device at each.
proc gorvik::extract::driver {key corner devices lengths widths step output} {
    variable results
    variable gatestep
    variable drainstep
    variable levels
    variable capacitance
    variable charges
    variable matrix
    set phit [gorvik::acm::phit [dict get $corner temp]]
    set all {}
    foreach device $devices {
        foreach length $lengths {
            foreach width $widths {
                lappend all {*}[vectors $device $length $width]
            }
        }
    }
    switch -- $step {
        0 {
            return [list "set wr_singlescale" "set wr_vecnames" "save [join $all]" \
                "dc vg 0 1.8 $gatestep" "wrdata saturation.txt [join $all]" \
                "alter vd dc=[format %.6f [expr {$phit / 2.0}]]" \
                "dc vg 0 1.8 $gatestep" "wrdata linear.txt [join $all]"]
        }
        1 {
            set saturation [gorvik::spice::table saturation.txt]
            set linear [gorvik::spice::table linear.txt]
            set commands [list "alter vg dc=0"]
            set gates [lmap level $levels {list}]
            set chargegates [lmap level $charges {list}]
            set vg [lmap v [dict get $saturation v-sweep] {expr {abs($v)}}]
            foreach device $devices {
                set sign [sign $device]
                foreach length $lengths {
                    foreach width $widths {
                        set where "$device L=$length W=$width at [dict get $corner name]"
                        set columns [columns $saturation $device $length $width saturation.txt]
                        if {[catch {
                            set fit [judge [fit $vg [dict get $columns id] [dict get $columns gm] [dict get $columns gmbs] $phit]]
                            set lin [columns $linear $device $length $width linear.txt]
                            set thesis [linear $vg [dict get $lin id] [dict get $lin gm] $phit]
                        } message]} {
                            error "$where: $message"
                        }
                        set results($key,$device,$length,$width) [list $fit $thesis]
                        set index 0
                        foreach level $levels {
                            set gate [gateat $vg [dict get $columns id] [expr {$level * [dict get $fit is]}]]
                            lset gates $index end+1 "alter vo_[tag $device $length $width] dc=[format %.6f [expr {$sign * $gate}]]"
                            incr index
                        }
                        set index 0
                        foreach level $charges {
                            if {[catch {gateat $vg [dict get $columns id] [expr {$level * [dict get $fit is]}]} gate]} {
                                error "$where, charge level $level: $gate"
                            }
                            lset chargegates $index end+1 "alter vco_[tag $device $length $width] dc=[format %.6f [expr {$sign * $gate}]]"
                            incr index
                        }
                    }
                }
            }
            set results($key,gates) $gates
            set results($key,chargegates) $chargegates
            set index 0
            foreach level $levels {
                lappend commands {*}[lindex $gates $index] "dc vd 0 1.8 $drainstep" "wrdata drain$index.txt [join $all]"
                incr index
            }
            return $commands
        }
        2 {
            set index 0
            foreach level $levels {
                set data [gorvik::spice::table drain$index.txt]
                set vd [dict get $data v-sweep]
                foreach device $devices {
                    foreach length $lengths {
                        foreach width $widths {
                            set columns [columns $data $device $length $width drain$index.txt]
                            if {[catch {drain $vd $columns} table]} {
                                error "$device L=$length W=$width at [dict get $corner name], level $level: $table"
                            }
                            lappend results($key,$device,$length,$width) $table
                        }
                    }
                }
                incr index
            }
            set index [lsearch -real -exact $levels [dict get $capacitance level]]
            set commands [list {*}[string map {"alter vo_" "alter vco_"} [lindex $results($key,gates) $index]] "alter vd dc=[dict get $capacitance vds]" "save all" \
                "ac lin 1 [dict get $capacitance frequency] [dict get $capacitance frequency]"]
            foreach device $devices {
                foreach length $lengths {
                    foreach width $widths {
                        set tag [tag $device $length $width]
                        lappend commands "print imag(i(vco_$tag)) imag(i(vcs_$tag))"
                    }
                }
            }
            return $commands
        }
        3 {
            set omega [expr {2.0 * acos(-1) * [dict get $capacitance frequency]}]
            set printed {}
            foreach line [split $output \n] {
                if {[regexp {^\s*imag\(i\((vc[os]_\S+)\)\)\s+=\s+(\S+)\s*$} $line -> name value]} {
                    dict set printed [string tolower $name] $value
                }
            }
            foreach device $devices {
                foreach length $lengths {
                    foreach width $widths {
                        set tag [tag $device $length $width]
                        set where "$device L=$length W=$width at [dict get $corner name]"
                        foreach side {o s} {
                            if {![dict exists $printed vc${side}_$tag]} {
                                error "$where: the capacitance step printed no current for vc${side}_$tag"
                            }
                            set word [dict get $printed vc${side}_$tag]
                            if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
                                error "$where: the capacitance step printed '$word' for vc${side}_$tag, not a number"
                            }
                        }
                        # The drain's source feeds Cgd and Cdb, and the gate's
                        # returns Cgd's current, so the two flow in opposite senses
                        set gate [dict get $printed vco_$tag]
                        set drain [dict get $printed vcs_$tag]
                        if {!($gate * $drain < 0)} {
                            error "$where: the capacitance step's gate and drain currents ([format %.4g $gate] and [format %.4g $drain] A) do not flow in opposite senses"
                        }
                        set cgd [expr {abs($gate) / $omega}]
                        set cdb [expr {abs($drain) / $omega - $cgd}]
                        if {!($cgd > 0) || !($cdb > 0)} {
                            error "$where: the capacitance step gives Cgd [format %.3g $cgd] F and Cdb [format %.3g $cdb] F, not both positive"
                        }
                        lappend results($key,$device,$length,$width) [list $cgd $cdb]
                    }
                }
            }
            set commands {}
            set index 0
            foreach level $charges {
                lappend commands {*}[lindex $results($key,chargegates) $index] op "echo charge level $index"
                foreach device $devices {
                    foreach length $lengths {
                        foreach width $widths {
                            foreach name $matrix {
                                lappend commands "print [chargevector $device $length $width $name]"
                            }
                        }
                    }
                }
                incr index
            }
            return $commands
        }
        4 {
            set found [dict create]
            set index -1
            foreach line [split $output \n] {
                if {[regexp {^charge level (\d+)\s*$} $line -> index]} continue
                if {[regexp {^\s*(@m\.\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
                    if {$index < 0} {
                        error "the charge step printed $name before its first level"
                    }
                    dict set found $index [string tolower $name] $value
                }
            }
            foreach device $devices {
                foreach length $lengths {
                    foreach width $widths {
                        set where "$device L=$length W=$width at [dict get $corner name]"
                        set rows {}
                        set index 0
                        foreach level $charges {
                            set row {}
                            foreach name $matrix {
                                set vector [string tolower [chargevector $device $length $width $name]]
                                if {![dict exists $found $index $vector]} {
                                    error "$where: the charge step printed no $name at level $level"
                                }
                                set word [dict get $found $index $vector]
                                if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
                                    error "$where: the charge step printed '$word' for $name at level $level, not a number"
                                }
                                lappend row [format %.4g $word]
                            }
                            if {!([lindex $row 0] > 0)} {
                                error "$where: the charge step gives Cgg [lindex $row 0] F at level $level, not positive"
                            }
                            lappend rows $row
                            incr index
                        }
                        lappend results($key,$device,$length,$width) $rows
                    }
                }
            }
            return done
        }
    }
    error "extraction has no step $step"
}

# One entry of BSIM4's charge matrix of the capacitance step's device
proc gorvik::extract::chargevector {device length width name} {
    return "@m.[tag $device $length $width]_c.m[model $device]\[$name\]"
}

# ENTRY
proc gorvik::extract::entry {fit thesis tables capacitances charges length width} {
    set area [expr {double($length) / $width}]
    set gdsid [lmap table $tables {lindex $table 0}]
    set gmsid [lmap table $tables {lindex $table 1}]
    dict create \
        n [format %.4f [dict get $fit n]] \
        isq [format %.4g [expr {[dict get $fit is] * $area}]] \
        vt0 [format %.4f [dict get $fit vt0]] \
        nb [format %.4f [dict get $fit nb]] \
        nb_spread [format %.2f [dict get $fit nb_spread]] \
        gm_error [format %.2f [dict get $fit gm_error]] \
        vg_error [format %.2f [expr {1e3 * [dict get $fit vg_error]}]] \
        points [dict get $fit points] \
        n_linear [format %.4f [dict get $thesis n]] \
        vt0_linear [format %.4f [dict get $thesis vt0]] \
        isq_linear [format %.4g [expr {[dict get $thesis is] * $area}]] \
        plateau_spread [format %.2f [dict get $thesis spread]] \
        cgd [format %.4g [lindex $capacitances 0]] cdb [format %.4g [lindex $capacitances 1]] \
        gds_id $gdsid gms_id $gmsid charge $charges
}

# RUN
# Returns the table as a dict. The corners are dicts as gorvik::limits::corners
# gives them; every corner is one ngspice process.
proc gorvik::extract::run {corners folder {devicelist {}} {lengthlist {}} {widthlist {}}} {
    variable devices
    variable lengths
    variable widths
    variable results
    variable window
    variable levels
    variable vds
    variable limits
    variable charges
    foreach {name all} [list devicelist $devices lengthlist $lengths widthlist $widths] {
        if {![llength [set $name]]} {
            set $name $all
        }
    }
    foreach device $devicelist {
        if {$device ni $devices} {
            error "unknown device $device, known: [join $devices {, }]"
        }
    }
    foreach length $lengthlist {
        if {$length ni $lengths} {
            error "unknown length $length um, known: [join $lengths {, }]"
        }
    }
    foreach width $widthlist {
        if {$width ni $widths} {
            error "unknown finger width $width um, known: [join $widths {, }]"
        }
    }

    array unset results
    set jobs {}
    set key 0
    foreach corner $corners {
        incr key
        lappend jobs [dict create folder [file join $folder [dict get $corner name]] \
            deck [deck $corner $devicelist $lengthlist $widthlist] \
            driver [list gorvik::extract::driver $key $corner $devicelist $lengthlist $widthlist]]
    }
    gorvik::spice::run $jobs gorvik::extract::progress

    set entries {}
    set key 0
    foreach corner $corners {
        incr key
        foreach device $devicelist {
            foreach length $lengthlist {
                foreach width $widthlist {
                    lassign $results($key,$device,$length,$width) fit thesis
                    set tables [lrange $results($key,$device,$length,$width) 2 end-2]
                    dict set entries [list $device $length $width [dict get $corner name]] \
                        [entry $fit $thesis $tables [lindex $results($key,$device,$length,$width) end-1] \
                            [lindex $results($key,$device,$length,$width) end] $length $width]
                }
            }
        }
    }
    set cornerlist {}
    foreach corner $corners {
        dict set cornerlist [dict get $corner name] [dict remove $corner name]
    }
    dict create kit $::gorvik::kit window $window limits $limits levels $levels vds $vds \
        charges $charges corners $cornerlist entries $entries
}

proc gorvik::extract::progress {folder done total} {
    puts "extract: [file tail $folder] done ($done of $total)"
    flush stdout
}

# WRITE
proc gorvik::extract::write {table path} {
    set lines [list \
        "# Generated by bin/gorvik extract (lib/gorvik/extract.tcl) from the $::gorvik::kit models through ngspice; not edited by hand." \
        "# Keyed by device, length (um), finger width (um) and corner. isq in A, vt0 in V, errors in % and mV." \
        "# gds_id and gms_id in 1/V, a row a level of the levels list, a column a VDS of the vds list." \
        "# cgd and cdb in F a finger: gate to drain and drain to bulk at level [dict get $::gorvik::extract::capacitance level] and VDS [dict get $::gorvik::extract::capacitance vds] V, drain and source areas as the netlists draw them." \
        "# charge in F a finger: BSIM4's dQj/dVk ([join $::gorvik::extract::matrix {, }]) at VDS [dict get $::gorvik::extract::capacitance vds] V, a row a level of the charges list."]
    foreach key {kit window limits levels vds charges} {
        lappend lines [list $key [dict get $table $key]]
    }
    lappend lines "corners \{"
    dict for {name corner} [dict get $table corners] {
        lappend lines "    [list $name $corner]"
    }
    lappend lines "\}" "entries \{"
    dict for {key entry} [dict get $table entries] {
        lappend lines "    [list $key $entry]"
    }
    lappend lines "\}"
    gorvik::writefile $path [join $lines \n]
}

proc gorvik::cmd::extract args {
    set options [gorvik::options {
        limits signoff/busdrv.limits.toml
        out build/devices/sky130_acm.tcl
        corners {}
        devices {}
        lengths {}
        widths {}
        kit sky130A
    } $args]
    if {[dict get $options kit] ne $::gorvik::kit} {
        error "kit [dict get $options kit] is not supported, only $::gorvik::kit is extracted"
    }
    set corners [gorvik::limits::corners [file join $::gorvik::root [dict get $options limits]]]
    set chosen [dict get $options corners]
    if {[llength $chosen]} {
        set names [lmap corner $corners {dict get $corner name}]
        foreach name $chosen {
            if {$name ni $names} {
                error "unknown corner $name, known: [join $names {, }]"
            }
        }
        set corners [lmap corner $corners {
            if {[dict get $corner name] ni $chosen} continue
            set corner
        }]
    }
    set start [clock milliseconds]
    set table [gorvik::extract::run $corners [file join $::gorvik::root build run extract] \
        [dict get $options devices] [dict get $options lengths] [dict get $options widths]]
    set out [file join $::gorvik::root [dict get $options out]]
    gorvik::extract::write $table $out
    puts [format "extract: %d entries of %d corners written to %s in %.1f s" \
        [dict size [dict get $table entries]] [llength $corners] [dict get $options out] \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
}
