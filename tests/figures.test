package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test figures.[pid]]
file mkdir $scratch

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# A loop gain point {f re im} from a magnitude and a phase in degrees
proc polar {f magnitude phase} {
    set angle [expr {$phase * acos(-1) / 180.0}]
    list $f [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# MIDDLEBROOK
test figures-1.1 {a current injection of 1e15 leaves T = Tv} -body {
    lassign [lindex [gorvik::figures::middlebrook {{1e3 3.0 4.0}} {{1e3 1e15 0.0}}] 0] f re im
    list $f [within $re 3.0 1e-9] [within $im 4.0 1e-9]
} -result {1e3 1 1}

# Tv = 2j and Ti = 2: (4j - 1)/(4 + 2j) = 0.2 + 0.9j
test figures-1.2 {Tv = 2j and Ti = 2 give T = 0.2 + 0.9j} -body {
    lassign [lindex [gorvik::figures::middlebrook {{1e6 0.0 2.0}} {{1e6 2.0 0.0}}] 0] f re im
    list [within $re 0.2 1e-12] [within $im 0.9 1e-12]
} -result {1 1}

test figures-1.3 {Tv = Ti = 1 give T = 0 at each of two frequencies} -body {
    lmap point [gorvik::figures::middlebrook {{1e3 1.0 0.0} {1e4 1.0 0.0}} {{1e3 1.0 0.0} {1e4 1.0 0.0}}] {
        lassign $point f re im
        list $f [within $re 0.0 1e-12] [within $im 0.0 1e-12]
    }
} -result {{1e3 1 1} {1e4 1 1}}

refused figures-1.4 {injections of unequal lengths} {
    gorvik::figures::middlebrook {{1e3 1.0 0.0} {1e4 1.0 0.0}} {{1e3 1.0 0.0}}
} {the voltage injection has 2 points and the current injection 1}

refused figures-1.5 {injections on unequal frequencies} {
    gorvik::figures::middlebrook {{1e3 1.0 0.0}} {{1.1e3 1.0 0.0}}
} {the two injections differ in frequency (1e3 against 1.1e3 Hz)}

# CROSSING
# From 10 at -90 degrees to 0.1 at -150 over a decade: on log f the
# crossing lies halfway, at 10^6.5 Hz, where the phase is -120
test figures-2.1 {one crossing: crossover, margin, count and no gain margin by hand} -body {
    set loop [gorvik::figures::crossing [list [polar 1e6 10.0 -90.0] [polar 1e7 0.1 -150.0]]]
    list [within [dict get $loop crossover] [expr {10.0 ** 6.5}] 1e-3] [within [dict get $loop pm] 60.0 1e-9] \
        [within [dict get $loop first] [expr {10.0 ** 6.5}] 1e-3] [dict get $loop crossings] [dict get $loop gm] \
        [llength [dict get $loop all]]
} -result {1 1 1 1 Inf 1}

# Magnitudes 2, 0.5, 2, 0.5 on 1, 2, 4 and 8 MHz cross at sqrt(2), sqrt(8)
# and sqrt(32) MHz; the phases give margins of 90, 60 and 30 or 30, 60 and 90
foreach {number phases margins least at} {
    1 {-90 -90 -150 -150} {90 60 30} 30 32
    2 {-150 -150 -90 -90} {30 60 90} 30 2
} {
    test figures-2.[expr {1 + $number}] "three crossings with margins $margins: the least and the lowest crossing" -body {
        set points [lmap f {1e6 2e6 4e6 8e6} m {2.0 0.5 2.0 0.5} p $phases {polar $f $m $p}]
        set loop [gorvik::figures::crossing $points]
        list [within [dict get $loop pm] $least 1e-9] [within [dict get $loop crossover] [expr {sqrt($at) * 1e6}] 1e-3] \
            [within [dict get $loop first] [expr {sqrt(2.0) * 1e6}] 1e-3] [dict get $loop crossings] \
            [lmap crossing [dict get $loop all] {format %.0f [lindex $crossing 1]}]
    } -result [list 1 1 1 3 $margins]
}

foreach {number phases margins least at} {
    1 {-60 -60 -120} {120 90} 90 8
    2 {-120 -120 -60} {60 90} 60 2
} {
    test figures-2.[expr {3 + $number}] "two crossings with margins $margins: the least and the lowest crossing" -body {
        set points [lmap f {1e6 2e6 4e6} m {2.0 0.5 2.0} p $phases {polar $f $m $p}]
        set loop [gorvik::figures::crossing $points]
        list [within [dict get $loop pm] $least 1e-9] [within [dict get $loop crossover] [expr {sqrt($at) * 1e6}] 1e-3] \
            [within [dict get $loop first] [expr {sqrt(2.0) * 1e6}] 1e-3] [dict get $loop crossings]
    } -result {1 1 1 2}
}

# A point at exactly 0 dB on the way down is one crossing, not two
test figures-2.6 {a loop gain through 0 dB at a sample point counts one crossing} -body {
    set loop [gorvik::figures::crossing {{1e6 0.0 -2.0} {2e6 0.0 -1.0} {4e6 0.0 -0.5}}]
    list [dict get $loop crossings] [within [dict get $loop crossover] 2e6 1e-3] [within [dict get $loop pm] 90.0 1e-9]
} -result {1 1 1}

# The phase passes -180 halfway between 0.1 at -150 and 0.01 at -210 on
# log f, where the gain is 10^-1.5: a margin of 30 dB. The third point's
# atan2 phase of +150 is unwrapped to -210.
test figures-2.7 {gain margin where the phase reaches -180, by hand} -body {
    set loop [gorvik::figures::crossing [list [polar 1e6 10.0 -90.0] [polar 1e7 0.1 -150.0] [polar 1e8 0.01 -210.0]]]
    list [within [dict get $loop gm] 30.0 1e-9] [dict get $loop crossings] [within [dict get $loop pm] 60.0 1e-9]
} -result {1 1 1}

refused figures-2.8 {a loop gain point that is not a number} {
    gorvik::figures::crossing [list {1e6 abc 0.0} [polar 1e7 0.1 -150.0]]
} {a loop gain's point holds 'abc', not a number}

refused figures-2.9 {a loop gain point of two elements} {
    gorvik::figures::crossing [list {1e6 10.0} [polar 1e7 0.1 -150.0]]
} {a loop gain's point is {f re im}, not '1e6 10.0'}

refused figures-2.10 {a loop gain point of four elements} {
    gorvik::figures::crossing [list {1e6 10.0 0.0 1.0} [polar 1e7 0.1 -150.0]]
} {a loop gain's point is {f re im}, not '1e6 10.0 0.0 1.0'}

refused figures-2.11 {a loop gain whose frequency falls} {
    gorvik::figures::crossing [list [polar 1e7 10.0 -90.0] [polar 1e6 0.1 -150.0]]
} {the loop gain's frequencies do not rise at 1e6 Hz}

refused figures-2.12 {a loop gain of zero magnitude} {
    gorvik::figures::crossing [list [polar 1e6 10.0 -90.0] {1e7 0.0 0.0}]
} {the loop gain is zero at 1e7 Hz}

refused figures-2.13 {a loop gain that never crosses 0 dB} {
    gorvik::figures::crossing [list [polar 1e6 10.0 -90.0] [polar 1e7 2.0 -150.0]]
} {the loop gain never crosses 0 dB between 1e6 and 1e7 Hz}

refused figures-2.14 {a loop gain of one point} {
    gorvik::figures::crossing [list [polar 1e6 10.0 -90.0]]
} {a loop gain needs two points at least}

# A loop of an integrator through 0 dB at 18 MHz and a pole pair at 80 MHz
# with Q = 2.5: T = (wc/s)/(1 + s/(Q w0) + (s/w0)^2). The pair adds -90
# degrees at w0, where |T| = (18/80) Q = 0.5625, a margin of 4.998 dB. It is
# sampled at 40 points a decade from start to 1 GHz, as the loop bench
# (from 1 Hz) and the classab bench (from 10 kHz) sample, with the start
# moved through one step in ten parts.
proc pair {start} {
    set points {}
    set count [expr {int(floor(40.0 * log10(1e9 / $start) + 1e-9))}]
    for {set k 0} {$k <= $count} {incr k} {
        set f [expr {$start * 10.0 ** ($k / 40.0)}]
        set x [expr {$f / 80e6}]
        lappend points [list $f {*}[gorvik::model::cquotient [list 0.0 [expr {-18e6 / $f}]] [list [expr {1.0 - $x * $x}] [expr {$x / 2.5}]]]]
    }
    return $points
}

foreach {number bench base} {17 loop 1.0 18 classab 1e4} {
    test figures-2.$number "L-3: a 4.998 dB gain margin read within 0.2 dB at the $bench bench's density and ten starts" -body {
        set truth [expr {-20.0 * log10(18.0 / 80.0 * 2.5)}]
        set worst 0.0
        for {set j 0} {$j < 10} {incr j} {
            set error [expr {[dict get [gorvik::figures::crossing [pair [expr {$base * 10.0 ** ($j / 400.0)}]]] gm] - $truth}]
            set worst [expr {max($worst, abs($error))}]
        }
        expr {$worst <= 0.2 ? 1 : $worst}
    } -result 1
}

# Tcl reads Inf and -Inf as doubles, so each sign is tried
foreach {number value} {15 Inf 16 -Inf} {
    refused figures-2.$number "a loop gain point of $value" [list gorvik::figures::crossing [list {1e6 10.0 0.0} [list 1e7 $value 0.0]]] \
        "a loop gain's point holds '$value', not a number"
}

# LEAST
test figures-3.1 {least of two states, the lesser first} -body {
    gorvik::figures::least {rest {pm 30.0} 0.15 {pm 60.0}} pm
} -result {rest 30.0}

test figures-3.2 {least of two states, the lesser second} -body {
    gorvik::figures::least {rest {pm 60.0} 0.15 {pm 30.0}} pm
} -result {0.15 30.0}

test figures-3.3 {Inf is greater than a number in either order} -body {
    list [gorvik::figures::least {rest {gm Inf} 0.15 {gm 12.0}} gm] [gorvik::figures::least {rest {gm 12.0} 0.15 {gm Inf}} gm]
} -result {{0.15 12.0} {rest 12.0}}

test figures-3.4 {a tie goes to the first state named} -body {
    gorvik::figures::least {rest {gm Inf} 0.15 {gm Inf}} gm
} -result {rest Inf}

refused figures-3.5 {a state without the figure} {
    gorvik::figures::least {rest {pm 30.0} 0.15 {gm 10.0}} pm
} {state 0.15 has no figure pm}

refused figures-3.6 {a figure that is not a number} {
    gorvik::figures::least {rest {pm 30.0} 0.15 {pm low}} pm
} {state 0.15 gives pm 'low', not a number}

refused figures-3.7 {no states} {
    gorvik::figures::least {} pm
} {no state to pick the least pm from}

# SETTLING
# v = 1 - exp(-(t - 1 us)/10 ns) after a flat 1 us at 0, every 0.1 ns up
# to 200 ns: the band of 1e-3 is reached at 10 ns ln(1000) = 69.078 ns
test figures-4.1 {exponential step: tau ln(1000) by hand} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 10} {incr k} {
        lappend times [expr {$k * 1e-7}]
        lappend values 0.0
    }
    for {set k 1} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-10}]
        lappend times [expr {1e-6 + $t}]
        lappend values [expr {1.0 - exp(-$t / 1e-8)}]
    }
    within [gorvik::figures::settling $times $values 1e-6 0.0 1.0] [expr {1e-8 * log(1000.0)}] 1e-13
} -result 1

test figures-4.2 {falling exponential step from 1.4 to 0.4 V: tau ln(1000) by hand} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 1e-10}]
        lappend times $t
        lappend values [expr {0.4 + exp(-$t / 1e-8)}]
    }
    within [gorvik::figures::settling $times $values 0.0 1.4 0.4] [expr {1e-8 * log(1000.0)}] 1e-13
} -result 1

