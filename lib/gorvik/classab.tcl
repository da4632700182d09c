namespace eval gorvik::classab {
    variable states {rest sink source}   ;# output states the network is chosen over
    variable sweep {points 40 start 1e4 stop 1e9}  ;# AC sweep of benches/classab.sp, points a decade
}

# LOOP GAIN
# First estimate of the loop through line S, broken at SI: M9 and M10 move
# X and Y together, the senses pass that to the selector's diodes, whose
# stacks return it into the diode at S and the lag-lead network at SO.
# Returns the loop gain at frequency f (Hz) as a complex {re im} pair.
proc gorvik::classab::loop {parts f} {
    set w [expr {2.0 * acos(-1) * $f}]
    set gm9 [dict get $parts gm9]
    set gs [dict get $parts gs]
    set cs [dict get $parts cs]
    set resistance [dict get $parts resistance]
    set capacitance [dict get $parts capacitance]

    # Admittance at S: the diode, its capacitance and the network
    set yre $gs
    set yim [expr {$w * $cs}]
    if {$capacitance > 0} {
        set xc [expr {-1.0 / ($w * $capacitance)}]
        set d [expr {$resistance * $resistance + $xc * $xc}]
        set yre [expr {$yre + $resistance / $d}]
        set yim [expr {$yim - $xc / $d}]
    }

    # Each side: its node impedance, with CC1's return at X below G's pole,
    # times the sense filter's pole, the selector diode's pole and the
    # sense's share
    set tre 0.0
    set tim 0.0
    foreach side {x y} {
        set node [dict get $parts nodes $side]
        set r [dict get $node r]
        set are [expr {1.0 / $r}]
        set aim [expr {$w * [dict get $node c]}]
        set miller [dict get $node miller]
        if {$miller > 0} {
            set gmd [dict get $node gmd]
            set bim [expr {$w * [dict get $node cg]}]
            set num [expr {$w * $miller * [dict get $node gmi]}]
            set d [expr {$gmd * $gmd + $bim * $bim}]
            set are [expr {$are + $num * $bim / $d}]
            set aim [expr {$aim + $num * $gmd / $d}]
        }
        set pim [expr {$w * [dict get $node cd] / [dict get $node gd]}]
        set fim [expr {$w * [dict get $node rf] * [dict get $node cf]}]
        # 1 / ((are + j aim) (1 + j pim) (1 + j fim))
        set dre [expr {$are - $aim * $pim}]
        set dim [expr {$aim + $are * $pim}]
        set dre2 [expr {$dre - $dim * $fim}]
        set dim [expr {$dim + $dre * $fim}]
        set dre $dre2
        set d [expr {$dre * $dre + $dim * $dim}]
        set k [expr {[dict get $node gsense] * [dict get $node beta]}]
        set tre [expr {$tre + $k * $dre / $d}]
        set tim [expr {$tim - $k * $dim / $d}]
    }
    set d [expr {$yre * $yre + $yim * $yim}]
    list [expr {$gm9 * ($tre * $yre + $tim * $yim) / $d}] [expr {$gm9 * ($tim * $yre - $tre * $yim) / $d}]
}

# Every 0 dB crossing of a loop gain, a command taking the frequency, on a
# log grid from 10 kHz to 10 GHz with each crossing then bisected: the least
# phase margin over the crossings and the crossing it sits at, the count of
# crossings, and the gain margin where the phase, unwrapped from low
# frequency, first reaches -180
proc gorvik::classab::crossing {command} {
    set points 10                        ;# a decade
    set last {}
    set crossings {}
    set gainmargin Inf
    for {set k 0} {$k <= 6 * $points} {incr k} {
        set f [expr {1e4 * pow(10.0, double($k) / $points)}]
        lassign [response $command $f] magnitude phase
        if {[llength $last]} {
            lassign $last f0 m0 p0
            set phase [unwrap $phase $p0]
            if {($m0 - 1.0) * ($magnitude - 1.0) <= 0 && $m0 != $magnitude} {
                set low $f0
                set high $f
                set above [expr {$m0 > 1.0}]
                for {set step 0} {$step < 12} {incr step} {
                    set middle [expr {sqrt($low * $high)}]
                    if {([lindex [response $command $middle] 0] > 1.0) == $above} {
                        set low $middle
                    } else {
                        set high $middle
                    }
                }
                set middle [expr {sqrt($low * $high)}]
                set at [unwrap [lindex [response $command $middle] 1] $p0]
                lappend crossings [list $middle [expr {180.0 + $at}]]
            }
            if {$gainmargin == Inf && $p0 > -180.0 && $phase <= -180.0} {
                set t [expr {(-180.0 - $p0) / ($phase - $p0)}]
                set gainmargin [expr {-20.0 * (log10($m0) + (log10($magnitude) - log10($m0)) * $t)}]
            }
        }
        set last [list $f $magnitude $phase]
    }
    if {![llength $crossings]} {
        error "the loop gain never crosses 0 dB between 10 kHz and 10 GHz"
    }
    set worst [lindex [lsort -real -index 1 $crossings] 0]
    dict create crossover [lindex $worst 0] pm [lindex $worst 1] gm $gainmargin crossings [llength $crossings]
}

