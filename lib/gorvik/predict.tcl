namespace eval gorvik::predict {
    variable corner tt_27
    # Limits of the prediction check: percent, dB or degrees
    variable limits {gm 20 gds 20 charge 20 vdssat 25 gain 3 first 40 second 30 nearest 30 pm 10 loop_gm 2 classab_crossover 30 classab_pm 10 psrr 3}
    variable held $::gorvik::opcheck::signal
    variable stacks $::gorvik::opcheck::stacks
    # The bias network's units and feeds, saturated at the VDS that the
    # generators' levels leave them. The series devices are left out,
    # because the model takes each chain as one device and ngspice reports
    # one device of it.
    variable bias {M1N M3N MA5N M1P M3P MA5P M6P MS1A MS1B MS2A MS2B}
    variable compared [concat $held $stacks $bias]  ;# devices of the gm and gds rows
    variable check 10.0                  ;# gms/gds of the VDSsat rows
    variable sweep {start 0.01 stop 1.2 step 0.005}
    variable ac {points 40 start 1 stop 1e9}  ;# the loop bench's density
    variable psrr 1e5                    ;# Hz
    variable states $::gorvik::opcheck::states
    variable results
}

# BENCH
# Six copies of busdrv at one corner: the follower opened above DC (1 MH,
# 1 F) with AC on INP, the follower with Middlebrook's probe in its feedback
# path as the loop bench has it, the follower with AC on VDD, and the class
# AB loop's probe at rest as the follower and at full sink and full source
# as the inverting amplifier at the swing rows' levels
proc gorvik::predict::deck {table corner conditions targets ports netlist} {
    set vdd [dict get $table corners $corner vdd]
    set common [dict get $conditions common]
    set lines [gorvik::bench::copy open $conditions $targets $ports $vdd [dict create open 1 inp "dc $common ac 1"]]
    lappend lines {*}[gorvik::bench::copy main $conditions $targets $ports $vdd [dict create loop 1]]
    lappend lines {*}[gorvik::bench::copy psrr $conditions $targets $ports $vdd [dict create supply "dc $vdd ac 1"]]
    lappend lines {*}[gorvik::bench::states $conditions $targets $ports $vdd [dict get $conditions swing] {probe 1}]
    gorvik::bench::deck "gorvik predict at $corner" [dict merge [dict get $table corners $corner] [dict create name $corner]] \
        $lines $netlist
}

# The operating-point parameters read of a device: BSIM4's dQg/dVs and
# dQd/dVs as well for a held device
proc gorvik::predict::parameters {name} {
    variable held
    concat {id gm gds gmbs vgs vds vbs} [expr {$name in $held ? {cgs cds} : {}}]
}

# Every operating-point vector of the devices of the model, on the open copy
proc gorvik::predict::vectors {sizes} {
    variable compared
    set result {}
    foreach name $compared {
        foreach parameter [parameters $name] {
            lappend result [gorvik::opcheck::vector open $name [dict get $sizes $name] $parameter]
        }
    }
    return $result
}

# The AC commands: the open loop and the supply on one run, the probes'
# voltage injection saved, their current injection on a second run and
# Middlebrook's combination T = (Tv Ti - 1)/(Tv + Ti + 2), with Tv = -v(so)/v(si)
# and Ti the current into the SO side over that into SI for the class AB
# loop, and the same with OUT and INN for the main loop
proc gorvik::predict::accommands {} {
    variable ac
    variable states
    set run "ac dec [dict get $ac points] [dict get $ac start] [dict get $ac stop]"
    set commands [list $run "let open_re = real(v(out_open))" "let open_im = imag(v(out_open))" \
        "let psrr_re = real(v(out_psrr))" "let psrr_im = imag(v(out_psrr))" \
        "wrdata open.txt open_re open_im psrr_re psrr_im" "let tv_main = -v(out_main)/v(inn_main)" \
        "alter @vloop_main\[acmag\] = 0" "alter @iloop_main\[acmag\] = 1"]
    foreach state $states {
        lappend commands "let tv_$state = -v(so_$state)/v(si_$state)" \
            "alter @vinj_$state\[acmag\] = 0" "alter @iinj_$state\[acmag\] = 1"
    }
    lappend commands $run "let tv = ac1.tv_main" "let ti = i(vloop_main)/(1 - i(vloop_main))" \
        "let t_main = (tv*ti - 1)/(tv + ti + 2)" "let t_main_re = real(t_main)" "let t_main_im = imag(t_main)"
    set columns {t_main_re t_main_im}
    foreach state $states {
        lappend commands "let tv = ac1.tv_$state" "let ti = i(vinj_$state)/(1 - i(vinj_$state))" \
            "let t_$state = (tv*ti - 1)/(tv + ti + 2)" "let t_${state}_re = real(t_$state)" "let t_${state}_im = imag(t_$state)"
        lappend columns t_${state}_re t_${state}_im
    }
    lappend commands "wrdata loop.txt [join $columns]"
}

