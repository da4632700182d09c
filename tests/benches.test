package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test benches.[pid]]
file mkdir $scratch

# A bench deck as signoff runs it on a stand-in of tests/cases/benches
# (standin.spice unless cell names another): the corner's vdd as a
# parameter, the stand-in's sources set by params, and no kit models, run
# by gorvik::spice::batch. Returns 1 when ngspice exited non-zero (else 0),
# its output, the figures it printed and the run folder.
proc standin {key bench params {cell standin}} {
    global root scratch
    set lines [split [string trim [gorvik::readfile [file join $root benches $bench.sp] "bench"]] \n]
    set deck [list [lindex $lines 0] ".param vdd=1.8" \
        ".include \"[file join $root tests cases benches $cell.spice]\"" \
        {*}[lmap {name value} $params {string cat ".param $name=$value"}] {*}[lrange $lines 1 end]]
    set run [gorvik::spice::batch [file join $scratch $key] [join $deck \n]]
    set output [dict get $run log]
    list [expr {[dict get $run status] != 0}] $output [printed $output] [dict get $run folder]
}

# The "name = value" lines of a run's output as a dict
proc printed {output} {
    set result {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} $output] {
        dict set result $name $value
    }
    return $result
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected) + 1e-9}
}

# OP BENCH
# Hand values: the supply is the rest, the IBIAS reference and all of VDDO
# (a + d + b) and e; MN's current is a + e and MP's a + b
foreach {number b e least} {1 3u 0 mn 2 0 3u mp} {
    test benches-1.$number "op bench on the stand-in with b = $b and e = $e: the supply, MN, MP and the least of them by hand" -body {
        lassign [standin op$number op [list b $b e $e]] code output printed
        if {$code} {error $output}
        set bv [expr {[string map {u e-6} $b] * 1e6}]
        set ev [expr {[string map {u e-6} $e] * 1e6}]
        set mn [expr {30.0 + $ev}]
        set mp [expr {30.0 + $bv}]
        set supply [expr {50.0 + 5.0 + 30.0 + 4.0 + $bv + $ev}]
        list [near [dict get $printed iq_ua] $supply] [near [dict get $printed imn_ua] $mn] \
            [near [dict get $printed imp_ua] $mp] [near [dict get $printed iout_min_ua] [expr {$least eq "mn" ? $mn : $mp}]] \
            [near [dict get $printed vout_v] 0.9]
    } -result {1 1 1 1 1}
}

test benches-1.3 {op bench with no busdrv to instantiate: ngspice fails and prints no figure} -body {
    global root scratch
    set lines [split [string trim [gorvik::readfile [file join $root benches op.sp] "bench"]] \n]
    set run [gorvik::spice::batch [file join $scratch bare] \
        [join [list [lindex $lines 0] ".param vdd=1.8" {*}[lrange $lines 1 end]] \n]]
    set output [dict get $run log]
    list [regexp -nocase {error|unknown subckt|could not find} $output] [regexp -line {^iq_ua\s+=} $output]
} -result {1 0}

# A bench deck on a stand-in of its own that must run; its folder and
# figures
proc standin_cell {cell key bench params} {
    lassign [standin $key $bench $params $cell] code output printed folder
    if {$code} {
        error "ngspice failed on $bench with $cell.spice:\n$output"
    }
    list $folder $printed
}

