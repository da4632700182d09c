package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test schematic.[pid]]
file mkdir $scratch

set inputs [gorvik::opcheck::inputs [dict remove $gorvik::opcheck::defaults out]]
dict with inputs {}
set design [gorvik::size::design $table $targets $conditions $rows]
set corner [dict merge [dict get $table corners tt_27] {name tt_27}]

# Starts a bench deck of signoff's at tt_27 on the committed schematic,
# with lines added at its control block's start and end
proc bench {name {start {}} {end {}}} {
    global root scratch corner
    set folder [gorvik::spice::folder [file join $scratch $name] [gorvik::bench::signoff $name $corner \
        [file join $root signoff busdrv.toml] [file join $root cells busdrv.spice] $start $end]]
    set here [pwd]
    cd $folder
    set pipe [open "| ngspice -b deck.cir 2>@1" r]
    cd $here
    list $name $folder $pipe
}

# Waits for a started bench; returns its folder
proc finish {run} {
    lassign $run name folder pipe
    fconfigure $pipe -blocking 1
    set output [read $pipe]
    set code [catch {close $pipe}]
    if {$code || [regexp -line {^Error} $output]} {
        error "bench $name at tt_27 failed: [gorvik::spice::errorline $output]"
    }
    return $folder
}

# A figure against its reference: within limit, in percent when relative
proc within {measured reference limit {relative 0}} {
    set error [expr {$relative ? 100.0 * ($measured / $reference - 1.0) : $measured - $reference}]
    expr {abs($error) <= $limit}
}

# RUNS
# Both benches run while the model is worked out
set looprun [bench loop]
set fingers [dict create]
foreach line [split [gorvik::readfile [file join $root cells busdrv.spice] netlist] \n] {
    if {[regexp {^x(m8|m10)_\d+\s} $line -> device]} {
        dict lappend fingers $device [lindex $line 0]
    }
}
set vectors [dict map {device names} $fingers {
    lmap name $names {string cat "@m.xstep.$name.msky130_fd_pr__nfet_01v8\[id\]"}
}]
set settlerun [bench settle [list "save all [concat {*}[dict values $vectors]]"] \
    [list "let cc2_ua = 1e6*(([join [dict get $vectors m10] +]) - ([join [dict get $vectors m8] +]))" "wrdata settle_cc2.txt cc2_ua"]]

# LOOP BENCH AGAINST THE MODEL
# The full model's open loop, as gorvik predict works it out, on the loop
# bench's own frequencies; the
# prediction check's limits for gain (dB) and phase margin (degrees), and
# its pole limit (30 %) for the crossover
set loopfolder [finish $looprun]
set measured [dict create {*}[gorvik::figures::loop $loopfolder]]
set frequencies [lmap point [gorvik::figures::response $loopfolder loop_v.txt] {lindex $point 0}]
set response [gorvik::predict::modelled [gorvik::model::full $design tt_27 rest open] {inp 1} out $frequencies]
set predicted [dict create gain [expr {20.0 * log10(hypot([lindex $response 0 1], [lindex $response 0 2]))}] \
    loop [gorvik::figures::crossing $response]]
set limits $gorvik::predict::limits

test schematic-1.1 "loop bench at tt_27: open-loop gain against gorvik predict's model" -body {
    within [dict get $measured gain_db] [dict get $predicted gain] [dict get $limits gain]
} -result 1

test schematic-1.2 "loop bench at tt_27: unity-gain frequency against gorvik predict's model" -body {
    within [expr {[dict get $measured gbw_mhz] * 1e6}] [dict get $predicted loop first] [dict get $limits nearest] 1
} -result 1

test schematic-1.3 "loop bench at tt_27: phase margin against gorvik predict's model" -body {
    within [dict get $measured pm_deg] [dict get $predicted loop pm] [dict get $limits pm]
} -result 1

# SETTLE BENCH AGAINST THE SLEWING CURRENT
# The hand figure is the first stage's slew rate, (I0/2)/CC2. The second
# simulation is the same run's current into CC2, M10's drain current less
# M8's summed over their fingers, over the window in which the rising
# output passes from 20 to 80 % of its step.
set settlefolder [finish $settlerun]
lassign [gorvik::figures::settle $settlefolder] slewing failures
set slewing [dict create {*}$slewing]
set hand [expr {[dict get $design tail] * [dict get $design current] / 2.0 / ([dict get $design cc2] * [dict get $design unitcap])}]

test schematic-2.1 "settle bench at tt_27: rising and falling slew rate against (I0/2)/CC2 within 30 %" -body {
    list [within [expr {[dict get $slewing sr_rise_v_us] * 1e6}] $hand 30 1] [within [expr {[dict get $slewing sr_fall_v_us] * 1e6}] $hand 30 1]
} -result {1 1}

test schematic-2.2 "settle bench at tt_27: rising slew rate against CC2's current over CC2 in the same run within 10 %" -body {
    set data [gorvik::spice::table [file join $settlefolder settle_cc2.txt]]
    set tran [gorvik::spice::table [file join $settlefolder settle_tran.txt]]
    set time [gorvik::spice::column $tran settle_tran.txt time]
    set out [gorvik::spice::column $tran settle_tran.txt step_out]
    set start [lindex [gorvik::figures::edges $time [gorvik::spice::column $tran settle_tran.txt step_in]] 0 0]
    set low [lindex $out 0]
    set from [gorvik::figures::reaches $time $out $start [expr {$low + 0.2}]]
    set to [gorvik::figures::reaches $time $out $from [expr {$low + 0.8}]]
    set charge 0.0
    set previous {}
    foreach t [gorvik::spice::column $data settle_cc2.txt time] i [gorvik::spice::column $data settle_cc2.txt cc2_ua] {
        if {[llength $previous] && $t > $from && [lindex $previous 0] < $to} {
            lassign $previous t0 i0
            set charge [expr {$charge + 0.5 * ($i + $i0) * 1e-6 * (min($t, $to) - max($t0, $from))}]
        }
        set previous [list $t $i]
    }
    set current [expr {abs($charge) / ($to - $from)}]
    within [expr {[dict get $slewing sr_rise_v_us] * 1e6}] [expr {$current / ([dict get $design cc2] * [dict get $design unitcap])}] 10 1
} -result 1

# DECKS OF SIGNOFF'S BENCHES
test schematic-3.1 "a bench deck from a bench that does not exist is refused" -body {
    gorvik::bench::signoff missing $corner [file join $root signoff busdrv.toml] [file join $root cells busdrv.spice]
} -returnCodes error -match glob -result "bench */benches/missing.sp is missing or unreadable"

test schematic-3.2 "a bench deck gets the configuration's spice options, seed 1 and the corner's vdd" -body {
    set deck [split [gorvik::bench::signoff op $corner [file join $root signoff busdrv.toml] [file join $root cells busdrv.spice]] \n]
    regexp -line {^options = "([^"]*)"} [gorvik::readfile [file join $root signoff busdrv.toml] configuration] -> options
    list [expr {[lsearch -exact $deck ".option seed=1 $options"] >= 0}] [expr {[lsearch -exact $deck ".param vdd=1.8"] >= 0}]
} -result {1 1}

file delete -force $scratch
cleanupTests
