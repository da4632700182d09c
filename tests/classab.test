package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test classab]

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

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

# A figure against its reference within limit
proc near {value reference limit} {
    expr {abs($value - $reference) <= $limit}
}

set limitspath signoff/busdrv.limits.toml
set table [gorvik::acm::load devices/sky130_acm.tcl]
set targets [gorvik::size::targets spec/busdrv.tcl]
set rows [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]
set conditions [gorvik::size::conditions $limitspath]
set design [gorvik::size::design $table $targets $conditions $rows]

# MADE-UP LOOP GAINS
# An integrator over two poles at fp, k/(jf (1 + jf/fp)^2): with k = 0.625 fp
# it crosses at fp/2, where the phase is -90 - 2 atan(1/2), a margin of
# atan(3/4) = 36.87 degrees; the phase reaches -180 at fp, where the
# magnitude is 0.3125, a gain margin of 10.10 dB
proc twopoles {k fp f} {
    set x [expr {$f / $fp}]
    set re [expr {1.0 - $x * $x}]
    set im [expr {2.0 * $x}]
    set scale [expr {$k / $f / ($re * $re + $im * $im)}]
    list [expr {-$scale * $im}] [expr {-$scale * $re}]
}

# An integrator crossing at fc over one pole at fp
proc onepole {fc fp f} {
    set x [expr {$f / $fp}]
    set scale [expr {$fc / $f / (1.0 + $x * $x)}]
    list [expr {-$scale * $x}] [expr {-$scale}]
}

# A magnitude of -(u - 5.05)(u - 6.05)(u - 7.05) decades, u = log10 f, so
# crossings at 112, 1122 and 11220 kHz, under a phase that runs linearly in
# u from first at the first crossing to last at the third and stays there
# outside them
proc threecrossings {first last f} {
    set u [expr {log10($f)}]
    set magnitude [expr {pow(10.0, -($u - 5.05) * ($u - 6.05) * ($u - 7.05))}]
    set share [expr {min(max(($u - 5.05) / 2.0, 0.0), 1.0)}]
    set phase [expr {($first + ($last - $first) * $share) * acos(-1) / 180.0}]
    list [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]
}

test classab-1.1 {an integrator over two poles: crossover, phase margin and gain margin by hand} -body {
    set m [gorvik::classab::crossing {twopoles 6.25e6 10e6}]
    list [near [dict get $m crossover] 5e6 5e3] [near [dict get $m pm] [expr {atan(0.75) * 180.0 / acos(-1)}] 0.05] \
        [near [dict get $m gm] [expr {-20.0 * log10(0.3125)}] 0.2] [dict get $m crossings]
} -result {1 1 1 1}

test classab-1.2 {an integrator over one pole at its crossover: 45 degrees and no gain margin} -body {
    set m [gorvik::classab::crossing {onepole 14.142136e6 10e6}]
    list [near [dict get $m crossover] 10e6 1e4] [near [dict get $m pm] 45.0 0.05] [dict get $m gm] [dict get $m crossings]
} -result {1 1 Inf 1}

test classab-1.3 {three crossings, the worst margin at the last: that crossing is kept} -body {
    set m [gorvik::classab::crossing {threecrossings -100.0 -150.0}]
    list [near [dict get $m crossover] [expr {pow(10.0, 7.05)}] 1e3] [near [dict get $m pm] 30.0 0.05] \
        [dict get $m gm] [dict get $m crossings]
} -result {1 1 Inf 3}

test classab-1.4 {three crossings, the worst margin at the first: that crossing is kept} -body {
    set m [gorvik::classab::crossing {threecrossings -150.0 -100.0}]
    list [near [dict get $m crossover] [expr {pow(10.0, 5.05)}] 10.0] [near [dict get $m pm] 30.0 0.05] \
        [dict get $m gm] [dict get $m crossings]
} -result {1 1 Inf 3}

test classab-1.5 {an integrator crossing at 10.5 kHz, just inside the grid, is found} -body {
    set m [gorvik::classab::crossing {onepole 10.5e3 1e12}]
    near [dict get $m crossover] 10.5e3 1.0
} -result 1

test classab-1.6 {an integrator crossing at 9.5 GHz, just inside the grid, is found} -body {
    set m [gorvik::classab::crossing {onepole 9.5e9 1e15}]
    near [dict get $m crossover] 9.5e9 1e6
} -result 1

refused classab-1.7 {an integrator crossing at 9.5 kHz, just under the grid, never crosses in it} {
    gorvik::classab::crossing {onepole 9.5e3 1e12}
} {the loop gain never crosses 0 dB*}

refused classab-1.8 {an integrator crossing at 10.5 GHz, just over the grid, never crosses in it} {
    gorvik::classab::crossing {onepole 10.5e9 1e15}
} {the loop gain never crosses 0 dB*}

refused classab-1.9 {a flat loop gain of 0.5 never crosses 0 dB} {
    gorvik::classab::crossing {apply {f {list 0.5 0.0}}}
} {the loop gain never crosses 0 dB*}