# Errors 1, 0, 0.2, 0.1, 0.05, 0.0005, 0: in the band at 1, out again at 2,
# and back in between 4 and 5 at 4 + (0.05 - 0.001)/(0.05 - 0.0005)
test figures-4.3 {a ringing step: the last exit from the band counts} -body {
    set value [gorvik::figures::settling {0 1 2 3 4 5 6} {0.0 1.0 1.2 0.9 1.05 0.9995 1.0} 0.0 0.0 1.0]
    within $value [expr {4.0 + 0.049 / 0.0495}] 1e-9
} -result 1

test figures-4.4 {a waveform that never leaves the band settles in 0} -body {
    gorvik::figures::settling {0 1 2 3} {0.0 1.0 1.0005 1.0} 1.0 0.0 1.0
} -result 0.0

refused figures-4.5 {a step outside the band at its last point} {
    gorvik::figures::settling {0 1 2 3} {0.0 0.5 0.9 0.99} 0.0 0.0 1.0
} {the step at 0 s never settles*}

# The band of 1e-3 V around 1 V: 1.000999 is inside, 1.001001 outside.
# Inside, the band is entered between 1 and 2 s at 1 + 0.499/0.499001.
test figures-4.6 {last point just inside the band} -body {
    within [gorvik::figures::settling {0 1 2} {0.0 0.5 1.000999} 0.0 0.0 1.0] [expr {1.0 + 0.499 / 0.499001}] 1e-9
} -result 1

