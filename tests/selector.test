package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root

proc near {value expected {tolerance 1e-9}} {
    if {abs($value - $expected) <= $tolerance * max(1.0, abs($expected))} {
        return ok
    }
    return "$value, expected $expected"
}

# Runs a bin/gorvik; returns the exit code and what it printed
proc gorvik {program args} {
    if {[catch {exec tclsh $program {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    list 0 $output
}

# REST LEVELS
# python3, bisection on 2 f(q) = f(iB) + f(q + iB)
foreach {number ib level} {
    1 0.1 0.16281139
    2 1 1.6737548
    3 3 5.1188342
} {
    test selector-1.$number "thesis rest level at iB = $ib is $level" -body {
        near [gorvik::selector::rest thesis $ib] $level 1e-7
    } -result ok
}

test selector-1.4 {the split rest level is the reference level} -body {
    lmap ib {0.1 1 3} {gorvik::selector::rest split $ib}
} -result {0.1 1.0 3.0}

test selector-1.5 {the thesis residual is zero at its rest level} -body {
    near [gorvik::selector::residual thesis 1 1.6737548 1.6737548] 0.0 1e-7
} -result ok

# SPLIT SYMMETRY
# python3, bisection on f(upper) + f(lower - a) = f(lower) + f(a)
test selector-2.1 {the stack with 0.7 over 5.3 is 0.58628550} -body {
    near [gorvik::selector::stack 0.7 5.3] 0.58628550 1e-7
} -result ok

test selector-2.2 {the stack with 5.3 over 0.7 is 0.65458931} -body {
    near [gorvik::selector::stack 5.3 0.7] 0.65458931 1e-7
} -result ok

# python3, the two stacks above less iB = 1
test selector-2.3 {split residual at ip = 0.7, in = 5.3 is 0.24087481} -body {
    near [gorvik::selector::residual split 1 0.7 5.3] 0.24087481 1e-7
} -result ok

test selector-2.4 {split residual at ip = 5.3, in = 0.7 is 0.24087481} -body {
    near [gorvik::selector::residual split 1 5.3 0.7] 0.24087481 1e-7
} -result ok

test selector-2.5 {the split residual does not change when ip and in swap} -body {
    expr {[gorvik::selector::residual split 1 0.7 5.3] == [gorvik::selector::residual split 1 5.3 0.7]}
} -result 1

# python3, the idle sense's level with the busy one 75/35 rest levels above it
test selector-2.6 {split: the idle ratio is 0.60835202 at full sink and at full source} -body {
    set figures [gorvik::selector::predict split 1 35e-6 75e-6]
    list [near [dict get $figures sink_ratio] 0.60835202 1e-6] [near [dict get $figures source_ratio] 0.60835202 1e-6] \
        [expr {[dict get $figures sink] == [dict get $figures source]}]
} -result {ok ok 1}

# THESIS FORM
# IQ = 35 uA; the swing row's 0.15 V and 1.65 V into 10 kOhm returned to
# 0.9 V draw 75 uA. Hand values by python3: the rest level by bisection, then
# the idle sense's level by bisection with the busy sense 75/35 rest levels above.
test selector-3.1 {thesis at iB = 1: MP idles at 0.77953887 IQ at full sink} -body {
    set figures [gorvik::selector::predict thesis 1 35e-6 75e-6]
    list [near [dict get $figures sink_ratio] 0.77953887 1e-6] [expr {[dict get $figures sink_ratio] > 0.7}]
} -result {ok 1}

test selector-3.2 {thesis at iB = 1: MN idles at 0.14573711 IQ at full source} -body {
    set figures [gorvik::selector::predict thesis 1 35e-6 75e-6]
    list [near [dict get $figures source_ratio] 0.14573711 1e-6] [expr {[dict get $figures source_ratio] < 0.3}]
} -result {ok 1}

test selector-3.3 {thesis idle currents in A at iB = 1} -body {
    set figures [gorvik::selector::predict thesis 1 35e-6 75e-6]
    list [near [dict get $figures sink] 2.7283860e-05 1e-11] [near [dict get $figures source] 5.1007988e-06 1e-11]
} -result {ok ok}

test selector-3.4 {thesis source ratio at iB = 0.1, 1 and 3: 0.2055121, 0.14573711, 0.1021329} -body {
    lmap ib {0.1 1 3} expected {0.2055121 0.14573711 0.1021329} {
        near [dict get [gorvik::selector::predict thesis $ib 35e-6 75e-6] source_ratio] $expected 1e-6
    }
} -result {ok ok ok}

test selector-3.5 {the thesis source ratio falls as iB rises} -body {
    set ratios [lmap ib {0.1 1 3} {dict get [gorvik::selector::predict thesis $ib 35e-6 75e-6] source_ratio}]
    expr {[lindex $ratios 0] > [lindex $ratios 1] && [lindex $ratios 1] > [lindex $ratios 2]}
} -result 1

test selector-3.6 {the thesis residual is not symmetric in ip and in} -body {
    expr {[gorvik::selector::residual thesis 1 0.7 5.3] != [gorvik::selector::residual thesis 1 5.3 0.7]}
} -result 1

# UNSPLIT FORM
test selector-4.1 {the unsplit rest level is twice the reference level} -body {
    lmap ib {0.1 1 3} {gorvik::selector::rest unsplit $ib}
} -result {0.2 2.0 6.0}

test selector-4.2 {the unsplit residual is zero at in = ip = 2 iB} -body {
    near [gorvik::selector::residual unsplit 1.5 3.0 3.0] 0.0
} -result ok

# python3, as for the thesis form, with iN read as M4's current
test selector-4.3 {unsplit at iB = 1: idle ratios 0.65908998 at full sink and 0.56199754 at full source} -body {
    set figures [gorvik::selector::predict unsplit 1 35e-6 75e-6]
    list [near [dict get $figures sink_ratio] 0.65908998 1e-6] [near [dict get $figures source_ratio] 0.56199754 1e-6]
} -result {ok ok}

test selector-4.4 {unsplit at iB = 1: both idle ratios above 0.5} -body {
    set figures [gorvik::selector::predict unsplit 1 35e-6 75e-6]
    list [expr {[dict get $figures sink_ratio] > 0.5}] [expr {[dict get $figures source_ratio] > 0.5}]
} -result {1 1}

test selector-4.5 {the unsplit residual has no value at in = iB} -body {
    gorvik::selector::residual unsplit 1 2 1
} -result -Inf

test selector-4.6 {no output current leaves every form at its rest level} -body {
    lmap form {thesis unsplit split} {
        set figures [gorvik::selector::predict $form 1 35e-6 0]
        list [near [dict get $figures sink_ratio] 1.0 1e-9] [near [dict get $figures source_ratio] 1.0 1e-9]
    }
} -result {{ok ok} {ok ok} {ok ok}}

# REFUSALS
foreach {number arguments message} {
    1 {thesis -1 35e-6 75e-6} {reference level = '-1' must be a positive number}
    2 {thesis 0 35e-6 75e-6} {reference level = '0' must be a positive number}
    3 {split 1 0 75e-6} {quiescent current = '0' must be a positive number}
    4 {split 1 -35e-6 75e-6} {quiescent current = '-35e-6' must be a positive number}
    5 {unsplit 1 35e-6 -1e-9} {output current = '-1e-9' must be a number of zero or more}
    6 {nosuch 1 35e-6 75e-6} {unknown selector form 'nosuch', known: thesis, unsplit, split}
    7 {thesis 1x 35e-6 75e-6} {reference level = '1x' must be a positive number}
} {
    test selector-5.$number "predict refuses $arguments" -body {
        gorvik::selector::predict {*}$arguments
    } -returnCodes error -result $message
}

test selector-5.8 {residual refuses an unknown form} -body {
    gorvik::selector::residual nosuch 1 1 1
} -returnCodes error -result {unknown selector form 'nosuch', known: thesis, unsplit, split}

foreach {number arguments message} {
    1 {-iq 35e-6 -iout 75e-6} {-ib is needed}
    2 {-ib 1 -iout 75e-6} {-iq is needed}
    3 {-ib 1 -iq 35e-6} {-iout is needed}
    4 {-ib abc -iq 35e-6 -iout 75e-6} {reference level = 'abc' must be a positive number}
    5 {-ib 1 -iq 35u -iout 75e-6} {quiescent current = '35u' must be a positive number}
    6 {-ib 1 -iq 35e-6 -iout 75x} {output current = '75x' must be a number of zero or more}
    7 {-ib 0 -iq 35e-6 -iout 75e-6} {reference level = '0' must be a positive number}
    8 {-ib 1 -iq 35e-6 -iout 75e-6 -form split} {unknown option -form, known: -ib, -iq, -iout}
    9 {-ib 1 -iq 35e-6 -iout} {options come in pairs: *}
} {
    test selector-5.[expr {8 + $number}] "gorvik selector refuses $arguments, exit 1" -body {
        gorvik bin/gorvik selector {*}$arguments
    } -match glob -result [list 1 "gorvik selector: $message"]
}

# LEAST CORNER
test selector-6.1 {the least of two corners, least second} -body {
    gorvik::selector::least {tt_27 0.61 ss_m20 0.58}
} -result ss_m20

test selector-6.2 {the least of two corners, least first} -body {
    gorvik::selector::least {ss_m20 0.58 tt_27 0.61}
} -result ss_m20

test selector-6.3 {equal figures keep the first corner} -body {
    list [gorvik::selector::least {tt_27 0.6 ss_m20 0.6}] [gorvik::selector::least {ss_m20 0.6 tt_27 0.6}]
} -result {tt_27 ss_m20}

test selector-6.4 {a negative figure is the least} -body {
    gorvik::selector::least {tt_27 0.6 ff_85 -0.1 ss_m20 0.2}
} -result ff_85

test selector-6.5 {no figures are refused} -body {
    gorvik::selector::least {}
} -returnCodes error -result {no figures to pick the least of}

test selector-6.6 {a figure that is not a number is refused} -body {
    gorvik::selector::least {tt_27 0.6 ss_m20 0.5x}
} -returnCodes error -result {figure '0.5x' at ss_m20 is not a number}

test selector-6.7 {a figure of NaN is refused} -body {
    gorvik::selector::least {tt_27 NaN ss_m20 0.5}
} -returnCodes error -match glob -result {*NaN*}

# COMMAND
lassign [gorvik bin/gorvik selector -ib 1 -iq 35e-6 -iout 75e-6] code output

test selector-7.1 {gorvik selector prints each form's rest level, idle currents and ratios} -body {
    list $code [lmap line [split $output \n] {lindex $line 0}]
} -result {0 {thesis_rest_level thesis_sink_idle thesis_sink_ratio thesis_source_idle thesis_source_ratio unsplit_rest_level unsplit_sink_idle unsplit_sink_ratio unsplit_source_idle unsplit_source_ratio split_rest_level split_sink_idle split_sink_ratio split_source_idle split_source_ratio}}

test selector-7.2 {every line reads name = number} -body {
    llength [lsearch -all -not -regexp [split $output \n] {^\w+ = [-+0-9.e]+$}]
} -result 0

# The hand values of the tests above, as printed
test selector-7.3 {the figures printed at iB = 1, IQ = 35 uA and 75 uA out} -body {
    set output
} -result {thesis_rest_level = 1.6738
thesis_sink_idle = 2.7284e-05
thesis_sink_ratio = 0.7795
thesis_source_idle = 5.1008e-06
thesis_source_ratio = 0.1457
unsplit_rest_level = 2
unsplit_sink_idle = 2.3068e-05
unsplit_sink_ratio = 0.6591
unsplit_source_idle = 1.967e-05
unsplit_source_ratio = 0.5620
split_rest_level = 1
split_sink_idle = 2.1292e-05
split_sink_ratio = 0.6084
split_source_idle = 2.1292e-05
split_source_ratio = 0.6084}

cleanupTests