proc figures {bench folder} {
    global root
    if {[catch {exec tclsh [file join $root bin gorvik] figures -bench $bench -dir $folder 2>@1} output]} {
        error "gorvik figures -bench $bench failed:\n$output"
    }
    printed $output
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# LOOP BENCH
# Hand values for T = 1000/((1 + jf/f1)(1 + jf/f2)), f1 = 10 kHz and f2 =
# Gt/(2 pi 5 pF) where Gt = 1/2.5k + 1/10k + 1/10k: |T| = 1 where u = f^2
# solves u^2/(f1 f2)^2 + u (1/f1^2 + 1/f2^2) + 1 - 1000^2 = 0, and the
# margin is 180 less both poles' phase there
test benches-2.1 {loop bench on a two-pole stand-in: gain, crossover and margin by hand} -body {
    lassign [standin_cell loop loop loop {}] folder
    set printed [figures loop $folder]
    set f1 1e4
    set f2 [expr {6e-4 / (2.0 * acos(-1) * 5e-12)}]
    set a [expr {1.0 / ($f1 * $f2) ** 2}]
    set b [expr {1.0 / $f1 ** 2 + 1.0 / $f2 ** 2}]
    set c [expr {1.0 - 1000.0 ** 2}]
    set crossover [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set pm [expr {180.0 - (atan($crossover / $f1) + atan($crossover / $f2)) * 180.0 / acos(-1)}]
    set mhz [expr {$crossover * 1e-6}]
    list [within [dict get $printed gain_db] 60.0 0.001] [within [dict get $printed gbw_mhz] $mhz [expr {1e-3 * $mhz}]] \
        [within [dict get $printed pm_deg] $pm 0.02] [dict get $printed crossings] \
        [expr {[dict get $printed gm_db] == Inf}] [within [dict get $printed worst_mhz] $mhz [expr {1e-3 * $mhz}]]
} -result {1 1 1 1 1 1}

# PSRR BENCH
# Hand values: VDD reaches OUT with 1e-3 and a pole at 1 MHz, so 60 dB and
# 0.04 dB more at 100 kHz and 3.01 dB more at 1 MHz; VSS with a flat 1e-2,
# so 40 dB
test benches-3.1 {psrr bench on a stand-in with known rail gains: vdd and vss figures by hand} -body {
    lassign [standin_cell psrr psrr psrr {}] folder printed
    list [within [dict get $printed vdd_100k_db] [expr {60.0 + 10.0 * log10(1.01)}] 0.001] \
        [within [dict get $printed vdd_1m_db] [expr {60.0 + 10.0 * log10(2.0)}] 0.001] \
        [within [dict get $printed vss_100k_db] 40.0 0.001]
} -result {1 1 1}

# SETTLE BENCH
# The stand-in's pole is RC = 20 us and its gain 1998, so the inverting
# amplifier (feedback 1/2) settles with tau = 20 us/1000 = 20 ns and the
# follower with 20 us/1999. Each output step is S = 0.999 V, the DC gain
# being 0.999. The input ramps in Tr = 1 ns, after which the error is
# S tau (1 - exp(-Tr/tau))/Tr, so without slew the band of S/1000 is
# reached at t = Tr + tau ln(1000 tau (1 - exp(-Tr/tau))/Tr), 138.66 ns
# on both edges. From 20 to 80 % the output takes tau ln 4.
# With slew rates SR, the output slews until the error is SR tau and then
# decays, so t = (S - SR tau)/SR + tau ln(SR tau/(S/1000)), and 20 to 80 %
# is all slewing for SR tau under 0.2 S.
# The follower's 10 mV step meets a lead of 0.1 with 100 ns past the
# loop; in shares of its step s = 10 mV 1998/1999 the output is
# 1 + k exp(-t/100n) - exp(-t/tauf) with k = 0.1 1999/1998, whose peak
# lies at ln(100n/(k tauf))/(1/tauf - 1/100n).
# Trapezoidal steps of 2 ns shorten the 20 ns decays by about 0.1 ns,
# hence the tolerance of 0.25 ns on settling times.
proc overshoot_by_hand {} {
    set tauf [expr {20e-6 / 1999.0}]
    set k [expr {0.1 * 1999.0 / 1998.0}]
    set peak [expr {log(100e-9 / ($k * $tauf)) / (1.0 / $tauf - 1.0 / 100e-9)}]
    expr {100.0 * ($k * exp(-$peak / 100e-9) - exp(-$peak / $tauf))}
}

test benches-4.1 {settle bench on a one-pole stand-in without slew: both edges by hand, equal} -body {
    lassign [standin_cell settle settle settle {}] folder
    set printed [figures settle $folder]
    set tau 20e-9
    set ramp 1e-9
    set t [expr {1e9 * ($ramp + $tau * log(1000.0 * $tau * (1.0 - exp(-$ramp / $tau)) / $ramp))}]
    set rate [expr {0.6 * 0.999 / ($tau * log(4.0)) * 1e-6}]
    list [within [dict get $printed t_rise_ns] $t 0.25] [within [dict get $printed t_fall_ns] $t 0.25] \
        [within [dict get $printed t_ns] $t 0.25] \
        [within [dict get $printed sr_rise_v_us] $rate [expr {0.005 * $rate}]] \
        [within [dict get $printed sr_fall_v_us] $rate [expr {0.005 * $rate}]] \
        [within [dict get $printed overshoot_pct] [overshoot_by_hand] 0.01]
} -result {1 1 1 1 1 1}

# Hand values with a rise at 4 V/us and a fall at 8 V/us: 317.42 and
# 206.40 ns. MP gives up swing SR = 1 pF 4 V/us = 4 uA while the output
# rises and MN 8 uA while it falls, from 30 uA each; the supply's peak is
# the rest 50, IBIAS 5, VDDO's 34 and the 8 uA of the fall.
test benches-4.2 {settle bench on a slewing stand-in: rise and fall apart, each by hand} -body {
    lassign [standin_cell settle settle_slew settle {rise 4 fall 8}] folder
    set printed [figures settle $folder]
    set tau 20e-9
    set step 0.999
    foreach name {rise fall} rate {4e6 8e6} {
        set settled($name) [expr {1e9 * (($step - $rate * $tau) / $rate + $tau * log($rate * $tau / ($step / 1000.0)))}]
    }
    list [within [dict get $printed t_rise_ns] $settled(rise) 0.25] [within [dict get $printed t_fall_ns] $settled(fall) 0.25] \
        [within [dict get $printed t_ns] $settled(rise) 0.25] \
        [within [dict get $printed sr_rise_v_us] 4.0 0.01] [within [dict get $printed sr_fall_v_us] 8.0 0.01] \
        [within [dict get $printed imn_rise_ua] 30.0 0.05] [within [dict get $printed imp_rise_ua] 26.0 0.05] \
        [within [dict get $printed imn_fall_ua] 22.0 0.05] [within [dict get $printed imp_fall_ua] 30.0 0.05] \
        [within [dict get $printed isupply_peak_ua] 97.0 0.05] \
        [within [dict get $printed overshoot_pct] [overshoot_by_hand] 0.01]
} -result {1 1 1 1 1 1 1 1 1 1 1}

# CLASSAB BENCH
# Hand values for one pole at 100 kHz and a loop gain A, half the
# stand-in's gain: the crossover is 100 kHz sqrt(A^2 - 1) and the margin
# 180 - atan(sqrt(A^2 - 1)). A one-pole loop never reaches -180 degrees,
# so the gain margin is Inf and the least of it is the first state, rest.
proc classab_by_hand {gain} {
    set x [expr {sqrt($gain * $gain - 1.0)}]
    list [expr {0.1 * $x}] [expr {180.0 - atan($x) * 180.0 / acos(-1)}]
}

test benches-5.1 {classab bench on a one-pole stand-in, the same at every level: crossover and margin by hand} -body {
    lassign [standin_cell classab classab classab {}] folder
    set printed [figures classab $folder]
    lassign [classab_by_hand 10.0] ugf pm
    list [within [dict get $printed classab_ugf_mhz] $ugf [expr {1e-4 * $ugf}]] \
        [within [dict get $printed classab_pm_deg] $pm 0.01] \
        [expr {[dict get $printed classab_gm_db] == Inf}] [dict get $printed classab_gm_at_v] \
        [dict get $printed classab_crossings]
} -result {1 1 1 0.9 1}

# The loop gain is 10 at rest and rises by 20 per volt over 0.9 V and 10
# per volt under it: the least crossover is the rest's (A = 10) and the
# least margin lies at 1.65 V (A = 25)
test benches-5.2 {classab bench with the loop gain rising off 0.9 V: least crossover at rest, least margin at 1.65 V} -body {
    lassign [standin_cell classab classab_level classab {above 40 below 20}] folder
    set printed [figures classab $folder]
    lassign [classab_by_hand 10.0] ugf
    lassign [classab_by_hand 25.0] -> pm
    list [within [dict get $printed classab_ugf_mhz] $ugf [expr {1e-4 * $ugf}]] \
        [within [dict get $printed classab_pm_deg] $pm 0.01] [dict get $printed classab_pm_at_v] \
        [dict get $printed classab_gm_at_v] [dict get $printed classab_crossings]
} -result {1 1 1.65 0.9 1}

file delete -force $scratch
cleanupTests