refused figures-4.7 {last point just outside the band} {
    gorvik::figures::settling {0 1 2} {0.0 0.5 1.001001} 0.0 0.0 1.0
} {the step at 0 s never settles*}

refused figures-4.8 {a waveform value that is not a number} {
    gorvik::figures::settling {0 1 2} {0.0 high 1.0} 0.0 0.0 1.0
} {the waveform holds 'high', not a number}

refused figures-4.9 {a waveform time that is not a number} {
    gorvik::figures::settling {0 1 x} {0.0 0.5 1.0} 0.0 0.0 1.0
} {the waveform holds 'x', not a number}

refused figures-4.10 {times and values of unequal lengths} {
    gorvik::figures::settling {0 1 2} {0.0 1.0} 0.0 0.0 1.0
} {the waveform has 3 times and 2 values}

refused figures-4.11 {a waveform of one point} {
    gorvik::figures::settling {0} {1.0} 0.0 0.0 1.0
} {the waveform has 1 points, a step needs two at least}

refused figures-4.12 {a waveform whose time falls} {
    gorvik::figures::settling {0 2 1} {0.0 1.0 1.0} 0.0 0.0 1.0
} {the waveform's time falls from 2 to 1 s}

refused figures-4.13 {a step before the waveform} {
    gorvik::figures::settling {1 2 3} {0.0 1.0 1.0} 0.5 0.0 1.0
} {the step at 0.5 s lies outside the waveform's 1 to 3 s}

refused figures-4.14 {a step at the waveform's end} {
    gorvik::figures::settling {1 2 3} {0.0 1.0 1.0} 3 0.0 1.0
} {the step at 3 s lies outside the waveform's 1 to 3 s}

refused figures-4.15 {a step of no size} {
    gorvik::figures::settling {0 1 2} {1.0 1.0 1.0} 0.0 1.0 1.0
} {a step from 1.0 to 1.0 has no settling band}

foreach {number value} {16 Inf 17 -Inf} {
    refused figures-4.$number "a waveform value of $value" [list gorvik::figures::settling {0 1 2} [list 0.0 $value 1.0] 0.0 0.0 1.0] \
        "the waveform holds '$value', not a number"
}

# SLEW
# 0 until 10 ns, then 20 mV/ns to 1 V at 60 ns: 20 and 80 % at 20 and
# 50 ns, so 0.6 V over 30 ns, 2e7 V/s
proc ramp {top sense} {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 1e-9}]
        lappend values [expr {$sense * min($top, max(0.0, 0.02 * ($k - 10)))}]
    }
    list $times $values
}