# The isolated devices of the VDSsat rows, one finger each at its own
# operating VG, VS and VB, the drain swept from VS by vsweep (below VS for
# the pfet), with the models of the corner
proc gorvik::predict::sweepdeck {corner sizes measured} {
    variable held
    set lines [list "* gorvik predict drain sweeps at [dict get $corner name]" {*}[gorvik::spice::models $corner all] \
        ".temp [dict get $corner temp]" "vsweep sweep 0 0"]
    foreach name $held {
        set device [dict get $sizes $name]
        set tag [string tolower $name]
        dict with measured $name {}
        set sign [gorvik::extract::sign [dict get $device device]]
        lappend lines "vb_$tag b_$tag 0 [format %.6f $vb]" "vg_$tag g_$tag 0 [format %.6f $vg]" "vs_$tag s_$tag 0 [format %.6f $vs]" \
            "ed_$tag d_$tag s_$tag sweep 0 $sign" \
            "x$tag d_$tag g_$tag s_$tag b_$tag [gorvik::extract::model [dict get $device device]] w=[dict get $device width] l=[dict get $device length] nf=1 [gorvik::cells::geometry [dict get $device width]]"
    }
    lappend lines .end
    join $lines \n
}

# A figure of a device in the drain sweeps
proc gorvik::predict::sweepvector {name device parameter} {
    return "@m.x[string tolower $name].m[gorvik::extract::model [dict get $device device]]\[$parameter\]"
}

proc gorvik::predict::sweepvectors {sizes} {
    variable held
    set result {}
    foreach name $held {
        foreach parameter {gm gmbs gds} {
            lappend result [sweepvector $name [dict get $sizes $name] $parameter]
        }
    }
    return $result
}

# Step 0: the operating point, its vectors and both AC runs; step 1: the
# drain sweeps in a second circuit of the same process; step 2 reads them
proc gorvik::predict::driver {table corner sizes netlist step output} {
    variable results
    variable sweep
    set vectors [vectors $sizes]
    switch -- $step {
        0 {
            set commands {op}
            for {set k 0} {$k < [llength $vectors]} {incr k 14} {
                lappend commands "print [join [lrange $vectors $k [expr {$k + 13}]]]"
            }
            return [list "set wr_singlescale" "set wr_vecnames" {*}$commands {*}[accommands]]
        }
        1 {
            set values [gorvik::opcheck::printed $output $vectors "the operating point at [dict get $corner name]"]
            dict set results op [measure $values $sizes [dict get $corner vdd]]
            dict set results open [gorvik::spice::table open.txt]
            dict set results loop [gorvik::spice::table loop.txt]
            gorvik::writefile sweep.cir [sweepdeck $corner $sizes [dict get $results op]]
            return [list "source sweep.cir" "save [join [sweepvectors $sizes]]" \
                "dc vsweep [dict get $sweep start] [dict get $sweep stop] [dict get $sweep step]" \
                "wrdata sweep.txt [join [sweepvectors $sizes]]"]
        }
        2 {
            dict set results sweep [gorvik::spice::table sweep.txt]
            return done
        }
    }
    error "the prediction check has no step $step"
}

