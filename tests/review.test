package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test review.[pid]]
file mkdir $scratch
source [file join $root tests busdrv.tcl]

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

set limitspath signoff/busdrv.limits.toml
set table [gorvik::acm::load devices/sky130_acm.tcl]
set conditions [gorvik::size::conditions $limitspath]
set targets [gorvik::size::targets spec/busdrv.tcl]
set ports [gorvik::size::ports signoff/busdrv.toml]
set limit [lindex [dict get [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath] psrr_vdd_100k] 1]

# THE NETWORK LEFT OUT
# A copy of the project writes busdrv without RS and CS through a planted
# change, so the class AB loop runs without its own compensation
set copy [file join $scratch no_network]
file mkdir $copy
foreach part {bin lib spec devices signoff} {
    file copy [file join $root $part] $copy
}
exec patch -p1 -d $copy -i [file join $root tests patches classab_no_network.patch]
lassign [gorvik [file join $copy bin gorvik] size -out written] code output
set bare [file join $copy written busdrv.spice]
if {$code} {
    set barefailure "gorvik size with the planted change failed: $output"
}

# RUNS
# The operating point at tt_27; 3 us of the follower at tt_27 with and
# without the network, a 10 mV input step at 1 us; AC on VDD at tt_27
proc deck {corner {netlist cells/busdrv.spice} {lines {}} {sources {}}} {
    global table conditions targets ports
    set description [dict merge [dict get $table corners $corner] [dict create name $corner]]
    follower "busdrv at $corner" $description [gorvik::spice::models $description all] \
        $conditions $targets $ports $netlist $lines $sources
}

set currents {i(vvddo) i(vvssi) i(vvsso) v(x1.vcn) v(x1.vcp)}
set swing {"meas tran high max i(vvsso) from=2u to=3u" "meas tran low min i(vvsso) from=2u to=3u"}
set step [dict create inp "pulse([dict get $conditions common] [expr {[dict get $conditions common] + 0.01}] 1u 1n 1n 10u 20u)"]
set jobs [list \
    op_tt_27 [deck tt_27] [list op "print [join $currents]"] $currents \
    network [deck tt_27 cells/busdrv.spice {} $step] [list "tran 1n 3u" {*}$swing] {high low} \
    psrr [deck tt_27 cells/busdrv.spice {} {vdd "dc 1.8 ac 1"}] \
        {"ac dec 10 1k 10meg" "meas ac vdd100k find vdb(out) at=100k" "meas ac vdd1m find vdb(out) at=1meg"} {vdd100k vdd1m}]
# Middlebrook's loop gain from a voltage and a current injection: with v
# in series from SO to SI, Tv = -v(so)/v(si); with i into SI, Ti is the
# current into the SO side over the current into SI; then
# T = (Tv Ti - 1)/(Tv + Ti + 2)
set middlebrook {
    "ac dec 40 10k 1g" "let tvsave = -v(so)/v(si)"
    "alter @vinj[acmag] = 0" "alter @iinj[acmag] = 1" "ac dec 40 10k 1g"
    "let tv = ac1.tvsave" "let ti = i(vinj)/(1 - i(vinj))" "let t = (tv*ti - 1)/(tv + ti + 2)"
    "let tdb = db(t)" "let tvdb = db(tv)" "let tph = 180/pi*cph(t)"
    "meas ac crossover when tdb=0" "meas ac phase find tph when tdb=0" "meas ac low find tdb at=100k"
    "meas ac late max tdb from=30meg to=300meg" "meas ac voltage max tvdb from=30meg to=300meg"
}
lappend jobs probe [deck tt_27 cells/busdrv.spice {} {probe 1}] $middlebrook {crossover phase low late voltage}
foreach corner {sf_85 ff_85} {
    lappend jobs open_$corner [deck $corner cells/busdrv.spice {} [dict create inp "dc [dict get $conditions common] ac 1" open 1]] \
        {"ac dec 10 1 10" "meas ac gain find vdb(out) at=1"} {gain}
}
if {![info exists barefailure]} {
    lappend jobs bare [deck tt_27 $bare {} $step] [list "tran 1n 3u" {*}$swing] {high low}
}
if {[catch {simulate $scratch $jobs} runs]} {
    set failure $runs
}

proc figure {key name} {
    global runs failure
    if {[info exists failure]} {
        error $failure
    }
    dict get $runs $key $name
}

# K-1
# Without its network the loop through S oscillates; with it MN's current
# has settled within 1 % of IQ one microsecond after a 10 mV input step
test review-1.1 {K-1: without RS and CS the class AB loop oscillates at tt_27} -body {
    if {[info exists barefailure]} {error $barefailure}
    set high [figure bare high]
    set low [figure bare low]
    list [expr {$high - $low > [figure op_tt_27 i(vvsso)]}] [format "MN from %.3g to %.3g uA" [expr {$low * 1e6}] [expr {$high * 1e6}]]
} -match glob -result {1 *}