test figures-5.1 {rising ramp of 20 mV/ns} -body {
    lassign [ramp 1.0 1.0] times values
    within [gorvik::figures::slew $times $values 10e-9 0.0 1.0] 2e7 1.0
} -result 1

test figures-5.2 {falling ramp of 20 mV/ns} -body {
    lassign [ramp 1.0 -1.0] times values
    within [gorvik::figures::slew $times $values 10e-9 0.0 -1.0] 2e7 1.0
} -result 1

# 20 and 80 % of 1 V at 1.2 and 1.8 s, both between the samples at 1 and 2 s
test figures-5.3 {a ramp sampled only at its ends: 1 V/s} -body {
    within [gorvik::figures::slew {0 1 2 3} {0.0 0.0 1.0 1.0} 0.0 0.0 1.0] 1.0 1e-9
} -result 1

refused figures-5.4 {a ramp that stops at 50 %} {
    lassign [ramp 0.5 1.0] times values
    gorvik::figures::slew $times $values 10e-9 0.0 1.0
} {the waveform never reaches 0.8 V after *}

# OVERSHOOT
test figures-6.1 {rising step to 1 V peaking at 1.1 V: 10 %} -body {
    within [gorvik::figures::overshoot {0 1 2 3 4} {0.0 0.6 1.1 0.98 1.0} 0.0 0.0 1.0] 10.0 1e-9
} -result 1