# MEASURED FIGURES
# Per device: the whole device's gm, gds and gms (gm + gmbs + gds in
# magnitude, a finger's times the fingers) and its terminal voltages, and
# for a held device its dQg/dVs and dQd/dVs, signs kept
proc gorvik::predict::measure {values sizes vdd} {
    variable compared
    variable held
    set result {}
    foreach name $compared {
        set device [dict get $sizes $name]
        set count [expr {[dict get $device fingers] * [dict get $device parallel]}]
        foreach parameter [parameters $name] {
            set $parameter [dict get $values [string tolower [gorvik::opcheck::vector open $name $device $parameter]]]
        }
        # Terminal voltages against ground, the bulk at its rail; ngspice
        # prints the pfet's VGS and VBS times its polarity, -1
        set sign [gorvik::extract::sign [dict get $device device]]
        set vb [expr {[dict get $device bulk] in {vdd vddo} ? $vdd : 0.0}]
        set vs [expr {$vb - $sign * $vbs}]
        dict set result $name [dict create id [expr {abs($id) * $count}] gm [expr {abs($gm) * $count}] \
            gds [expr {abs($gds) * $count}] gms [expr {(abs($gm) + abs($gmbs) + abs($gds)) * $count}] \
            vb $vb vs $vs vg [expr {$vs + $sign * $vgs}] vds [expr {abs($vds)}]]
        if {$name in $held} {
            dict set result $name cgs [expr {$cgs * $count}]
            dict set result $name cds [expr {$cds * $count}]
        }
    }
    return $result
}

# VDS at which a drain sweep's gms/gds first reaches the check gain,
# interpolated; a sweep that never reaches it is an error
proc gorvik::predict::saturation {vd gm gmbs gds check} {
    set last {}
    foreach v $vd m $gm b $gmbs d $gds {
        if {!(abs($d) > 0)} {
            error "the drain sweep has gds = $d at VDS = $v"
        }
        set ratio [expr {(abs($m) + abs($b) + abs($d)) / abs($d)}]
        if {[llength $last] && [lindex $last 1] < $check && $ratio >= $check} {
            lassign $last v0 r0
            return [expr {$v0 + ($check - $r0) * ($v - $v0) / ($ratio - $r0)}]
        }
        set last [list $v $ratio]
    }
    error "the drain sweep's gms/gds never reaches $check"
}

# RESPONSES
# The open copy's loop gain with the pole pair of its opening taken out.
# The copy measures H = v(out)/v(inp) = A/(1 + A b), where b = 1/(1 - w^2 L C)
# is the share of OUT that the choke and capacitor return to INN, so the
# open loop is A = H/(1 - H b). At 1 MH and 1 F the pair sits at 0.16 mHz
# and moves the gain at 1 Hz by about 0.01 dB.
proc gorvik::predict::opened {points} {
    set inductance [dict get $::gorvik::bench::opening inductance]
    set capacitance [dict get $::gorvik::bench::opening capacitance]
    lmap point $points {
        lassign $point f re im
        set w [expr {2.0 * acos(-1) * $f}]
        set b [expr {1.0 / (1.0 - $w * $w * $inductance * $capacitance)}]
        set h [list $re $im]
        list $f {*}[gorvik::model::cquotient $h [gorvik::model::cdifference {1.0 0.0} [gorvik::model::cproduct $h [list $b 0.0]]]]
    }
}

# The model's response from one input to one node on a frequency list
proc gorvik::predict::modelled {network drive node frequencies} {
    lmap f $frequencies {
        list $f {*}[gorvik::model::transfer $network $drive $node $f]
    }
}

# The gain of a loop broken at an input, -v(node)/v(input), where node is
# the loop's return
proc gorvik::predict::returned {network input node frequencies} {
    lmap point [modelled $network [list $input 1] $node $frequencies] {
        lassign $point f re im
        list $f [expr {-$re}] [expr {-$im}]
    }
}

# Frequencies from start to stop at points a decade, as an .ac dec sweep
# lists them
proc gorvik::predict::grid {start stop points} {
    set steps [expr {round($points * log10($stop / $start))}]
    set frequencies {}
    for {set k 0} {$k <= $steps} {incr k} {
        lappend frequencies [expr {$start * pow(10.0, double($k) / $points)}]
    }
    return $frequencies
}