refused classab-1.10 {a loop gain that gives one number, not {re im}, is refused} {
    gorvik::classab::crossing {apply {f {list 0.5}}}
} {*}

refused classab-1.11 {a loop gain that gives words, not numbers, is refused} {
    gorvik::classab::crossing {apply {f {list high low}}}
} {*}

# OUTPUT LEVELS
# At 0.15 V busdrv sinks the load's 75 uA and the feedback resistor's
# 7.5 uA, at 1.65 V it sources as much
test classab-2.1 {the output current at 0.15 V, under the common mode, sinks 82.5 uA} -body {
    near [gorvik::classab::output $conditions 0.15] -82.5e-6 1e-12
} -result 1

test classab-2.2 {the output current at 1.65 V, over the common mode, sources 82.5 uA} -body {
    near [gorvik::classab::output $conditions 1.65] 82.5e-6 1e-12
} -result 1

test classab-2.3 {sinking at 0.15 V: MP idles at the predicted sink idle current and MN carries 82.5 uA more} -body {
    set currents [gorvik::classab::currents $design tt_27 [gorvik::classab::output $conditions 0.15]]
    set checks [dict get $design stage]
    set idle [gorvik::size::predict [dict get $checks scale tt_27 ib] [dict get $checks iq tt_27] 82.5e-6]
    list [near [dict get $currents ip] [dict get $idle sink] 1e-15] \
        [near [expr {[dict get $currents in] - [dict get $currents ip]}] 82.5e-6 1e-12]
} -result {1 1}

test classab-2.4 {sourcing at 1.65 V: MN idles at the predicted source idle current and MP carries 82.5 uA more} -body {
    set currents [gorvik::classab::currents $design tt_27 [gorvik::classab::output $conditions 1.65]]
    set checks [dict get $design stage]
    set idle [gorvik::size::predict [dict get $checks scale tt_27 ib] [dict get $checks iq tt_27] 82.5e-6]
    list [near [dict get $currents in] [dict get $idle source] 1e-15] \
        [near [expr {[dict get $currents ip] - [dict get $currents in]}] 82.5e-6 1e-12]
} -result {1 1}

test classab-2.5 {at the swing levels the currents are the sizing's full sink and full source states} -body {
    lmap state {sink source} {
        set currents [gorvik::classab::currents $design tt_27 \
            [gorvik::classab::output $conditions [dict get $conditions swing $state]]]
        set checked [dict get $design stage state tt_27 $state]
        expr {[near [dict get $currents in] [dict get $checked in] 1e-12] && [near [dict get $currents ip] [dict get $checked ip] 1e-12]}
    }
} -result {1 1}

# THE FULL MODEL'S LOOP
# A level's state in the checks at the swing levels is the sizing's own full
# sink and full source, device by device
set estimate [gorvik::classab::estimate $design tt_27]
set leveled [gorvik::classab::leveled $design tt_27 {0.15 1.65}]

proc same {a b} {
    expr {abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-12)}
}

test classab-2.6 {the estimate holds rest and the sixteen levels of the classab bench} -body {
    dict keys $estimate
} -result [concat rest $gorvik::figures::levels]

refused classab-2.7 {an unknown corner is refused} {
    gorvik::classab::estimate $design tt_99
} {no corner 'tt_99', known: tt_27, *}

test classab-2.10 {at 0.15 V and 1.65 V the level states match full sink and full source in every figure} -body {
    set checks [dict get $leveled checks]
    set differ {}
    foreach {level state} {0.15 sink 1.65 source} {
        dict for {key value} [dict get $checks state tt_27 $state] {
            if {![same $value [dict get $checks state tt_27 "level $level" $key]]} {
                lappend differ "$level $key"
            }
        }
        dict for {name figures} [dict get $checks operating tt_27 $state] {
            dict for {key value} $figures {
                if {![same $value [dict get $checks operating tt_27 "level $level" $name $key]]} {
                    lappend differ "$level $name $key"
                }
            }
        }
    }
    set differ
} -result {}

test classab-2.11 {a level state puts MN's drain at the level and MP's at VDD less it, and leaves the sizing's states as they were} -body {
    set checks [dict get $leveled checks]
    set vdd [dict get $table corners tt_27 vdd]
    list [same [dict get $checks operating tt_27 {level 0.15} MN vds] 0.15] \
        [same [dict get $checks operating tt_27 {level 0.15} MP vds] [expr {$vdd - 0.15}]] \
        [same [dict get $checks operating tt_27 {level 1.65} MN vds] 1.65] \
        [same [dict get $checks operating tt_27 {level 1.65} MP vds] [expr {$vdd - 1.65}]] \
        [dict keys [dict get $checks state tt_27]] \
        [expr {[dict get $checks operating tt_27 rest] eq [dict get $design checks operating tt_27 rest]}]
} -result {1 1 1 1 {rest sink source {level 0.15} {level 1.65}} 1}