test figures-6.2 {falling step from 1.4 to 0.4 V dipping to 0.35 V: 5 %} -body {
    within [gorvik::figures::overshoot {0 1 2 3 4} {1.4 0.8 0.35 0.42 0.4} 1.0 1.4 0.4] 5.0 1e-9
} -result 1

test figures-6.3 {a step that stops at 90 % of its size: -10 %} -body {
    within [gorvik::figures::overshoot {0 1 2 3} {0.0 0.5 0.9 0.9} 0.0 0.0 1.0] -10.0 1e-9
} -result 1

test figures-6.4 {a rise before the step's start does not count} -body {
    within [gorvik::figures::overshoot {0 1 2 3 4} {1.5 0.0 0.6 1.02 1.0} 1.0 0.0 1.0] 2.0 1e-9
} -result 1

# EDGES
# The last samples at the old level are 1 and 5; each edge's ramp point
# (0.3 and 0.6) is not
test figures-7.1 {a pulse gives two edges, each from its last point at the old level} -body {
    gorvik::figures::edges {0 1 2 3 4 5 6 7 8 9} {0 0 0.3 0.7 1 1 0.6 0.2 0 0}
} -result {{1 0 1} {5 1 0}}

test figures-7.2 {a falling then rising pulse between 0.4 and 1.4 V} -body {
    gorvik::figures::edges {0 1 2 3 4 5 6} {1.4 1.4 0.4 0.4 0.4 1.4 1.4}
} -result {{1 1.4 0.4} {4 0.4 1.4}}

refused figures-7.3 {a flat input} {
    gorvik::figures::edges {0 1 2 3} {0.9 0.9 0.9 0.9}
} {the input never steps}

# TRANSFER
test figures-8.1 {transfer interpolated between points} -body {
    list [gorvik::figures::transfer {0.0 1.0 2.0} {0.0 10.0 40.0} 1.5] \
        [within [gorvik::figures::transfer {0.4 1.4} {1.4 0.4} 0.9] 0.9 1e-12]
} -result {25.0 1}

test figures-8.2 {transfer at its exact points, the inputs given falling} -body {
    list [gorvik::figures::transfer {1.4 0.4} {0.4 1.4} 0.4] [gorvik::figures::transfer {1.4 0.4} {0.4 1.4} 1.4]
} -result {1.4 0.4}

refused figures-8.3 {transfer above its range} {
    gorvik::figures::transfer {0.4 1.4} {1.4 0.4} 1.5
} {the DC transfer covers inputs 0.4 to 1.4 V, not 1.5 V}

refused figures-8.4 {transfer below its range} {
    gorvik::figures::transfer {0.4 1.4} {1.4 0.4} 0.3
} {the DC transfer covers inputs 0.4 to 1.4 V, not 0.3 V}

# COMMAND
proc command {args} {
    global root
    set code [catch {exec tclsh [file join $root bin gorvik] figures {*}$args 2>@1} output options]
    set status 0
    if {$code} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    list $status $output
}

