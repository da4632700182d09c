namespace eval gorvik::figures {
    variable band 1e-3                   ;# settling band, share of the step (0.1 %)
    variable slewing {0.2 0.8}           ;# shares of the step between which the slew rate is read
    variable levels {0.15 0.25 0.35 0.45 0.55 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35 1.45 1.55 1.65}  ;# output levels of benches/classab.sp, V
}

# LOOP GAIN
# Middlebrook's loop gain T = (Tv Ti - 1)/(Tv + Ti + 2) from the voltage
# injection's Tv and the current injection's Ti, each a list of {f re im}
# on the same frequencies
proc gorvik::figures::middlebrook {voltage current} {
    if {[llength $voltage] != [llength $current]} {
        error "the voltage injection has [llength $voltage] points and the current injection [llength $current]"
    }
    lmap v $voltage i $current {
        lassign $v f vre vim
        lassign $i g ire iim
        if {abs($f - $g) > 1e-6 * abs($f)} {
            error "the two injections differ in frequency ($f against $g Hz)"
        }
        set tv [list $vre $vim]
        set ti [list $ire $iim]
        set numerator [gorvik::model::cdifference [gorvik::model::cproduct $tv $ti] {1.0 0.0}]
        set denominator [gorvik::model::csum [gorvik::model::csum $tv $ti] {2.0 0.0}]
        list $f {*}[gorvik::model::cquotient $numerator $denominator]
    }
}

# Every 0 dB crossing of a tabulated loop gain, a list of {f re im} with
# the frequency rising, the phase unwrapped from the lowest frequency. The
# crossover and margin are interpolated on log f between the two points
# around each crossing. Returns the least phase margin (pm) and the
# crossing it sits at (crossover), the lowest crossing (first), every
# crossing as {f margin} (all), their count (crossings), and the gain
# margin (gm) where the phase first reaches -180, Inf where it never does.
proc gorvik::figures::crossing {points} {
    if {[llength $points] < 2} {
        error "a loop gain needs two points at least"
    }
    set previous {}
    set crossings {}
    set margin Inf
    foreach point $points {
        if {[llength $point] != 3} {
            error "a loop gain's point is {f re im}, not '$point'"
        }
        lassign $point f re im
        foreach value $point {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "a loop gain's point holds '$value', not a number"
            }
        }
        set magnitude [expr {hypot($re, $im)}]
        if {$magnitude == 0} {
            error "the loop gain is zero at $f Hz"
        }
        set phase [expr {atan2($im, $re) * 180.0 / acos(-1)}]
        if {[llength $previous]} {
            lassign $previous f0 m0 p0
            if {!($f > $f0)} {
                error "the loop gain's frequencies do not rise at $f Hz"
            }
            set phase [gorvik::classab::unwrap $phase $p0]
            if {($m0 - 1.0) * ($magnitude - 1.0) < 0 || ($magnitude == 1.0 && $m0 != 1.0)} {
                set t [expr {log($m0) / (log($m0) - log($magnitude))}]
                set at [expr {exp(log($f0) + $t * (log($f) - log($f0)))}]
                lappend crossings [list $at [expr {180.0 + $p0 + $t * ($phase - $p0)}]]
            }
            if {$margin == Inf && $p0 > -180.0 && $phase <= -180.0} {
                set t [expr {(-180.0 - $p0) / ($phase - $p0)}]
                set margin [expr {-20.0 * (log10($m0) + $t * (log10($magnitude) - log10($m0)))}]
            }
        } else {
            if {$f <= 0} {
                error "the loop gain's lowest frequency is $f Hz"
            }
            set phase [gorvik::classab::unwrap $phase 0.0]
        }
        set previous [list $f $magnitude $phase]
    }
    if {![llength $crossings]} {
        error "the loop gain never crosses 0 dB between [lindex $points 0 0] and [lindex $points end 0] Hz"
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    dict create crossover [lindex $worst 0] pm [lindex $worst 1] first [lindex $crossings 0 0] \
        all $crossings gm $margin crossings [llength $crossings]
}