test review-1.2 {K-1: with the network MN's current settles after a 10 mV step at tt_27} -body {
    set swing [expr {[figure network high] - [figure network low]}]
    set iq [figure op_tt_27 i(vvsso)]
    list [expr {$swing < 0.01 * $iq}] [format "MN swings %.3g uA about %.4g uA" [expr {$swing * 1e6}] [expr {$iq * 1e6}]]
} -match glob -result {1 *}

# D-4
# At rest the load carries no current, so MP's current equals MN's. MD
# shares VDDO with MP, so only I(VDDO) - I(VSSI) gives MP's current.
test review-3.1 {D-4: I(VDDO) - I(VSSI) is MP's current at tt_27, I(VDDO) alone is not} -body {
    set vddo [figure op_tt_27 i(vvddo)]
    set mp [expr {$vddo - [figure op_tt_27 i(vvssi)]}]
    set mn [figure op_tt_27 i(vvsso)]
    list [expr {abs($mp / $mn - 1.0) < 0.01}] [expr {$vddo / $mn - 1.0 > 0.05}] \
        [format "I(VDDO) %.4g uA, less I(VSSI) %.4g uA, MN %.4g uA" [expr {$vddo * 1e6}] [expr {$mp * 1e6}] [expr {$mn * 1e6}]]
} -match glob -result {1 1 *}

# F-1, F-3
# Supply rejection from VDD with the self-cascoded feeds and the real
# selector, against the specification's row at tt_27
test review-4.1 {F-1, F-3: PSRR from VDD at 100 kHz at tt_27 meets its row} -body {
    set rejection [expr {-[figure psrr vdd100k]}]
    list [expr {$rejection >= $limit}] [format "%.3g dB at 100 kHz, %.3g dB at 1 MHz, limit %g dB" $rejection [expr {-[figure psrr vdd1m]}] $limit]
} -match glob -result {1 *}

# F-2
# The open-loop gain at 1 Hz where the sizing puts it least, against the
# specification's gain row
set gainlimit [lindex [dict get [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath] gain] 1]
foreach {number corner} {1 sf_85 2 ff_85} {
    test review-6.$number "F-2: the open-loop gain at $corner meets its row" -body {
        list [expr {[figure open_$corner gain] >= $gainlimit}] [format "%.2f dB, limit %g dB" [figure open_$corner gain] $gainlimit]
    } -match glob -result {1 *}
}

# K-4, R1-2
# The class AB loop at tt_27 at rest against the sizing's first estimate,
# and the voltage injection alone, which rises over 0 dB again at tens of
# MHz where the loop gain stays under it
set design [gorvik::size::design $table $targets $conditions [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]]
set estimate [dict get $design classab tt_27 rest]

test review-5.1 {R1-2: the class AB loop's phase margin at tt_27 at rest within 10 degrees of the estimate} -body {
    set measured [expr {180.0 + [figure probe phase]}]
    list [expr {abs($measured - [dict get $estimate pm]) <= 10.0}] \
        [format "Middlebrook %.1f degrees, estimate %.1f" $measured [dict get $estimate pm]]
} -match glob -result {1 *}

test review-5.2 {R1-2: the class AB loop's crossover at tt_27 at rest within a factor of 1.8 of the estimate} -body {
    set ratio [expr {[dict get $estimate crossover] / [figure probe crossover]}]
    list [expr {abs(log($ratio)) <= log(1.8)}] \
        [format "Middlebrook %.3g MHz, estimate %.3g MHz" [expr {[figure probe crossover] * 1e-6}] [expr {[dict get $estimate crossover] * 1e-6}]]
} -match glob -result {1 *}

test review-5.3 {R1-2: the class AB loop gain at 100 kHz at tt_27 within 5 dB of the estimate} -body {
    set network [dict get $design network]
    lassign [gorvik::classab::loop [dict replace [gorvik::classab::parts $design tt_27 rest] \
        resistance [dict get $network resistance] capacitance [dict get $network capacitance]] 1e5] re im
    set predicted [expr {20.0 * log10(hypot($re, $im))}]
    list [expr {abs([figure probe low] - $predicted) <= 5.0}] [format "Middlebrook %.1f dB, estimate %.1f dB" [figure probe low] $predicted]
} -match glob -result {1 *}

test review-5.4 {K-4: from 30 to 300 MHz the voltage injection alone rises over 0 dB again, the loop gain does not} -body {
    list [expr {[figure probe voltage] > 0.0 && [figure probe late] < 0.0}] \
        [format "voltage injection %.2f dB, loop gain %.2f dB at most" [figure probe voltage] [figure probe late]]
} -match glob -result {1 *}

file delete -force $scratch
cleanupTests