# A response file as wrdata writes it, from {f re im} points
proc response {path stem points} {
    set lines [list [format " %-17s %-17s %-17s" frequency ${stem}_re ${stem}_im]]
    foreach point $points {
        lappend lines [format " %.10e %.10e %.10e" {*}$point]
    }
    gorvik::writefile $path [join $lines \n]
}

# The crossing of figures-2.1 with a current injection of 1e15
proc loopfolder {name} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    response [file join $folder loop_v.txt] tv [list [polar 1e6 10.0 -90.0] [polar 1e7 0.1 -150.0]]
    response [file join $folder loop_i.txt] ti {{1e6 1e15 0.0} {1e7 1e15 0.0}}
    return $folder
}

test figures-9.1 {an unknown bench is refused with a non-zero exit} -body {
    command -bench psrr -dir [loopfolder unknown]
} -result {1 {gorvik figures: no bench 'psrr', known: loop, classab, settle}}

test figures-9.2 {a missing run folder is refused with a non-zero exit} -body {
    command -bench loop -dir [file join $scratch missing]
} -result [list 1 "gorvik figures: run folder [file join $scratch missing] is missing"]

test figures-9.3 {a garbled data file is refused with a non-zero exit and its name} -body {
    set folder [loopfolder garbled]
    gorvik::writefile [file join $folder loop_i.txt] " frequency ti_re ti_im\n 1e6 1e15 0.0\n 1e7 lots 0.0"
    lassign [command -bench loop -dir $folder] status output
    list $status [string match "gorvik figures: ngspice data file *loop_i.txt line 3: 'lots' is not a number" $output]
} -result {1 1}

test figures-9.4 {the loop figures of a small case folder, by hand} -body {
    lassign [command -bench loop -dir [loopfolder loop]] status output
    list $status [split $output \n]
} -result {0 {{gain_db = 20} {gbw_mhz = 3.16228} {pm_deg = 60} {crossings = 1} {gm_db = inf} {worst_mhz = 3.16228}}}

# The settle case: the output rises 0.4 to 1.4 V from 1 us through 0.6 V
# at 1.1 us and 1.2 V at 1.4 us to 1.4 V at 1.5 us, so 2 V/us and the band
# of 1 mV entered at 1.4995 us; it falls from 3 us through 1.2 V at 3.1 us,
# 0.6 V at 3.25 us and 0.5 V at 3.5 us to 0.4 V at 3.7 us, so 4 V/us and
# the band entered at 3.698 us. MP dips to 26 uA on the rise, MN to 22 uA
# on the fall, the supply peaks at 97 uA, and the follower's 10 mV step
# peaks 1 mV over.
test figures-9.5 {the settle figures of a case folder, by hand} -body {
    lassign [command -bench settle -dir [file join $root tests cases figures settle]] status output
    list $status [split $output \n]
} -result {0 {{t_ns = 698} {t_rise_ns = 499.5} {sr_rise_v_us = 2} {imn_rise_ua = 30} {imp_rise_ua = 26} {t_fall_ns = 698} {sr_fall_v_us = 4} {imn_fall_ua = 22} {imp_fall_ua = 30} {isupply_peak_ua = 97} {overshoot_pct = 10}}}

# The same case with the fall ending at 0.45 V, 50 mV from its final level
test figures-9.6 {a fall that never settles: the other figures printed, then a non-zero exit} -body {
    lassign [command -bench settle -dir [file join $root tests cases figures settle_unsettled]] status output
    list $status [split $output \n]
} -result {1 {{t_rise_ns = 499.5} {sr_rise_v_us = 2} {imn_rise_ua = 30} {imp_rise_ua = 26} {sr_fall_v_us = 4} {imn_fall_ua = 22} {imp_fall_ua = 30} {isupply_peak_ua = 97} {overshoot_pct = 10} {gorvik figures: fall: the step at 3e-06 s never settles: at 5e-06 s it is 0.05 V from its final 0.4 V, the band is 0.001 V}}}

file delete -force $scratch
cleanupTests
