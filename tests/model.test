package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

proc near {value reference share} {
    expr {abs($value / $reference - 1.0) <= $share}
}

# A pole dict as gorvik::model::poles gives it
proc pole {frequency {weight 1.0} {node n} {im 0.0}} {
    dict create pole [list [expr {-2.0 * acos(-1) * $frequency}] $im] frequency $frequency node $node \
        share 1.0 residue {1.0 0.0} weight $weight
}

# A response A/((1 + s/p1)(1 + s/p2)...) on points from 1 Hz to 1 GHz, 100 a decade
proc response {gain poles} {
    set result {}
    for {set k 0} {$k <= 900} {incr k} {
        set f [expr {10.0 ** ($k / 100.0)}]
        set h [list $gain 0.0]
        foreach p $poles {
            set h [gorvik::model::cquotient $h [list 1.0 [expr {$f / $p}]]]
        }
        lappend result [list $f {*}$h]
    }
    return $result
}

# THE SOLVER AND THE POLES
# Two RC sections of 1 kOhm and 1 nF: the poles are -(3 +- sqrt 5)/(2 R C),
# -381966 and -2618034 rad/s
proc ladder {} {
    set network [gorvik::model::network {n1 n2} {in}]
    set network [gorvik::model::branch $network g in n1 1e-3]
    set network [gorvik::model::branch $network c n1 0 1e-9]
    set network [gorvik::model::branch $network g n1 n2 1e-3]
    gorvik::model::branch $network c n2 0 1e-9
}

test model-1.1 {the RC ladder's two poles in closed form} -body {
    lmap pole [gorvik::model::ordered [gorvik::model::poles [ladder] {in 1} n2]] {
        format %.0f [lindex [dict get $pole pole] 0]
    }
} -result {-381966 -2618034}

test model-1.2 {the RC ladder passes its input at 1 mHz} -body {
    set dc [gorvik::model::cabs [gorvik::model::transfer [ladder] {in 1} n2 1e-3]]
    format %.6f $dc
} -result 1.000000

test model-1.3 {eigenvalues of a 3 x 3 real matrix} -body {
    lsort -real [lmap value [gorvik::model::eigenvalues {{1 2 3} {4 5 6} {7 8 10}}] {
        format %.4f [lindex $value 0]
    }]
} -result {-0.9057 0.1982 16.7075}

test model-1.4 {a complex pair: -0.1 +- j 0.99499} -body {
    lsort [lmap value [gorvik::model::eigenvalues {{0 1} {-1 -0.2}}] {
        format "%.5f %.5f" {*}$value
    }]
} -result {{-0.10000 -0.99499} {-0.10000 0.99499}}

test model-1.5 {the solver on a 2 x 2 system of integers} -body {
    lmap value [gorvik::model::solve {{{2 0} {1 0}} {{1 0} {3 0}}} {{3 0} {5 0}}] {
        format "%.6f %.6f" {*}$value
    }
} -result {{0.800000 0.000000} {1.400000 0.000000}}

refused model-1.6 {a singular matrix} {
    gorvik::model::solve {{{1 0} {2 0}} {{2 0} {4 0}}} {{1 0} {1 0}}
} {the matrix is singular at column 1 *}

refused model-1.7 {a garbled entry} {
    gorvik::model::solve {{{1 0} {2 x}} {{2 0} {4 0}}} {{1 0} {1 0}}
} {entry (0, 1) of the matrix is '2 x', not a complex number}

refused model-1.8 {a row short of the matrix's size} {
    gorvik::model::solve {{{1 0} {2 0}} {{2 0}}} {{1 0} {1 0}}
} {row 1 of the matrix has 1 entries, not 2}

refused model-1.9 {eigenvalues of a garbled matrix} {
    gorvik::model::eigenvalues {{1 2} {3 nan}}
} {*not a number*}

refused model-1.10 {eigenvalues of a matrix that is not square} {
    gorvik::model::eigenvalues {{1 2} {3}}
} {row 1 of the matrix has 1 entries, not 2}

refused model-1.11 {poles of a network with a node that has no capacitance} {
    set network [gorvik::model::network {n1 n2 n3} {in}]
    set network [gorvik::model::branch $network g in n1 1e-3]
    set network [gorvik::model::branch $network c n1 0 1e-9]
    set network [gorvik::model::branch $network g n1 n2 1e-3]
    set network [gorvik::model::branch $network c n2 0 1e-9]
    gorvik::model::poles [gorvik::model::branch $network g n2 n3 1e-3] {in 1} n2
} {the capacitance matrix is singular, so some node has no capacitance: *}