# The first pole of a tabulated open loop: where its magnitude falls 3 dB
# under the lowest frequency's
proc gorvik::predict::dominant {points} {
    set floor [expr {hypot([lindex $points 0 1], [lindex $points 0 2]) / sqrt(2.0)}]
    set previous {}
    foreach point $points {
        lassign $point f re im
        set magnitude [expr {hypot($re, $im)}]
        if {[llength $previous] && $magnitude <= $floor} {
            lassign $previous f0 m0
            set t [expr {log($m0 / $floor) / log($m0 / $magnitude)}]
            return [expr {exp(log($f0) + $t * (log($f) - log($f0)))}]
        }
        set previous [list $f $magnitude]
    }
    error "the open loop never falls 3 dB under its gain at [lindex $points 0 0] Hz"
}

# The poles above the first: the open loop over its first pole, 1/E fitted
# with 1 + a1 s + a2 s^2 by least squares from a quarter to four times the
# GBW. Returns the roots' magnitudes in Hz, least first (both the modulus
# of a complex pair).
proc gorvik::predict::upper {points first gbw} {
    set h0 [lrange [lindex $points 0] 1 2]
    set sw 0.0
    set sv 0.0
    set sww 0.0
    set su 0.0
    set used 0
    foreach point $points {
        lassign $point f re im
        if {$f < $gbw / 4.0 || $f > 4.0 * $gbw} continue
        set w [expr {2.0 * acos(-1) * $f}]
        set excess [gorvik::model::cquotient [gorvik::model::cproduct [list $re $im] [list 1.0 [expr {$f / $first}]]] $h0]
        lassign [gorvik::model::cquotient {1.0 0.0} $excess] u v
        set sv [expr {$sv + $v * $w}]
        set sw [expr {$sw + $w * $w}]
        set su [expr {$su + (1.0 - $u) * $w * $w}]
        set sww [expr {$sww + $w ** 4}]
        incr used
    }
    if {$used < 3} {
        error "the open loop has $used points from a quarter to four times the GBW, the fit needs 3"
    }
    set a1 [expr {$sv / $sw}]
    set a2 [expr {$su / $sww}]
    if {!($a1 > 0)} {
        error "the fit above the first pole has a1 = [format %.3g $a1], no pole in the left half plane"
    }
    set pi2 [expr {2.0 * acos(-1)}]
    if {abs($a2) < 1e-6 * $a1 * $a1} {
        return [list [expr {1.0 / $a1 / $pi2}] Inf]
    }
    set discriminant [expr {$a1 * $a1 - 4.0 * $a2}]
    if {$discriminant < 0} {
        set modulus [expr {1.0 / sqrt($a2) / $pi2}]
        return [list $modulus $modulus]
    }
    set roots [lmap sign {1 -1} {expr {abs((-$a1 + $sign * sqrt($discriminant)) / (2.0 * $a2)) / $pi2}}]
    lsort -real $roots
}

# COMPARISON
# One row: figure, device or node, predicted, measured, limit, unit and
# verdict. kind relative compares in percent of the prediction, absolute
# in the unit itself.
proc gorvik::predict::row {figure where predicted measured limit kind unit} {
    foreach {name value} [list predicted $predicted measured $measured] {
        if {![string is double -strict $value] || $value != $value} {
            error "$figure of $where: the $name value '$value' is not a number"
        }
    }
    switch -- $kind {
        relative {
            if {$predicted == 0} {
                error "$figure of $where: the prediction is zero, so no relative error"
            }
            set error [expr {100.0 * ($measured / $predicted - 1.0)}]
        }
        absolute {
            set error [expr {$measured - $predicted}]
        }
        default {
            error "no comparison '$kind', known: relative, absolute"
        }
    }
    set verdict [expr {$limit eq "-" ? "-" : (abs($error) <= $limit ? "pass" : "fail")}]
    dict create figure $figure where $where predicted $predicted measured $measured error $error \
        limit $limit kind $kind unit $unit verdict $verdict
}

# The main loop as the loop bench reads it, from the open follower's model:
# broken at INN with INP at AC ground, T = -v(out)/v(inn)
proc gorvik::predict::mainloop {open frequencies} {
    gorvik::figures::crossing [returned $open inn out $frequencies]
}