# The least of one figure over several states, a dict of state to a dict
# of figures: returns the state and its value; the first state named wins
# a tie. Inf counts as greater than every number.
proc gorvik::figures::least {states key} {
    if {![dict size $states]} {
        error "no state to pick the least $key from"
    }
    set best {}
    dict for {state figures} $states {
        if {![dict exists $figures $key]} {
            error "state $state has no figure $key"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value] || $value != $value} {
            error "state $state gives $key '$value', not a number"
        }
        if {![llength $best] || $value < [lindex $best 1]} {
            set best [list $state $value]
        }
    }
    return $best
}

# STEPS
# Checks a waveform: two lists of numbers of one length, at least two
# points, time never falling
proc gorvik::figures::waveform {times values} {
    if {[llength $times] != [llength $values]} {
        error "the waveform has [llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        error "the waveform has [llength $times] points, a step needs two at least"
    }
    set previous -Inf
    foreach t $times v $values {
        foreach value [list $t $v] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "the waveform holds '$value', not a number"
            }
        }
        if {$t < $previous} {
            error "the waveform's time falls from $previous to $t s"
        }
        set previous $t
    }
}

# The settling time of a step that starts at start and ends at final: the
# time from start until the waveform last leaves the band of share times
# the step's size around final (interpolated on the band's edge), 0 when
# it never leaves it. A waveform that is outside the band at its last
# point has not settled, and is an error.
proc gorvik::figures::settling {times values start initial final {share {}}} {
    variable band
    if {$share eq ""} {
        set share $band
    }
    waveform $times $values
    set width [expr {$share * abs($final - $initial)}]
    if {!($width > 0)} {
        error "a step from $initial to $final has no settling band"
    }
    if {$start < [lindex $times 0] || $start >= [lindex $times end]} {
        error "the step at $start s lies outside the waveform's [lindex $times 0] to [lindex $times end] s"
    }
    if {abs([lindex $values end] - $final) > $width} {
        error [format "the step at %g s never settles: at %g s it is %.4g V from its final %.6g V, the band is %.4g V" \
            $start [lindex $times end] [expr {[lindex $values end] - $final}] $final $width]
    }
    set settled $start
    set previous {}
    foreach t $times v $values {
        if {$t < $start} continue
        set error [expr {abs($v - $final)}]
        if {[llength $previous]} {
            lassign $previous t0 e0
            if {$e0 > $width && $error <= $width} {
                set settled [expr {$t0 + ($t - $t0) * ($e0 - $width) / ($e0 - $error)}]
            }
        } elseif {$error > $width} {
            set settled $t
        }
        set previous [list $t $error]
    }
    expr {$settled - $start}
}