refused model-1.12 {a network that names a node twice} {
    gorvik::model::network {x y x} {}
} {the nodes x, y, x hold a name twice}

refused model-1.13 {a branch to a node the network lacks} {
    gorvik::model::branch [ladder] g n1 n9 1e-3
} {the network has no node, input or alias n9}

# One RC section of 1 kOhm and 1 nF, its output at the network's first
# node: the pole is -1/(R C) = -1e6 rad/s, and the node takes the whole
# share and the term the whole response
test model-1.14 {one RC section read at the first node: its pole, node, share and weight} -body {
    set network [gorvik::model::network {n1} {in}]
    set network [gorvik::model::branch $network g in n1 1e-3]
    set network [gorvik::model::branch $network c n1 0 1e-9]
    set pole [lindex [gorvik::model::poles $network {in 1} n1] 0]
    list [format %.0f [lindex [dict get $pole pole] 0]] [dict get $pole node] \
        [format %.6f [dict get $pole share]] [format %.6f [dict get $pole weight]]
} -result {-1000000 n1 1.000000 1.000000}

# PICKING, IN BOTH ORDERS
foreach {number order} {1 {1e6 5e6} 2 {5e6 1e6}} {
    test model-2.$number "unequal poles given as $order are ordered 1 MHz first" -body {
        lmap pole [gorvik::model::ordered [lmap f $order {pole $f}]] {dict get $pole frequency}
    } -result {1e6 5e6}
}

test model-2.3 {a complex pair keeps the entry of positive imaginary part} -body {
    set pair [list [pole 2e6 1.0 a 1e7] [pole 2e6 1.0 b -1e7] [pole 1e6]]
    lmap pole [gorvik::model::ordered $pair] {dict get $pole node}
} -result {n a}

test model-2.4 {visible poles: weight 0.5 is kept, 0.4999 is left out} -body {
    lmap pole [gorvik::model::visible [list [pole 1e6 0.4999 doublet] [pole 2e6 0.5 kept] [pole 1e3 1.0 first]]] {
        dict get $pole node
    }
} -result {first kept}

foreach {number order} {1 {2e6 1e8} 2 {1e8 2e6}} {
    test model-2.[expr {4 + $number}] "the pole nearest 10 MHz of $order on a log scale is 2 MHz" -body {
        dict get [gorvik::model::nearest [lmap f $order {pole $f}] 1e7] frequency
    } -result 2e6
}

refused model-2.7 {the nearest of no poles} {
    gorvik::model::nearest {} 1e7
} {no pole to pick the nearest of}

# FIGURES FROM A RESPONSE
test model-3.1 {the first pole of one pole at 1 kHz is its -3 dB point} -body {
    near [gorvik::predict::dominant [response 1e4 {1e3}]] 1e3 0.01
} -result 1

refused model-3.2 {a response that never falls 3 dB} {
    gorvik::predict::dominant [response 1e4 {1e12}]
} {the open loop never falls 3 dB under its gain at 1.0 Hz}

foreach {number order} {1 {5e7 2e8} 2 {2e8 5e7}} {
    test model-3.[expr {2 + $number}] "poles above the first given as $order: the fit finds 50 and 200 MHz" -body {
        lassign [gorvik::predict::upper [response 1e4 [list 1e3 {*}$order]] 1e3 1e7] second third
        list [near $second 5e7 0.01] [near $third 2e8 0.01]
    } -result {1 1}
}

refused model-3.5 {the fit with too few points} {
    gorvik::predict::upper [lrange [response 1e4 {1e3 5e7}] 0 10] 1e3 1e7
} {the open loop has 0 points from a quarter to four times the GBW, the fit needs 3}

# Two poles at 1 kHz and 10 MHz and a gain of 1e4: the crossover solves
# |T| = 1 and the margin is 180 less both poles' phase there
test model-3.6 {margin of a two-pole loop against its closed form} -body {
    set loop [gorvik::figures::crossing [response 1e4 {1e3 1e7}]]
    set low 1e5
    set high 1e8
    for {set k 0} {$k < 100} {incr k} {
        set f [expr {sqrt($low * $high)}]
        if {1e4 / hypot(1.0, $f / 1e3) / hypot(1.0, $f / 1e7) > 1.0} {set low $f} else {set high $f}
    }
    set pm [expr {180.0 - (atan($f / 1e3) + atan($f / 1e7)) * 180.0 / acos(-1)}]
    list [near [dict get $loop crossover] $f 0.005] [expr {abs([dict get $loop pm] - $pm) < 0.2}] [dict get $loop crossings]
} -result {1 1 1}