# THE PREDICTION
# Every figure of the model at the corner: the devices' gm, gds and VDSsat,
# the open loop (gain at 1 Hz, visible poles, GBW and phase margin) on the
# frequencies given, PSRR from VDD, and the class AB loop at each state
proc gorvik::predict::prediction {design corner frequencies} {
    variable held
    variable compared
    variable check
    variable states
    variable psrr
    set table [dict get $design table]
    set devices [gorvik::size::devices $design]
    set operating [dict get $design checks operating $corner rest]
    set point [gorvik::model::point $design $corner rest]
    set result {}
    foreach name $compared {
        dict set result devices $name [dict create gm [dict get $point $name gm] gds [dict get $point $name gds]]
    }
    foreach name $held {
        set figures [gorvik::size::figures $table [dict get $devices $name] $corner [dict get $operating $name id]]
        dict set result devices $name vdssat [gorvik::acm::vdssat [dict get $figures ifs] $check [dict get $figures phit]]
        dict set result devices $name cgs [dict get $point $name charge g s]
        dict set result devices $name cds [dict get $point $name charge d s]
    }

    set open [gorvik::model::full $design $corner rest open]
    set response [modelled $open {inp 1} out $frequencies]
    set poles [gorvik::model::poles $open {inp 1} out]
    set visible [gorvik::model::visible $poles]
    if {[llength $visible] < 2} {
        error "the model's open loop has [llength $visible] visible poles, the check needs two"
    }
    set loop [gorvik::figures::crossing $response]
    dict set result gain [expr {20.0 * log10(hypot([lindex $response 0 1], [lindex $response 0 2]))}]
    dict set result poles $poles
    dict set result first [lindex $visible 0]
    dict set result second [lindex $visible 1]
    dict set result nearest [gorvik::model::nearest $visible [dict get $loop crossover]]
    dict set result loop $loop
    dict set result response $response
    dict set result fit [upper $response [dominant $response] [dict get $loop crossover]]
    dict set result mainloop [mainloop $open $frequencies]

    set follower [gorvik::model::full $design $corner rest follower]
    dict set result psrr [expr {-20.0 * log10([gorvik::model::cabs [gorvik::model::transfer $follower {vdd 1} out $psrr]])}]
    foreach state $states {
        set configuration [expr {$state eq "rest" ? "follower" : "inverting"}]
        dict set result classab $state [gorvik::figures::crossing \
            [gorvik::classab::probed $design $corner $state $configuration $frequencies]]
    }

    set four [gorvik::model::four $design $corner rest]
    dict set result four [dict create gain [expr {20.0 * log10([gorvik::model::cabs [gorvik::model::transfer $four {inp 1} out 1.0]])}] \
        poles [gorvik::model::ordered [gorvik::model::poles $four {inp 1} out]] \
        loop [gorvik::figures::crossing [modelled $four {inp 1} out $frequencies]]]
    return $result
}