# The first time at or after start at which the waveform reaches a level,
# interpolated between the two points around it
proc gorvik::figures::reaches {times values start level} {
    set previous {}
    foreach t $times v $values {
        if {[llength $previous] && $t >= $start} {
            lassign $previous t0 v0
            if {($v0 - $level) * ($v - $level) <= 0 && $v0 != $v} {
                set at [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
                if {$at >= $start} {
                    return $at
                }
            }
        }
        set previous [list $t $v]
    }
    error [format "the waveform never reaches %.6g V after %g s" $level $start]
}

# The slew rate of a step in V/s: the change between the two shares of the
# step over the time between their first crossings
proc gorvik::figures::slew {times values start initial final} {
    variable slewing
    waveform $times $values
    lassign $slewing low high
    set from [reaches $times $values $start [expr {$initial + $low * ($final - $initial)}]]
    set to [reaches $times $values $from [expr {$initial + $high * ($final - $initial)}]]
    if {!($to > $from)} {
        error "the step at $start s jumps from [expr {100 * $low}] to [expr {100 * $high}] % of its size in no time"
    }
    expr {($high - $low) * abs($final - $initial) / ($to - $from)}
}

# The overshoot of a step in percent of its size: how far the waveform
# goes past final after start, in the step's direction (negative when it
# never reaches final)
proc gorvik::figures::overshoot {times values start initial final} {
    waveform $times $values
    set sense [expr {$final > $initial ? 1.0 : -1.0}]
    set peak -Inf
    foreach t $times v $values {
        if {$t < $start} continue
        set peak [expr {max($peak, $sense * ($v - $final))}]
    }
    if {$peak == -Inf} {
        error "the waveform has no point after $start s"
    }
    expr {100.0 * $peak / abs($final - $initial)}
}

# The edges of a stepped input: each time it crosses halfway between its
# least and greatest value, as {start before after}, where start is the
# last time before the crossing at which the input still sat at its old
# level (within a thousandth of the step), and before and after are the
# levels on each side (the least or the greatest)
proc gorvik::figures::edges {times values} {
    waveform $times $values
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    if {!($high - $low > 1e-6)} {
        error "the input never steps"
    }
    set middle [expr {($low + $high) / 2.0}]
    set still [expr {1e-3 * ($high - $low)}]
    set result {}
    set start [lindex $times 0]
    set previous {}
    foreach t $times v $values {
        if {[llength $previous]} {
            lassign $previous t0 v0
            if {($v0 - $middle) * ($v - $middle) < 0 || ($v == $middle && $v0 != $middle)} {
                set before [expr {$v0 < $middle ? $low : $high}]
                lappend result [list $start $before [expr {$v0 < $middle ? $high : $low}]]
            }
        }
        if {abs($v - $low) <= $still || abs($v - $high) <= $still} {
            set start $t
        }
        set previous [list $t $v]
    }
    return $result
}

# The level of a DC transfer at an input level, interpolated, from two
# lists; an input outside the transfer's range is an error
proc gorvik::figures::transfer {inputs outputs level} {
    waveform [lsort -real $inputs] $outputs
    set points [lsort -real -index 0 [lmap x $inputs y $outputs {list $x $y}]]
    set tolerance [expr {1e-9 * max(1.0, abs($level))}]
    set previous {}
    foreach point $points {
        lassign $point x y
        if {abs($x - $level) <= $tolerance} {
            return $y
        }
        if {[llength $previous]} {
            lassign $previous x0 y0
            if {$level > $x0 && $level < $x} {
                return [expr {$y0 + ($y - $y0) * ($level - $x0) / ($x - $x0)}]
            }
        }
        set previous $point
    }
    error "the DC transfer covers inputs [lindex $points 0 0] to [lindex $points end 0] V, not $level V"
}

# BENCHES
# Each reads the data files of one run folder and returns its figures as
# a list of name and value

# A response as a list of {f re im} points from a data file's columns
proc gorvik::figures::points {data re im} {
    foreach name [list frequency $re $im] {
        if {![dict exists $data $name]} {
            error "the AC data have no column $name"
        }
    }
    lmap f [dict get $data frequency] x [dict get $data $re] y [dict get $data $im] {list $f $x $y}
}

# A response from a data file of Middlebrook's injection: three columns,
# the frequency and a vector's real and imaginary parts (NAME_re, NAME_im)
proc gorvik::figures::response {folder name} {
    set path [file join $folder $name]
    set data [gorvik::spice::table $path]
    set names [lsort [dict keys $data]]
    if {[llength $names] != 3 || [lindex $names 0] ne "frequency" || ![regexp {^(.+)_im$} [lindex $names 1] -> stem]
            || [lindex $names 2] ne "${stem}_re"} {
        error "ngspice data file $path holds [join $names {, }], not the frequency and one vector's _re and _im"
    }
    points $data ${stem}_re ${stem}_im
}

proc gorvik::figures::loopgain {folder stem} {
    middlebrook [response $folder ${stem}_v.txt] [response $folder ${stem}_i.txt]
}

# loop: the main loop in unity-gain feedback
proc gorvik::figures::loop {folder} {
    set t [loopgain $folder loop]
    set result [crossing $t]
    lassign [lindex $t 0] f re im
    list gain_db [expr {20.0 * log10(hypot($re, $im))}] \
        gbw_mhz [expr {[dict get $result first] * 1e-6}] \
        pm_deg [dict get $result pm] \
        crossings [dict get $result crossings] \
        gm_db [dict get $result gm] \
        worst_mhz [expr {[dict get $result crossover] * 1e-6}]
}

# classab: the class AB loop at rest and at each output level; the least
# crossover, phase margin and gain margin over all states, the states
# where the least margins lie (the output level in V, 0.9 for rest), and
# each state's margin
proc gorvik::figures::classab {folder} {
    variable levels
    set states {}
    foreach state [concat rest $levels] {
        if {[catch {crossing [loopgain $folder classab_$state]} result]} {
            error "class AB loop at [expr {$state eq "rest" ? "rest" : "$state V"}]: $result"
        }
        dict set states $state $result
    }
    lassign [least $states crossover] -> ugf
    lassign [least $states pm] pmstate pm
    lassign [least $states gm] gmstate gm
    list classab_ugf_mhz [expr {$ugf * 1e-6}] classab_pm_deg $pm classab_gm_db $gm \
        classab_pm_at_v [expr {$pmstate eq "rest" ? 0.9 : $pmstate}] \
        classab_gm_at_v [expr {$gmstate eq "rest" ? 0.9 : $gmstate}] \
        classab_crossings [tcl::mathfunc::max {*}[lmap {state figures} $states {dict get $figures crossings}]] \
        {*}[concat {*}[lmap {state figures} $states {
            list classab_pm_[string map {. p} $state]_deg [dict get $figures pm]
        }]]
}

# settle: the inverting amplifier's two 1 V edges and the follower's
# 10 mV step. t_ns is the larger of the two edges' settling times. Returns
# the figures and the failures: an edge that never settles gives no
# settling time and no t_ns, and its failure is returned beside the other
# figures, so that they are still printed.
proc gorvik::figures::settle {folder} {
    set path [file join $folder settle_tran.txt]
    set tran [gorvik::spice::table $path]
    foreach name {time step_in step_out imn imp isupply small_in small_out} {
        set $name [gorvik::spice::column $tran $path $name]
    }
    foreach {file input output column} {settle_dc.txt dcin dcout step_out settle_dc_small.txt smallin smallout small_out} {
        set data [gorvik::spice::table [file join $folder $file]]
        set $input [gorvik::spice::column $data $file v-sweep]
        set $output [gorvik::spice::column $data $file $column]
    }
    set edges [edges $time $step_in]
    if {[llength $edges] != 2} {
        error "the inverting amplifier's input steps [llength $edges] times, the bench needs two"
    }
    set result {}
    set failures {}
    set times {}
    set ends [concat [lmap edge [lrange $edges 1 end] {lindex $edge 0}] [lindex $time end]]
    foreach edge $edges end $ends {
        lassign $edge start before after
        set initial [transfer $dcin $dcout $before]
        set final [transfer $dcin $dcout $after]
        set name [expr {$final > $initial ? "rise" : "fall"}]
        set t {}
        set v {}
        foreach moment $time value $step_out {
            if {$moment <= $end} {
                lappend t $moment
                lappend v $value
            }
        }
        if {[catch {settling $t $v $start $initial $final} settled]} {
            lappend failures "$name: $settled"
        } else {
            lappend times $settled
            lappend result t_${name}_ns [expr {$settled * 1e9}]
        }
        lappend result sr_${name}_v_us [expr {[slew $t $v $start $initial $final] * 1e-6}]
        foreach current {imn imp} {
            set values [lmap moment $time i [set $current] {expr {$moment >= $start && $moment <= $end ? $i : [continue]}}]
            lappend result ${current}_${name}_ua [expr {[tcl::mathfunc::min {*}$values] * 1e6}]
        }
    }
    if {![llength $failures]} {
        set result [concat [list t_ns [expr {[tcl::mathfunc::max {*}$times] * 1e9}]] $result]
    }
    lappend result isupply_peak_ua [expr {[tcl::mathfunc::max {*}$isupply] * 1e6}]
    set edges [edges $time $small_in]
    if {[llength $edges] != 1} {
        error "the follower's input steps [llength $edges] times, the bench needs one"
    }
    lassign [lindex $edges 0] start before after
    lappend result overshoot_pct [overshoot $time $small_out $start \
        [transfer $smallin $smallout $before] [transfer $smallin $smallout $after]]
    list $result $failures
}

# COMMAND
# gorvik figures -bench NAME ?-dir FOLDER?: prints a bench's figures as
# "name = value", from the run folder that signoff gives in SIGNOFF_DIR
proc gorvik::cmd::figures args {
    set options [gorvik::options [dict create bench "" dir [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]] $args {bench dir}]
    set bench [dict get $options bench]
    if {$bench ni {loop classab settle}} {
        error "no bench '$bench', known: loop, classab, settle"
    }
    set folder [dict get $options dir]
    if {![file isdirectory $folder]} {
        error "run folder $folder is missing"
    }
    set result [gorvik::figures::$bench $folder]
    set failures {}
    if {$bench eq "settle"} {
        lassign $result result failures
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
    if {[llength $failures]} {
        error [join $failures "; "]
    }
}