# Four points with two 0 dB crossings at margins of 90 and 30 degrees, in
# both orders; the crossing between them lies at 60
foreach {number phases least} {1 {-90 -90 -150 -150} 30.0 2 {-150 -150 -90 -90} 30.0} {
    test model-3.[expr {6 + $number}] "the least margin of three crossings, phases $phases" -body {
        set points [lmap f {1e6 2e6 4e6 8e6} m {2.0 0.5 2.0 0.5} p $phases {
            list $f [expr {$m * cos($p * acos(-1) / 180.0)}] [expr {$m * sin($p * acos(-1) / 180.0)}]
        }]
        set loop [gorvik::figures::crossing $points]
        list [format %.1f [dict get $loop pm]] [dict get $loop crossings]
    } -result [list $least 3]
}

refused model-3.9 {a loop gain that never crosses 0 dB} {
    gorvik::figures::crossing [response 0.5 {1e3}]
} {the loop gain never crosses 0 dB between 1.0 and 1000000000.0 Hz}

test model-3.10 {the open copy's DC loop taken out: A = H/(1 - H b) at 1 Hz} -body {
    set w [expr {2.0 * acos(-1)}]
    set b [expr {1.0 / (1.0 - $w * $w * 1e6)}]
    set a {30000.0 -20.0}
    set h [gorvik::model::cquotient $a [gorvik::model::csum {1.0 0.0} [gorvik::model::cproduct $a [list $b 0.0]]]]
    lassign [lindex [gorvik::predict::opened [list [list 1.0 {*}$h]]] 0] f re im
    format "%.4f %.4f" $re $im
} -result {30000.0000 -20.0000}

refused model-3.11 {AC data without the column asked for} {
    gorvik::figures::points [dict create frequency {1 10} open_re {1 1}] open_re open_im
} {the AC data have no column open_im}

# VDSsat at gms/gds = 10: ratios 2, 6, 11 and 21 at 0.1 to 0.4 V cross 10
# at 0.2 + 0.1 (10 - 6)/(11 - 6) = 0.28 V
test model-3.12 {VDSsat between two sweep points} -body {
    format %.4f [gorvik::predict::saturation {0.1 0.2 0.3 0.4} {1e-4 1e-4 1e-4 1e-4} {0 0 0 0} {1e-4 2e-5 1e-5 5e-6} 10.0]
} -result 0.2800