# The rows of the check from the prediction and the measured results
proc gorvik::predict::compare {predicted measured sizes} {
    variable held
    variable compared
    variable limits
    variable check
    variable sweep
    variable states
    variable psrr
    set rows {}
    set op [dict get $measured op]
    foreach name $compared {
        foreach figure {gm gds} {
            lappend rows [row $figure $name [dict get $predicted devices $name $figure] [dict get $op $name $figure] \
                [dict get $limits $figure] relative S]
        }
    }
    foreach name $held {
        foreach figure {cgs cds} {
            lappend rows [row $figure $name [dict get $predicted devices $name $figure] [dict get $op $name $figure] \
                [dict get $limits charge] relative F]
        }
    }
    set data [dict get $measured sweep]
    if {![dict exists $data v-sweep]} {
        error "the drain sweeps have no sweep column"
    }
    set vd [dict get $data v-sweep]
    foreach name $held {
        set columns [lmap parameter {gm gmbs gds} {
            gorvik::spice::column $data sweep.txt [sweepvector $name [dict get $sizes $name] $parameter]
        }]
        if {[catch {saturation $vd {*}$columns $check} vdssat]} {
            error "$name: $vdssat"
        }
        lappend rows [row vdssat $name [dict get $predicted devices $name vdssat] $vdssat [dict get $limits vdssat] relative V]
    }

    set open [opened [gorvik::figures::points [dict get $measured open] open_re open_im]]
    set first [dominant $open]
    set loop [gorvik::figures::crossing $open]
    lassign [upper $open $first [dict get $loop crossover]] second third
    set nearest [expr {abs(log($second / [dict get $loop crossover])) <= abs(log($third / [dict get $loop crossover])) ? $second : $third}]
    lappend rows [row gain open_loop [dict get $predicted gain] [expr {20.0 * log10(hypot([lindex $open 0 1], [lindex $open 0 2]))}] \
        [dict get $limits gain] absolute dB]
    lappend rows [row first_pole [dict get $predicted first node] [dict get $predicted first frequency] $first [dict get $limits first] relative Hz]
    lappend rows [row second_pole [dict get $predicted second node] [dict get $predicted second frequency] $second [dict get $limits second] relative Hz]
    lappend rows [row nearest_pole [dict get $predicted nearest node] [dict get $predicted nearest frequency] $nearest [dict get $limits nearest] relative Hz]
    lappend rows [row gbw open_loop [dict get $predicted loop crossover] [dict get $loop crossover] - relative Hz]
    lappend rows [row pm open_loop [dict get $predicted loop pm] [dict get $loop pm] [dict get $limits pm] absolute deg]
    set main [gorvik::figures::crossing [gorvik::figures::points [dict get $measured loop] t_main_re t_main_im]]
    lappend rows [row loop_gm main [dict get $predicted mainloop gm] [dict get $main gm] [dict get $limits loop_gm] absolute dB]

    set supply [gorvik::figures::points [dict get $measured open] psrr_re psrr_im]
    set index -1
    foreach point $supply {
        incr index
        if {abs([lindex $point 0] / $psrr - 1.0) < 1e-3} break
    }
    if {abs([lindex $supply $index 0] / $psrr - 1.0) >= 1e-3} {
        error "the AC data have no point at [format %g $psrr] Hz"
    }
    lappend rows [row psrr_vdd_100k out [dict get $predicted psrr] [expr {-20.0 * log10(hypot([lindex $supply $index 1], [lindex $supply $index 2]))}] \
        [dict get $limits psrr] absolute dB]

    set probes [dict get $measured loop]
    foreach state $states {
        set measured [gorvik::figures::crossing [gorvik::figures::points $probes t_${state}_re t_${state}_im]]
        lappend rows [row classab_crossover $state [dict get $predicted classab $state crossover] [dict get $measured crossover] \
            [dict get $limits classab_crossover] relative Hz]
        lappend rows [row classab_pm $state [dict get $predicted classab $state pm] [dict get $measured pm] \
            [dict get $limits classab_pm] absolute deg]
    }
    return $rows
}

# REPORT
proc gorvik::predict::table {rows} {
    set lines [list [join {figure where predicted measured error limit unit verdict} \t]]
    foreach row $rows {
        dict with row {
            set scale [expr {$unit eq "Hz" ? 1e-6 : ($unit eq "S" ? 1e6 : ($unit eq "V" ? 1e3 : ($unit eq "F" ? 1e15 : 1.0)))}]
            set shown [expr {$unit eq "Hz" ? "MHz" : ($unit eq "S" ? "uS" : ($unit eq "V" ? "mV" : ($unit eq "F" ? "fF" : $unit)))}]
            lappend lines [join [list $figure $where [format %.5g [expr {$predicted * $scale}]] [format %.5g [expr {$measured * $scale}]] \
                [format [expr {$kind eq "relative" ? "%+.1f%%" : "%+.2f"}] $error] \
                [expr {$limit eq "-" ? "-" : ($kind eq "relative" ? "$limit%" : $limit)}] $shown $verdict] \t]
        }
    }
    join $lines \n
}