test classab-2.12 {the estimate at rest is the model's return from SI to SO negated, as gorvik predict reads it} -body {
    set sweep $gorvik::classab::sweep
    set frequencies [lmap k [lsearch -all [lrepeat 201 x] x] {
        expr {[dict get $sweep start] * pow(10.0, double($k) / [dict get $sweep points])}
    }]
    set probe [gorvik::model::full $design tt_27 rest follower 1]
    set read [gorvik::figures::crossing [lmap point [gorvik::predict::modelled $probe {si 1} so $frequencies] {
        lassign $point f re im
        list $f [expr {-$re}] [expr {-$im}]
    }]]
    set rest [dict get $estimate rest]
    list [same [dict get $rest crossover] [dict get $read crossover]] [same [dict get $rest pm] [dict get $read pm]]
} -result {1 1}

refused classab-2.13 {a level between the bench's levels is refused} {
    gorvik::classab::modelled $design tt_27 0.2
} {no state '0.2' of the classab bench, known: rest, 0.15, *}

refused classab-2.14 {a level just past the bench's highest, 1.75 V, is refused} {
    gorvik::classab::modelled $design tt_27 1.75
} {no state '1.75' of the classab bench, known: rest, *}

refused classab-2.15 {full sink, a sizing state the bench does not run, is refused} {
    gorvik::classab::modelled $design tt_27 sink
} {no state 'sink' of the classab bench, known: rest, *}

refused classab-2.16 {a garbled state, the checks' own name of a level, is refused} {
    gorvik::classab::modelled $design tt_27 {level 0.15}
} {no state 'level 0.15' of the classab bench, known: rest, *}

refused classab-2.17 {an unknown corner is refused by the model's loop} {
    gorvik::classab::modelled $design tt_99 rest
} {no corner 'tt_99', known: tt_27, *}

test classab-2.8 {gorvik classab prints rest and each level at tt_27} -body {
    lassign [gorvik bin/gorvik classab] code output
    list $code [llength [regexp -all -line -inline {^classab: (?:rest|\S+ V) +crossover .* MHz, phase margin .* deg, gain margin .* dB} $output]]
} -result {0 17}

test classab-2.9 {gorvik classab refuses an unknown corner} -body {
    gorvik bin/gorvik classab -corner tt_99
} -match glob -result {1 {gorvik classab: no corner 'tt_99', known: tt_27, *}}

# THE BENCH
# The classab bench on the committed schematic at tt_27, once; each state's
# estimate against its Middlebrook loop gain, the crossover within 30 % and
# the phase margin within 10 degrees
set corner [dict merge [dict get $table corners tt_27] {name tt_27}]
if {[catch {
    set run [gorvik::spice::batch $scratch [gorvik::bench::signoff classab $corner \
        [file join $root signoff busdrv.toml] [file join $root cells busdrv.spice]]]
    if {[dict get $run status] != 0 || [regexp -line {^Error} [dict get $run log]]} {
        error "the classab bench at tt_27 failed in [dict get $run folder]: [gorvik::spice::errorline [dict get $run log]]"
    }
    puts [format "classab bench at tt_27: %.1f s" [dict get $run seconds]]
} benchfailure] == 0} {
    unset benchfailure
}

proc compare {state} {
    global scratch estimate benchfailure
    if {[info exists benchfailure]} {
        error $benchfailure
    }
    set measured [gorvik::figures::crossing [gorvik::figures::loopgain $scratch classab_$state]]
    set predicted [dict get $estimate $state]
    set ratio [expr {[dict get $predicted crossover] / [dict get $measured crossover]}]
    list [expr {abs($ratio - 1.0) <= 0.30 && abs([dict get $predicted pm] - [dict get $measured pm]) <= 10.0}] \
        [format "estimate %.3g MHz %.1f deg, bench %.3g MHz %.1f deg (crossover %+.0f %%, phase margin %+.1f deg)" \
            [expr {[dict get $predicted crossover] * 1e-6}] [dict get $predicted pm] \
            [expr {[dict get $measured crossover] * 1e-6}] [dict get $measured pm] \
            [expr {100.0 * ($ratio - 1.0)}] [expr {[dict get $predicted pm] - [dict get $measured pm]}]]
}

# A comparison below is a listed miss, so a bench that fails must fail
# here, where no listing covers it
test classab-3.bench {the classab bench at tt_27 runs and writes both injections of every state} -body {
    if {[info exists benchfailure]} {
        error $benchfailure
    }
    lmap state [concat rest $gorvik::figures::levels] {
        if {[file exists [file join $scratch classab_${state}_v.txt]] && [file exists [file join $scratch classab_${state}_i.txt]]} continue
        set state
    }
} -result {}

foreach state [concat rest $gorvik::figures::levels] {
    set name [expr {$state eq "rest" ? "rest" : "level_[string map {. p} $state]"}]
    set where [expr {$state eq "rest" ? "at rest" : "at $state V"}]
    test classab-3.$name "classab bench at tt_27 $where: the estimate's crossover within 30 % and phase margin within 10 degrees" \
        -body [list compare $state] -match glob -result {1 *}
}

cleanupTests