# Magnitude and phase in degrees of a loop gain at f
proc gorvik::classab::response {command f} {
    lassign [{*}$command $f] re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# A phase moved by whole turns to lie within 180 degrees of the one before
proc gorvik::classab::unwrap {phase previous} {
    while {$phase - $previous > 180.0} {set phase [expr {$phase - 360.0}]}
    while {$previous - $phase > 180.0} {set phase [expr {$phase + 360.0}]}
    return $phase
}

# PARTS
# The loop's parts at a corner and one of the sizing's output states
proc gorvik::classab::parts {design corner state} {
    set figures [dict get $design stage state $corner $state]
    biased $design $corner [dict get $figures in] [dict get $figures ip]
}

# The loop's parts at a corner with MN carrying in and MP carrying ip, from
# the ACM figures and the first-estimate capacitances, without the network
proc gorvik::classab::biased {design corner in ip} {
    set table [dict get $design table]
    set targets [dict get $design targets]
    set checks [dict get $design stage]
    set devices [gorvik::size::devices $design]
    set current [dict get $design current]
    set fold [expr {[dict get $design fold] * $current}]
    set sense [dict get $targets output sense]
    set per [dict get $checks scale $corner current]
    set lp [expr {$ip / $sense / $per}]
    set ln [expr {$in / $sense / $per}]
    set step 1e-4
    set out [gorvik::selector::output split $lp $ln]
    set betap [expr {([gorvik::selector::output split [expr {$lp * (1 + $step)}] $ln] - $out) / ($lp * $step)}]
    set betan [expr {([gorvik::selector::output split $lp [expr {$ln * (1 + $step)}]] - $out) / ($ln * $step)}]
    set stack [expr {$out * $per}]
    set m9 [gorvik::size::figures $table [dict get $devices M9] $corner $fold]
    set ms [gorvik::size::figures $table [dict get $devices MS] $corner $stack]
    foreach name [dict keys $devices] {
        set c [gorvik::size::capacitance [dict get $devices $name]]
        set gate($name) [dict get $c gate]
        set drain($name) [dict get $c drain]
    }
    set rx [dict get $checks rx $corner]
    set unit [dict get $design selectorunit]
    set nodes {}
    foreach {side output cascode lower sensor sensed beta stackgates} [list \
            x MI M5 M7 MSI [expr {$ip / $sense}] $betap {SM3 SM1B SM2A} \
            y MN M6 M8 MSN [expr {$in / $sense}] $betan {SM4 SM1A SM2B}] {
        set c [expr {$gate($output) + $drain($cascode) + $drain($lower)}]
        set cd $drain($sensor)
        foreach name $stackgates {
            set cd [expr {$cd + $gate($name)}]
        }
        dict set nodes $side [dict create r $rx c $c \
            gsense [dict get [gorvik::size::figures $table [dict get $devices $sensor] $corner $sensed] gm] \
            gd [dict get [gorvik::size::figures $table $unit $corner $sensed] gm] cd $cd beta $beta miller 0.0 gmi 0.0 gmd 1.0 cg 0.0 \
            rf [dict get $design filter resistance] cf [expr {[dict get $design filter capacitance] + $gate($sensor)}]]
    }
    set mirror [dict get $targets output mirror]
    set cc1 [expr {[dict get $design cc1] * [dict get $design unitcap]}]
    dict set nodes x miller $cc1
    dict set nodes x gmi [dict get [gorvik::size::figures $table [dict get $devices MI] $corner [expr {$ip / $mirror}]] gm]
    dict set nodes x gmd [dict get [gorvik::size::figures $table [dict get $devices MD] $corner [expr {$ip / $mirror}]] gm]
    dict set nodes x cg [expr {$cc1 + $gate(MP) + $gate(MD) + $drain(MI)}]
    set cs [expr {$gate(M9) + $gate(M10) + $gate(MS) + $drain(MS) + $drain(SM2A) + $drain(SM2B)}]
    dict create gm9 [dict get $m9 gm] gs [dict get $ms gm] cs $cs nodes $nodes \
        resistance 0 capacitance 0 stack $stack
}

# The sense filter: MSN's gate fed from Y and MSI's from X through an
# xhigh_po resistor, with mim units from each sense gate to VSS. It keeps the
# swing that X and Y carry at the main loop's frequencies, which CC2 drives
# into Y at full source, out of the selector.
proc gorvik::classab::filter {design} {
    set sense [dict get $design targets sense]
    set drawn [gorvik::size::resistor [dict get $sense resistance]]
    set units [dict get $sense units]
    set c [expr {$units * [dict get $design unitcap]}]
    gorvik::size::say [format "sense filter: %.4g kOhm (%s, L %.3g um) and %d mim units (%.4g pF) at each sense gate, a pole at %.4g MHz with the plates alone" \
        [expr {[dict get $drawn resistance] * 1e-3}] [dict get $drawn model] [dict get $drawn length] $units [expr {$c * 1e12}] \
        [expr {1e-6 / (2.0 * acos(-1) * [dict get $drawn resistance] * $c)}]]
    dict set design filter [dict merge $drawn [dict create units $units capacitance $c]]
    return $design
}

# OUTPUT LEVELS
# Output current of the inverting amplifier at an output level, into the
# load and the feedback resistor; positive where busdrv sources
proc gorvik::classab::output {conditions level} {
    expr {($level - [dict get $conditions return]) / [dict get $conditions resistance] \
        + ($level - [dict get $conditions common]) / $::gorvik::bench::feedback}
}

# MN's and MP's currents at an output current. The idle side carries the
# split selector's prediction, and the driving side that plus the output
# current, as the sizing's checks build full sink and full source.
proc gorvik::classab::currents {design corner current} {
    set checks [dict get $design stage]
    set idle [gorvik::size::predict [dict get $checks scale $corner ib] [dict get $checks iq $corner] [expr {abs($current)}]]
    if {$current >= 0} {
        set in [dict get $idle source]
        return [dict create in $in ip [expr {$current + $in}]]
    }
    set ip [dict get $idle sink]
    dict create in [expr {abs($current) + $ip}] ip $ip
}

proc gorvik::classab::known {table corner} {
    set corners [dict keys [dict get $table corners]]
    if {$corner ni $corners} {
        error "no corner '$corner', known: [join $corners {, }]"
    }
}

# The design with a state "level V" added to its checks at a corner for
# each output level V given: MN's and MP's currents as at full sink and full
# source, and the operating point with the output at V
proc gorvik::classab::leveled {design corner levels} {
    set checks [dict get $design checks]
    set conditions [dict get $design conditions]
    set states {}
    foreach level $levels {
        set currents [currents $design $corner [output $conditions $level]]
        dict set states "level $level" [list [dict get $currents in] [dict get $currents ip] $level]
    }
    set point [gorvik::size::operating $design $corner [dict get $checks vds9 $corner] [dict get $checks vsd3 $corner] $states]
    dict for {key group} $point {
        dict set design checks $key $corner [dict merge [dict get $checks $key $corner] $group]
    }
    return $design
}

# THE FULL MODEL'S LOOP
# The class AB loop of the full model at a corner and one of the checks'
# states, with the probe between SO and SI, as {f re im} points at the
# frequencies given. The model gives SI to SO, which is minus the loop gain.
proc gorvik::classab::probed {design corner state configuration frequencies} {
    gorvik::predict::returned [gorvik::model::full $design $corner $state $configuration 1] si so $frequencies
}

# The loop's crossing at a state of the classab bench, rest or an output
# level, on the bench's frequencies: the follower at rest and the inverting
# amplifier at a level
proc gorvik::classab::modelled {design corner state} {
    variable sweep
    known [dict get $design table] $corner
    set frequencies [gorvik::predict::grid [dict get $sweep start] [dict get $sweep stop] [dict get $sweep points]]
    if {$state eq "rest"} {
        set points [probed $design $corner rest follower $frequencies]
    } elseif {$state in $::gorvik::figures::levels} {
        set points [probed [leveled $design $corner [list $state]] $corner "level $state" inverting $frequencies]
    } else {
        error "no state '$state' of the classab bench, known: rest, [join $::gorvik::figures::levels {, }]"
    }
    gorvik::figures::crossing $points
}

# Crossover, phase margin, gain margin and count of crossings of the full
# model's loop at rest and at each output level of the classab bench, by
# state name as the bench writes it
proc gorvik::classab::estimate {design corner} {
    known [dict get $design table] $corner
    set result {}
    foreach state [concat rest $::gorvik::figures::levels] {
        if {[catch {modelled $design $corner $state} figures]} {
            error "class AB estimate at $corner [expr {$state eq "rest" ? "rest" : "$state V"}]: $figures"
        }
        dict set result $state $figures
    }
    return $result
}

# NETWORK
# The lag-lead network at SO. The resistor sets the loop gain above the
# network's zero, so it places the crossover at a share of the selector
# diodes' pole at tt_27 at rest; the capacitor puts the zero at a share of
# the crossover. Candidates run from the smallest capacitor up, and the
# first that holds the margin at every corner and state is kept.
proc gorvik::classab::network {design} {
    variable states
    set targets [dict get $design targets]
    set classab [dict get $targets classab]
    set unit [dict get $design unitcap]
    set pi [expr {acos(-1)}]
    set all {}
    foreach corner [dict keys [dict get $design table corners]] {
        foreach state $states {
            dict set all $corner $state [parts $design $corner $state]
        }
    }
    set typical [dict get $all tt_27 rest]
    set pole [expr {[dict get $typical nodes x gd] / (2.0 * $pi * [dict get $typical nodes x cd])}]
    set bare [crossing [list gorvik::classab::loop $typical]]
    gorvik::size::say [format "class AB: without a network the loop crosses at %.4g MHz with %.3g degrees at tt_27 at rest; the selector's diodes sit at %.4g MHz" \
        [expr {[dict get $bare crossover] * 1e-6}] [dict get $bare pm] [expr {$pole * 1e-6}]]

    # A network that the targets give is drawn as it is, and the estimate
    # only prints its least margin over the corners and states
    if {[dict exists $classab network]} {
        set drawn [gorvik::size::resistor [dict get $classab network resistance]]
        set r [dict get $drawn resistance]
        set units [expr {max(1, round([dict get $classab network capacitance] / $unit))}]
        set worst {}
        set results {}
        dict for {corner group} $all {
            dict for {state parts} $group {
                set m [crossing [list gorvik::classab::loop [dict replace $parts resistance $r capacitance [expr {$units * $unit}]]]]
                dict set results $corner $state $m
                if {![llength $worst] || [dict get $m pm] < [lindex $worst 2]} {
                    set worst [list $corner $state [dict get $m pm] [dict get $m crossover] [dict get $m gm]]
                }
            }
        }
        lassign $worst corner state pm fc gm
        gorvik::size::say [format "class AB: RS %.4g kOhm (%s, L %.3g um), CS %d units (%.4g pF), as the targets give them: least margin by this estimate %.3g degrees at %s %s, crossing %.4g MHz, gain margin %.3g dB" \
            [expr {$r * 1e-3}] [dict get $drawn model] [dict get $drawn length] $units [expr {$units * $unit * 1e12}] \
            $pm $corner $state [expr {$fc * 1e-6}] $gm]
        dict set design network [dict merge $drawn [dict create resistance $r capacitance [expr {$units * $unit}] units $units]]
        dict set design classab $results
        return $design
    }

    set candidates {}
    foreach share [dict get $classab crossover] {
        set crossover [expr {$share * $pole}]
        set low 100.0
        set high 1e5
        for {set k 0} {$k < 12} {incr k} {
            set r [expr {sqrt($low * $high)}]
            set m [crossing [list gorvik::classab::loop [dict replace $typical resistance $r capacitance 1.0]]]
            if {[dict get $m crossover] > $crossover} {
                set high $r
            } else {
                set low $r
            }
        }
        if {[catch {gorvik::size::resistor $r} drawn]} {
            gorvik::size::say "class AB: crossover share $share skipped: $drawn"
            continue
        }
        set r [dict get $drawn resistance]
        foreach zero [dict get $classab zero] {
            set units [expr {int(ceil(1.0 / (2.0 * $pi * $r * $zero * $crossover * $unit)))}]
            lappend candidates [list $units $r $drawn $share $zero]
        }
    }
    set order {}
    dict for {corner group} $all {
        foreach state [dict keys $group] {
            lappend order [list $corner $state]
        }
    }
    foreach candidate [lsort -integer -index 0 $candidates] {
        lassign $candidate units r drawn share zero
        set worst {}
        set results {}
        foreach point $order {
            set parts [dict get $all {*}$point]
            set m [crossing [list gorvik::classab::loop [dict replace $parts resistance $r capacitance [expr {$units * $unit}]]]]
            dict set results {*}$point $m
            if {![llength $worst] || [dict get $m pm] < [lindex $worst 2]} {
                set worst [list {*}$point [dict get $m pm] [dict get $m crossover] [dict get $m gm]]
            }
            # A candidate that fails at one point is not run further
            if {[dict get $m pm] < [dict get $classab margin]} break
        }
        set order [list [lrange $worst 0 1] {*}[lsearch -all -inline -not -exact $order [lrange $worst 0 1]]]
        lassign $worst corner state pm fc gm
        set verdict [expr {$pm >= [dict get $classab margin] ? "holds, least margin" : "fails, margin"}]
        gorvik::size::say [format "class AB: RS %.4g kOhm (%s, L %.3g um), CS %d units (%.4g pF), crossover share %g, zero share %g: %s %.3g degrees at %s %s, crossing %.4g MHz, gain margin %.3g dB" \
            [expr {$r * 1e-3}] [dict get $drawn model] [dict get $drawn length] $units [expr {$units * $unit * 1e12}] $share $zero \
            $verdict $pm $corner $state [expr {$fc * 1e-6}] $gm]
        dict set design network [dict merge $drawn [dict create resistance $r capacitance [expr {$units * $unit}] units $units]]
        dict set design classab $results
        if {$pm >= [dict get $classab margin]} {
            return $design
        }
    }
    gorvik::size::say "class AB: no candidate holds [dict get $classab margin] degrees; the largest capacitor tried is kept"
    return $design
}

# COMMAND
proc gorvik::cmd::classab args {
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        targets spec/busdrv.tcl
        limits signoff/busdrv.limits.toml
        corner tt_27
    } $args]
    set root $::gorvik::root
    set path [file join $root [dict get $options limits]]
    set rows [gorvik::size::rows [gorvik::limits::read $path] $path]
    set conditions [gorvik::size::conditions $path]
    set targets [gorvik::size::targets [file join $root [dict get $options targets]]]
    gorvik::size::goals $targets $rows
    set table [gorvik::acm::load [file join $root [dict get $options table]]]
    set corner [dict get $options corner]
    gorvik::classab::known $table $corner
    set design [gorvik::size::design $table $targets $conditions $rows]
    set network [dict get $design network]
    puts [format "classab: full model at %s with RS %.4g kOhm and CS %d units (%.4g pF)" $corner \
        [expr {[dict get $network resistance] * 1e-3}] [dict get $network units] [expr {[dict get $network capacitance] * 1e12}]]
    dict for {state figures} [gorvik::classab::estimate $design $corner] {
        puts [format "classab: %-6s crossover %7.3f MHz, phase margin %6.1f deg, gain margin %5.1f dB, crossings %d" \
            [expr {$state eq "rest" ? "rest" : "$state V"}] [expr {[dict get $figures crossover] * 1e-6}] \
            [dict get $figures pm] [dict get $figures gm] [dict get $figures crossings]]
    }
}