# The model's own figures beside the check: the visible poles with the
# nodes that set them, the four-node matrix's gain and poles, and the fit
# of the model's own response by the method the measured side uses
proc gorvik::predict::notes {predicted} {
    set lines {}
    foreach pole [gorvik::model::ordered [dict get $predicted poles]] {
        lassign [dict get $pole pole] re im
        lappend lines [format "model pole %.4g MHz at %s (share %.2f, weight %.3g, %s)" [expr {[dict get $pole frequency] * 1e-6}] \
            [dict get $pole node] [dict get $pole share] [dict get $pole weight] \
            [expr {$im == 0 ? "real" : [format "pair, damping %.2f" [expr {-$re / hypot($re, $im)}]]}]]
    }
    set four [dict get $predicted four]
    lappend lines [format "four-node matrix: gain %.2f dB, GBW %.4g MHz, PM %.1f degrees, poles %s" [dict get $four gain] \
        [expr {[dict get $four loop crossover] * 1e-6}] [dict get $four loop pm] \
        [join [lmap pole [dict get $four poles] {format "%.4g MHz at %s" [expr {[dict get $pole frequency] * 1e-6}] [dict get $pole node]}] ", "]]
    lappend lines [format "the fit above the first pole applied to the model's own response: %s MHz" \
        [join [lmap f [dict get $predicted fit] {format %.4g [expr {$f * 1e-6}]}] " and "]]
    return $lines
}

# RUN
proc gorvik::predict::run {table design sizes netlist ports folder} {
    variable results
    variable corner
    variable held
    set conditions [dict get $design conditions]
    set targets [dict get $design targets]
    set description [dict merge [dict get $table corners $corner] [dict create name $corner]]
    set results {}
    gorvik::spice::run [list [dict create folder $folder deck [deck $table $corner $conditions $targets $ports $netlist] \
        driver [list gorvik::predict::driver $table $description $sizes $netlist]]]
    foreach key {op open loop sweep} {
        if {![dict exists $results $key]} {
            error "the ngspice run at $corner gave no $key figures"
        }
    }
    set frequencies [lmap point [gorvik::figures::points [dict get $results open] open_re open_im] {lindex $point 0}]
    set predicted [prediction $design $corner $frequencies]
    set lines [notes $predicted]
    foreach name $held {
        lappend lines [format "VDS of %s predicted %.4f V, ngspice %.4f V" $name \
            [expr {abs([dict get $design checks operating $corner rest $name vds])}] [dict get $results op $name vds]]
    }
    dict create rows [compare $predicted $results $sizes] notes $lines predicted $predicted
}

# COMMAND
proc gorvik::cmd::predict args {
    set start [clock microseconds]
    set inputs [gorvik::opcheck::inputs [gorvik::options $gorvik::opcheck::defaults $args]]
    dict with inputs {}
    foreach key {sizes netlist out} {
        set $key [dict get $paths $key]
    }
    set sizes [dict get [gorvik::size::parse [gorvik::readfile $sizes "sizes file"]] devices]
    set design [gorvik::size::design $table $targets $conditions $rows]
    set result [gorvik::predict::run $table $design $sizes $netlist $ports \
        [file join $::gorvik::root build run predict]]
    set rows [dict get $result rows]
    set failed [lmap row $rows {expr {[dict get $row verdict] eq "fail" ? $row : [continue]}}]
    set lines [dict get $result notes]
    foreach row $failed {
        dict with row {
            lappend lines [format "miss: %s of %s predicted %.5g, measured %.5g (%s against %s)" $figure $where $predicted $measured \
                [format [expr {$kind eq "relative" ? "%+.1f %%" : "%+.2f $unit"}] $error] \
                [expr {$kind eq "relative" ? "$limit %" : "$limit $unit"}]]
        }
    }
    gorvik::writefiles [list [file join $out predict.tsv] [file join $out predict.txt]] \
        [list [gorvik::predict::table $rows] [join $lines \n]]
    foreach line $lines {
        puts "predict: $line"
    }
    set held [llength [lmap row $rows {expr {[dict get $row verdict] eq "pass" ? 1 : [continue]}}]]
    puts "predict: wrote [file join $out predict.tsv] and [file join $out predict.txt]"
    puts [format "predict: %d rows hold and %d fail of %d at %s; wall time %.1f s" $held [llength $failed] \
        [llength $rows] $::gorvik::predict::corner [expr {([clock microseconds] - $start) * 1e-6}]]
    if {[llength $failed]} {
        error "[llength $failed] rows of the prediction check fail"
    }
}