refused model-3.13 {a sweep whose gms/gds never reaches 10} {
    gorvik::predict::saturation {0.1 0.2} {1e-4 1e-4} {0 0} {1e-4 5e-5} 10.0
} {the drain sweep's gms/gds never reaches 10.0}

refused model-3.14 {a sweep with gds = 0} {
    gorvik::predict::saturation {0.1 0.2} {1e-4 1e-4} {0 0} {1e-4 0} 10.0
} {the drain sweep has gds = 0 at VDS = 0.2}

# ROWS JUST PAST EACH LIMIT
foreach {number predicted measured limit kind verdict} {
    1 1.0 1.2001 20 relative fail
    2 1.0 1.1999 20 relative pass
    3 1.0 0.7999 20 relative fail
    4 1.0 0.8001 20 relative pass
    5 80.0 83.01 3 absolute fail
    6 80.0 82.99 3 absolute pass
    7 80.0 76.99 3 absolute fail
    8 60.0 70.01 10 absolute fail
    9 60.0 49.99 10 absolute fail
    10 1.0 5.0 - relative -
} {
    test model-4.$number "row: predicted $predicted, measured $measured, limit $limit $kind" -body {
        dict get [gorvik::predict::row figure where $predicted $measured $limit $kind unit] verdict
    } -result $verdict
}

refused model-4.11 {a row with a measured value that is not a number} {
    gorvik::predict::row gm M1 1e-4 nan 20 relative S
} {gm of M1: the measured value 'nan' is not a number}

refused model-4.12 {a relative row on a zero prediction} {
    gorvik::predict::row gm M1 0 1e-4 20 relative S
} {gm of M1: the prediction is zero, so no relative error}

# BUSDRV AT TT_27
set limitspath signoff/busdrv.limits.toml
set rows [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]
set conditions [gorvik::size::conditions $limitspath]
set targets [gorvik::size::targets spec/busdrv.tcl]
set table [gorvik::acm::load devices/sky130_acm.tcl]
set design [gorvik::size::design $table $targets $conditions $rows]
set point [gorvik::model::point $design tt_27 rest]
set devices [gorvik::size::devices $design]
set frequencies [lmap k [lsearch -all [lrepeat 181 x] x] {expr {10.0 ** ($k / 20.0)}}]

proc gain {network} {
    expr {20.0 * log10([gorvik::model::cabs [gorvik::model::transfer $network {inp 1} out 1.0]])}
}
proc loop {network} {
    gorvik::figures::crossing [gorvik::predict::modelled $network {inp 1} out $::frequencies]
}
proc psrr {network} {
    expr {-20.0 * log10([gorvik::model::cabs [gorvik::model::transfer $network {vdd 1} out 1e5]])}
}

test model-5.1 {ACM charge model: Cgs is 2/3 of Cox in strong inversion, saturated} -body {
    set m1 [dict get $devices M1]
    set caps [gorvik::model::capacitances $table $m1 tt_27 1.3 1e6 0.0]
    set count [expr {[dict get $m1 fingers] * [gorvik::size::parallel $m1] * [dict get $m1 chain]}]
    set cox [expr {$count * $::gorvik::size::cox * [dict get $m1 width] * [dict get $m1 length] * 1e-12}]
    near [expr {[dict get $caps cgs] - [dict get $caps cgd]}] [expr {2.0 / 3.0 * $cox}] 0.01
} -result 1

test model-5.2 {ACM charge model: Cgs = Cgd at VDS = 0} -body {
    set caps [gorvik::model::capacitances $table [dict get $devices M1] tt_27 1.3 10.0 10.0]
    expr {[dict get $caps cgs] == [dict get $caps cgd]}
} -result 1

# The charge matrix: rows and columns sum to zero (charge and a common
# shift of every terminal move nothing), Ward and Dutton's 4/15 at the
# drain in strong inversion, half the source's charge in weak inversion,
# reciprocal at VDS = 0 and not in saturation
proc sums {matrix} {
    set worst 0.0
    foreach j {g d s b} {
        set row 0.0
        set column 0.0
        foreach k {g d s b} {
            set row [expr {$row + [dict get $matrix $j $k]}]
            set column [expr {$column + [dict get $matrix $k $j]}]
        }
        set worst [expr {max($worst, abs($row), abs($column))}]
    }
    return $worst
}

test model-5.6 {charge matrix: every row and column sums to zero, saturated and not} -body {
    list [expr {[sums [gorvik::model::charges 1.3 1.5 0.0]] < 1e-12}] [expr {[sums [gorvik::model::charges 1.3 1.5 0.4]] < 1e-12}]
} -result {1 1}

test model-5.7 {charge matrix in strong inversion, saturated: the drain's gate entry -4/15, its source entry 4n/15, the gate's 2/3} -body {
    set matrix [gorvik::model::charges 1.3 1e4 0.0]
    list [near [dict get $matrix d g] [expr {-4.0 / 15.0}] 0.01] [near [dict get $matrix d s] [expr {1.3 * 4.0 / 15.0}] 0.01] \
        [near [dict get $matrix g s] [expr {-2.0 / 3.0}] 0.01] [expr {[dict get $matrix g d] == 0}]
} -result {1 1 1 1}

test model-5.8 {charge matrix in weak inversion, saturated: Cgs is qs/2, the charge's mean over the channel} -body {
    near [expr {-[dict get [gorvik::model::charges 1.3 1e-4 0.0] g s]}] 0.5e-4 0.01
} -result 1

test model-5.9 {charge matrix: reciprocal between gate and drain at VDS = 0, not in saturation} -body {
    set flat [gorvik::model::charges 1.3 2.0 2.0]
    set saturated [gorvik::model::charges 1.3 2.0 0.0]
    list [near [dict get $flat d g] [dict get $flat g d] 1e-9] [expr {[dict get $saturated g d] == 0}] [expr {[dict get $saturated d g] < -0.05}]
} -result {1 1 1}

# The kit's matrix between the charge step's levels: in log level between
# the two that hold the level, held at the first and last outside them
set rows {{1 2 3 4 5 6 7 8 9} {3 4 5 6 7 8 9 10 11}}
test model-5.10 {the kit's matrix halfway in log level between two levels, and held below the first and above the last} -body {
    list [dict get [gorvik::model::kit {1 10} $rows [expr {sqrt(10.0)}]] d s] [dict get [gorvik::model::kit {1 10} $rows 0.1] g g] \
        [dict get [gorvik::model::kit {1 10} $rows 100.0] s s]
} -result {7.0 1.0 11.0}

test model-5.11 {the kit's matrix at a level of the middle of three, from both sides} -body {
    set three {{1 1 1 1 1 1 1 1 1} {2 2 2 2 2 2 2 2 2} {5 5 5 5 5 5 5 5 5}}
    list [dict get [gorvik::model::kit {1 10 100} $three 10.0] g d] [format %.4f [dict get [gorvik::model::kit {1 10 100} $three 9.999999] g d]] \
        [format %.4f [dict get [gorvik::model::kit {1 10 100} $three 10.0001] g d]]
} -result {2.0 2.0000 2.0000}

refused model-5.12 {a charge step of two rows for three levels} {
    gorvik::model::kit {1 3 10} $rows 2.0
} {the table's charge step has 2 rows for 3 levels}

refused model-5.13 {a garbled entry of the charge step} {
    gorvik::model::kit {1 10} {{1 2 3 4 5 6 7 8 9} {3 4 5 6 7x 8 9 10 11}} 2.0
} {the table's charge step holds '5' and '7x' for cdd, not numbers}

test model-5.14 {a saturated device at a level of the charge step takes the kit's matrix for every finger} -body {
    set m8 [dict get $devices M8]
    set entry [gorvik::acm::entry $table [dict get $m8 device] [dict get $m8 length] [dict get $m8 width] tt_27]
    set row [lindex [dict get $entry charge] [lsearch -real [dict get $table charges] 3]]
    set count [expr {[dict get $m8 fingers] * [gorvik::size::parallel $m8] * [dict get $m8 chain]}]
    set caps [gorvik::model::capacitances $table $m8 tt_27 1.3 3.0 0.0]
    list [near [dict get $caps charge d s] [expr {$count * [lindex $row 5]}] 1e-9] \
        [near [dict get $caps charge g s] [expr {$count * [lindex $row 2]}] 1e-9] \
        [near [dict get $caps cgs] [expr {-$count * [lindex $row 2] + [dict get $caps overlap]}] 1e-9]
} -result {1 1 1}

refused model-5.15 {a table without the charge step} {
    set m1 [dict get $devices M1]
    set bare $table
    foreach key [dict keys [dict get $table entries]] {
        dict unset bare entries $key charge
    }
    gorvik::model::capacitances $bare $m1 tt_27 1.3 10.0 0.0
} {the ACM table has no charge for nfet_01v8 L=* at tt_27; rebuild it with gorvik extract}

refused model-5.3 {a table without the capacitance step} {
    set m1 [dict get $devices M1]
    set bare $table
    foreach key [dict keys [dict get $table entries]] {
        dict unset bare entries $key cgd
    }
    gorvik::model::capacitances $bare $m1 tt_27 1.3 10.0 0.0
} {the ACM table has no cgd for nfet_01v8 L=* at tt_27; rebuild it with gorvik extract}

# The body effect: with the source 1 V over the bulk, n falls, and with it
# an nfet's gms = gm + gmbs + gds at a fixed current. One finger of MS,
# diode-connected at its own current in ngspice, against the model's MS;
# the table's n and nb are fitted at VSB = 0 alone.
test model-5.4 {body effect: MS's gms at VSB = 1 V over that at 0, the model's within 2 % of ngspice's} -body {
    set ms [dict get $devices MS]
    set op [dict get $design checks operating tt_27 rest MS]
    set model [lmap vsb {0.0 1.0} {
        dict get [gorvik::model::device $table $ms tt_27 [dict get $op id] [dict get $op vds] $vsb] gms
    }]
    set instance "@m.xm.m[gorvik::extract::model nfet_01v8]"
    set lines [list "ibias 0 g [expr {[dict get $op id] / [dict get $ms fingers]}]" "vs s 0 {vsb}" ".param vsb=0" \
        "xm g g s 0 [gorvik::extract::model nfet_01v8] w=[dict get $ms width] l=[dict get $ms length] nf=1" \
        .control op "print $instance\[gm\] $instance\[gmbs\] $instance\[gds\]" "alterparam vsb=1" reset op \
        "print $instance\[gm\] $instance\[gmbs\] $instance\[gds\]" .endc]
    set corner [dict merge [dict get $table corners tt_27] {name tt_27}]
    set run [gorvik::spice::batch [file join $root build test model.[pid] body] \
        [gorvik::bench::deck "MS alone at VSB = 0 and 1 V" $corner $lines /dev/null]]
    set values [lmap {-> value} [regexp -all -inline -line {^@\S+ = (\S+)$} [dict get $run log]] {set value}]
    if {[llength $values] != 6} {
        error "ngspice printed [llength $values] of MS's 6 figures, status [dict get $run status]"
    }
    lassign $values gm0 gmbs0 gds0 gm1 gmbs1 gds1
    set measured [expr {($gm1 + $gmbs1 + $gds1) / ($gm0 + $gmbs0 + $gds0)}]
    set predicted [expr {[lindex $model 1] / [lindex $model 0]}]
    list [format %.4f $predicted] [format %.4f $measured] [expr {abs($predicted / $measured - 1.0) <= 0.02}]
} -match glob -result {* * 1}

set open [gorvik::model::full $design tt_27 rest open]

# The DC gain by hand: the pair's half gm1 into R_X, the cascoded
# resistance of X and Y, times the output stage into 10 kOhm and both
# output devices' gds, with MP driven from X through MI into the diode MD
test model-6.1 {DC gain (gm1/2) R_X (gmMN + gmMP gmMI/gMD) / gOUT against the full model within 1 dB} -body {
    foreach name {M1 MN MP MI MD} {
        set $name [dict get $point $name]
    }
    set rx [dict get $design checks rx tt_27]
    set gout [expr {1.0 / [dict get $conditions resistance] + [dict get $MN gds] + [dict get $MP gds]}]
    set stage [expr {[dict get $MN gm] + [dict get $MP gm] * [dict get $MI gm] / ([dict get $MD gm] + [dict get $MD gds] + [dict get $MI gds])}]
    set hand [expr {20.0 * log10([dict get $M1 gm] / 2.0 * $rx * $stage / $gout)}]
    expr {abs($hand - [gain $open]) <= 1.0}
} -result 1

# (A3.13) as the thesis prints it, GBW = 2 gmI/CC2 with gmI = gm1/2, counts
# both X and Y at the output; in busdrv CC1 returns to F1, so above G's pole
# only Y reaches OUT and GBW = gmI/CC2 (review case E-3)
test model-6.2 {GBW by hand from (A3.13) with Y alone within 20 % of the full model, and the printed form's factor 2 outside it} -body {
    set gmi [expr {[dict get $point M1 gm] / 2.0}]
    set cc2 [expr {[dict get $design cc2] * [dict get $design unitcap]}]
    set model [dict get [loop $open] crossover]
    set hand [expr {$gmi / (2.0 * acos(-1) * $cc2)}]
    list [near $hand $model 0.2] [near [expr {2.0 * $hand}] $model 0.2]
} -result {1 0}

test model-6.3 {the first pole is set at OUT and the second at SY, the Y side's cascode} -body {
    lmap pole [lrange [gorvik::model::visible [gorvik::model::poles $open {inp 1} out]] 0 1] {dict get $pole node}
} -result {out sy}

# Review case R1-3: with CC1 and CC2 at a quarter, (A3.5) in the thesis's
# form stays near 85 degrees, while the full model's margin collapses
test model-6.4 {R1-3: CC at a quarter, the full model's margin under 55 degrees, the bare (A3.5) over 75} -body {
    set quarter $design
    dict set quarter unitcap [expr {[dict get $design unitcap] / 4.0}]
    list [expr {[dict get [loop [gorvik::model::full $quarter tt_27 rest open]] pm] < 55.0}] \
        [expr {[dict get [loop [gorvik::model::four $quarter tt_27 rest 0]] pm] > 75.0}] \
        [expr {[dict get [loop [gorvik::model::four $quarter tt_27 rest 1]] pm] < 55.0}]
} -result {1 1 1}

# Review case R1-4: CC1 moved from F1, which follows VDD, to SX, which is
# held against VSS. PSRR then falls toward (CC2/CC1) GBW/f, 44.6 dB here.
test model-6.5 {R1-4: CC1 returned to SX loses more than 25 dB of PSRR at 100 kHz, and ends under 55 dB} -body {
    set follower [gorvik::model::full $design tt_27 rest follower]
    set cc1 [expr {[dict get $design cc1] * [dict get $design unitcap]}]
    set moved [gorvik::model::branch $follower c g f1 [expr {-$cc1}]]
    set moved [gorvik::model::branch $moved c g sx $cc1]
    list [expr {[psrr $follower] - [psrr $moved] > 25.0}] [expr {[psrr $moved] < 55.0}]
} -result {1 1}

file delete -force [file join $root build test model.[pid]]
cleanupTests
