package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test opcheck.[pid]]
file mkdir $scratch
set cases [file join tests cases opcheck]

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

proc case {name} {
    gorvik::readfile [file join $::cases $name] "test case"
}

set limitspath signoff/busdrv.limits.toml
set rows [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]
set conditions [gorvik::size::conditions $limitspath]
set targets [gorvik::size::targets spec/busdrv.tcl]
set table [gorvik::acm::load devices/sky130_acm.tcl]
set ports [gorvik::size::ports signoff/busdrv.toml]
set sizes [dict get [gorvik::size::parse [gorvik::readfile spec/busdrv_sizes.tcl "sizes file"]] devices]
set design [gorvik::size::design $table $targets $conditions $rows]
set check [dict get $targets cascode check]
set netlist cells/busdrv.spice

# PRINTED FIGURES
set printedvectors {i(vvsso_rest) @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8[vds] @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8[gds]}

test opcheck-1.1 {three printed vectors asked for in capitals parse to lower-case keys} -body {
    set values [gorvik::opcheck::printed [case printed_good.txt] [string toupper $printedvectors] "the case"]
    list [dict keys $values] [dict get $values @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8\[vds\]]
} -result [list [string tolower [lrange $printedvectors 0 end]] 2.2315639819e-01]

refused opcheck-1.2 {M9's gds not printed} {
    gorvik::opcheck::printed [case printed_missing.txt] $printedvectors "the case"
} {the case printed no value for @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8\[gds\]}

refused opcheck-1.3 {M9's VDS printed twice} {
    gorvik::opcheck::printed [case printed_twice.txt] $printedvectors "the case"
} {the case printed @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8\[vds\] twice}

refused opcheck-1.4 {M9's VDS printed as 1.2.3} {
    gorvik::opcheck::printed [case printed_garbled.txt] $printedvectors "the case"
} {the case printed '1.2.3' for @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8\[vds\], not a number}

refused opcheck-1.5 {M9's gds printed as nan} {
    gorvik::opcheck::printed [case printed_nan.txt] $printedvectors "the case"
} {the case printed 'nan' for @m.xrest.xm9_1.msky130_fd_pr__nfet_01v8\[gds\], not a number}

# START CURRENTS
# I(VSSO) 40 uA, I(VDDO) 45 uA and I(VSSI) 5 uA: MP carries 40 uA, not 45 or 50
foreach {number name} {1 outputs_op.txt 2 outputs_tran.txt} {
    test opcheck-2.$number "MN and MP from the currents of $name" -body {
        set currents [gorvik::opcheck::outputs [case $name] "the case"]
        format "MN %.4g uA, MP %.4g uA" [expr {[dict get $currents mn] * 1e6}] [expr {[dict get $currents mp] * 1e6}]
    } -result {MN 40 uA, MP 40 uA}
}

refused opcheck-2.3 {a start without I(VSSI)} {
    gorvik::opcheck::outputs [case outputs_no_vssi.txt] "the case"
} {the case printed no value for i_vvssi}

refused opcheck-2.4 {a start with I(VDDO) printed as 4.5.0e-05} {
    gorvik::opcheck::outputs [case outputs_garbled.txt] "the case"
} {the case printed '4.5.0e-05' for i_vvddo, not a number}

refused opcheck-2.5 {a start with I(VSSO) printed twice} {
    gorvik::opcheck::outputs [case outputs_twice.txt] "the case"
} {the case printed i_vvsso twice}

# JUDGING
# VDS 0.1 mV and gms/gds 0.01 either side of vdsat = 0.2 V and the check gain
foreach {number state name role vds gain verdict} [list \
    1 rest M9 signal 0.2001 [expr {$check + 0.01}] pass \
    2 rest M9 signal 0.1999 [expr {$check + 0.01}] fail \
    3 rest M9 signal 0.2001 [expr {$check - 0.01}] fail \
    4 rest M9 signal 0.2 $check pass \
    5 sink MN signal 0.1 [expr {$check / 4.0}] - \
    6 source MP signal 0.1 [expr {$check / 4.0}] - \
    7 rest MN signal 0.1999 [expr {$check + 0.01}] fail \
    8 sink MP signal 0.1999 [expr {$check + 0.01}] fail \
    9 rest MB0A bias 0.1 [expr {$check / 4.0}] - \
    10 rest SM1A stack 0.1 [expr {$check / 4.0}] - \
    11 rest MDP1 dummy 0.1 [expr {$check / 4.0}] -] {
    test opcheck-3.$number "$role $name at $state with VDS $vds V, vdsat 0.2 V and gms/gds [format %.2f $gain]" -body {
        set measured [dict create id 1e-6 vgs 0.6 vds $vds vdsat 0.2 gm 2e-5 gds 1e-7 gmbs 4e-6 gain $gain]
        dict get [gorvik::opcheck::judge tt_27 $state $name $role $measured {} $check] verdict
    } -result $verdict
}

# IQ AND STARTS
foreach {number ratio verdict} {1 1.0499 pass 2 1.0501 fail 3 0.9501 pass 4 0.9499 fail} {
    test opcheck-4.$number "IQ at $ratio times its prediction" -body {
        dict get [gorvik::opcheck::quiescent tt_27 [expr {32e-6 * $ratio}] 32e-6] verdict
    } -result $verdict
}

set startlimit [dict get $gorvik::opcheck::startup limit]
set floor 17.5e-6
foreach {number ratio verdict} {5 1.1999 pass 6 1.2001 fail 7 0.8001 pass 8 0.7999 fail} {
    test opcheck-4.$number "a start with MN at $ratio times the plain operating point's" -body {
        dict get [gorvik::opcheck::started ss_m20 zero mn [expr {38e-6 * $ratio}] 38e-6 $startlimit $floor] verdict
    } -result $verdict
}

refused opcheck-4.9 {a plain operating point with MN at 0 A} {
    gorvik::opcheck::started ss_m20 zero mn 38e-6 0 $startlimit $floor
} {the plain operating point at ss_m20 has mn at 0 uA, under the 17.5 uA that counts as biased}

# A plain operating point in the zero-current state must not serve as the
# biased reference, or a start that also ends there passes
test opcheck-4.10 {a plain operating point with MN at 10 pA and a start at 10 pA} -body {
    if {[catch {gorvik::opcheck::started ss_m20 power mn 1e-11 1e-11 $startlimit $floor} row]} {
        return refused
    }
    dict get $row verdict
} -match regexp -result {^(refused|fail)$}

refused opcheck-4.11 {a plain operating point with MN just under the floor of half the target IQ} {
    gorvik::opcheck::started ss_m20 zero mn 17.49e-6 17.49e-6 $startlimit $floor
} {the plain operating point at ss_m20 has mn at 17.49 uA, under the 17.5 uA that counts as biased}

test opcheck-4.12 {a plain operating point with MN just over the floor} -body {
    dict get [gorvik::opcheck::started ss_m20 zero mn 17.51e-6 17.51e-6 $startlimit $floor] verdict
} -result pass

# TIGHTEST
proc row {device margin {verdict pass}} {
    dict create corner tt_27 state rest device $device margin $margin verdict $verdict
}

set unequal [list [row M3 0.129] [row M5 0.052] [row MB0A 0.004 -] [row M9 0.141]]
test opcheck-5.1 {the least of three held margins, a lesser unheld one among them} -body {
    dict get [gorvik::opcheck::tightest $unequal] device
} -result M5

test opcheck-5.2 {the same margins in the reverse order} -body {
    dict get [gorvik::opcheck::tightest [lreverse $unequal]] device
} -result M5

refused opcheck-5.3 {rows of which none is held} {
    gorvik::opcheck::tightest [list [row MB0A 0.3 -] [row SM1A 0.1 -]]
} {no held device to pick the tightest of}

refused opcheck-5.4 {a held margin of 1.2.3} {
    gorvik::opcheck::tightest [list [row M3 0.129] [row M5 1.2.3]]
} {margin '1.2.3' of M5 at tt_27 is not a number}

# ROLES AND FIGURES
refused opcheck-5.5 {sizes without MS} {
    gorvik::opcheck::roles [dict remove $sizes MS]
} {the sizes have no device MS}

test opcheck-5.6 {M9 with a gds of 0 at full sink} -body {
    set alone [dict create M9 [dict get $sizes M9]]
    set values {}
    foreach vector [gorvik::opcheck::vectors $alone] {
        dict set values [string tolower $vector] 1e-6
    }
    dict set values @m.xsink.xm9_1.msky130_fd_pr__nfet_01v8\[gds\] 0.0
    gorvik::opcheck::measure $values $alone
} -returnCodes error -result {M9 at sink has gds = 0.0, so its gms/gds is undefined}

# NGSPICE
# The whole check on the committed netlist at every corner, then at tt_27
# the same deck's node voltages and M9 alone
if {[catch {gorvik::opcheck::run $table $design $sizes $netlist $ports [file join $scratch committed]} checked]} {
    set failure $checked
}

proc checked {} {
    global checked failure
    if {[info exists failure]} {
        error $failure
    }
    return $checked
}

proc figures {corner state device} {
    foreach row [dict get [checked] rows] {
        if {[dict get $row corner] eq $corner && [dict get $row state] eq $state && [dict get $row device] eq $device} {
            return $row
        }
    }
    error "the check has no row of $device at $corner $state"
}

test opcheck-6.1 {the check at 11 corners and 3 states: every held device in saturation, every device of the sizes in the rows} -body {
    set rows [dict get [checked] rows]
    set failed [lmap row $rows {expr {[dict get $row verdict] eq "fail" ? "[dict get $row device] [dict get $row corner] [dict get $row state]" : [continue]}}]
    set corners [lsort -unique [lmap row $rows {dict get $row corner}]]
    set states [lsort -unique [lmap row $rows {dict get $row state}]]
    set devices [lsort -unique [lmap row $rows {dict get $row device}]]
    set held [llength [lmap row $rows {expr {[dict get $row verdict] eq "-" ? [continue] : 1}}]]
    set signal [llength $gorvik::opcheck::signal]
    list $failed [llength $corners] [expr {$corners eq [lsort [dict keys [dict get $table corners]]]}] $states \
        [expr {$devices eq [lsort [dict keys $sizes]]}] [expr {[llength $rows] == 33 * [dict size $sizes]}] \
        [expr {$held == 33 * $signal - 22}]
} -result {{} 11 1 {rest sink source} 1 1 1}

proc steps {key vector steps step output} {
    if {$step > 0} {
        lappend ::stepped($key) [dict get [gorvik::opcheck::printed $output [list $vector] "$key step $step"] $vector]
    }
    if {$step == [llength $steps]} {
        return done
    }
    lindex $steps $step
}

proc nodes {key vectors step output} {
    if {$step == 0} {
        return [list op "print [join $vectors]"]
    }
    set ::printed($key) [gorvik::opcheck::printed $output $vectors "$key"]
    return done
}

# M9 ALONE
# One finger of M9 with its source and bulk at VSS, biased at the VGS and
# VDS of its first finger at tt_27 at rest; gds from the drain stepped 5 mV
# each way, gms from the source stepped 5 mV each way
proc alone {vgs vds} {
    global table sizes
    set corner [dict merge [dict get $table corners tt_27] [dict create name tt_27]]
    set m9 [dict get $sizes M9]
    dict with m9 {
        set line "xm9 d g s b [gorvik::extract::model $device] w=$width l=$length nf=1 [gorvik::cells::geometry $width]"
    }
    set deck [join [list "* M9 alone at tt_27" {*}[gorvik::spice::models $corner [gorvik::extract::modelfiles $corner]] \
        ".temp [dict get $corner temp]" [format "vd d 0 %.9g" $vds] [format "vg g 0 %.9g" $vgs] "vs s 0 0" "vb b 0 0" \
        $line .end] \n]
    set steps {}
    foreach {drain source} [list [expr {$vds + 0.005}] 0 [expr {$vds - 0.005}] 0 $vds -0.005 $vds 0.005] {
        lappend steps [list [format "alter vd dc = %.9g" $drain] [format "alter vs dc = %.9g" $source] op "print i(vd)"]
    }
    list $deck $steps
}

set levels [dict get $conditions swing]
set nodevectors {v(xrest.f1) v(xrest.x) v(xrest.sx)}
if {![info exists failure]} {
    set m9 [figures tt_27 rest M9]
    lassign [alone [dict get $m9 vgs] [dict get $m9 vds]] alonedeck alonesteps
    array unset printed
    array unset stepped
    set jobs [list \
        [dict create folder [file join $scratch nodes] driver [list nodes nodes $nodevectors] \
            deck [gorvik::opcheck::deck $table tt_27 $conditions $targets $ports $netlist $levels]] \
        [dict create folder [file join $scratch m9] deck $alonedeck driver [list steps m9 i(vd) $alonesteps]]]
    if {[catch {gorvik::spice::run $jobs} message]} {
        set secondfailure $message
    }
}

proc second {} {
    global secondfailure
    checked
    if {[info exists secondfailure]} {
        error $secondfailure
    }
}

test opcheck-7.1 {MN at tt_27 at rest: its first finger's current times 8 against I(VSSO) within 1 %} -body {
    set mn [dict get [figures tt_27 rest MN] id]
    set port ""
    foreach iq [dict get [checked] iq] {
        if {[dict get $iq corner] eq "tt_27"} {
            set port [dict get $iq measured]
        }
    }
    list [expr {abs($mn / $port - 1.0) <= 0.01}] [format "fingers %.5g uA, I(VSSO) %.5g uA" [expr {$mn * 1e6}] [expr {$port * 1e6}]]
} -match glob -result {1 *}

foreach {number device top bottom} {2 M5 f1 x 3 M7 x sx} {
    test opcheck-7.$number "$device's VDS at tt_27 at rest against v([string toupper $top]) - v([string toupper $bottom]) of the same deck within 1 mV" -body {
        second
        set vds [dict get [figures tt_27 rest $device] vds]
        set nodes [expr {[dict get $printed(nodes) v(xrest.$top)] - [dict get $printed(nodes) v(xrest.$bottom)]}]
        list [expr {abs($vds - $nodes) <= 1e-3}] [format "check %.5f V, nodes %.5f V" $vds $nodes]
    } -match glob -result {1 *}
}

test opcheck-7.4 {M9's gms/gds at tt_27 at rest against M9 alone stepped 5 mV at drain and source, within 5 %} -body {
    second
    lassign [lmap current $stepped(m9) {expr {-$current}}] high low below above
    set gds [expr {($high - $low) / 0.01}]
    set gms [expr {($below - $above) / 0.01}]
    set alone [expr {$gms / $gds}]
    set gain [dict get [figures tt_27 rest M9] gain]
    list [expr {abs($gain / $alone - 1.0) <= 0.05}] [format "check %.2f, alone %.2f (gms %.4g uS, gds %.4g uS)" \
        $gain $alone [expr {$gms * 1e6}] [expr {$gds * 1e6}]]
} -match glob -result {1 *}

# At the swing rows' levels the output carries the load's and the feedback
# resistor's current, which the prediction takes as full sink and full
# source
test opcheck-7.5 {at tt_27 MN's current less MP's is the full sink current at full sink, MP's less MN's the full source current at full source, within 1 %} -body {
    set full [dict get $conditions full]
    set sink [expr {[dict get [figures tt_27 sink MN] id] - [dict get [figures tt_27 sink MP] id]}]
    set source [expr {[dict get [figures tt_27 source MP] id] - [dict get [figures tt_27 source MN] id]}]
    list [expr {abs($sink / [dict get $full sink] - 1.0) <= 0.01 && abs($source / [dict get $full source] - 1.0) <= 0.01}] \
        [format "sink %.4g uA, source %.4g uA, rows %.4g and %.4g uA" [expr {$sink * 1e6}] [expr {$source * 1e6}] \
        [expr {[dict get $full sink] * 1e6}] [expr {[dict get $full source] * 1e6}]]
} -match glob -result {1 *}

# NETLISTS THE CHECK MUST REFUSE
# Both at tt_27 alone, the fault being the netlist's
set single [dict replace $table corners [dict create tt_27 [dict get $table corners tt_27]]]
set text [gorvik::readfile $netlist "netlist"]

test opcheck-8.1 {the check at tt_27 on a copy of busdrv with xm9_1 on an unknown model raises an error} -body {
    set copy [file join $scratch unknown_model.spice]
    gorvik::writefile $copy [regsub -line {^(xm9_1 .*)sky130_fd_pr__nfet_01v8} $text {\1sky130_fd_pr__nfet_unknown}]
    gorvik::opcheck::run $single $design $sizes $copy $ports [file join $scratch unknown_model]
} -returnCodes error -match glob -result {ngspice reported an error in *xm9_1*}

test opcheck-8.2 {the check at tt_27 on a copy of busdrv without xmsn raises an error naming its vector} -body {
    set copy [file join $scratch no_msn.spice]
    gorvik::writefile $copy [regsub -line {^xmsn .*\n} $text {}]
    gorvik::opcheck::run $single $design $sizes $copy $ports [file join $scratch no_msn]
} -returnCodes error -match glob -result {*m.xrest.xmsn.msky130_fd_pr__nfet_01v8*}

# START-UP
# The committed netlist, and a copy with the feeds of the pfet generator on
# VCN through a planted change
set feeds [file join $scratch feeds_on_vcn]
file mkdir [file join $feeds cells]
file copy $netlist [file join $feeds cells busdrv.spice]
if {[catch {exec patch -p1 -d $feeds -i [file join $root tests patches feeds_on_vcn.patch]} message]} {
    set feedsfailure "the planted change did not apply: $message"
}
foreach {key path} [list committed $netlist feeds [file join $feeds cells busdrv.spice]] {
    if {$key eq "feeds" && [info exists feedsfailure]} {
        set startfailure($key) $feedsfailure
    } elseif {[catch {gorvik::opcheck::startup $table $conditions $targets $ports $path [file join $scratch startup_$key]} starts($key)]} {
        set startfailure($key) $starts($key)
    }
}

proc startrows {key names} {
    global starts startfailure
    if {[info exists startfailure($key)]} {
        error $startfailure($key)
    }
    lmap row $starts($key) {expr {[dict get $row start] in $names ? $row : [continue]}}
}

proc said {rows} {
    join [lmap row $rows {
        dict with row {format "%s %s %s %.4g uA against %.4g uA %s" $corner $start [string toupper $device] \
            [expr {$current * 1e6}] [expr {$plain * 1e6}] $verdict}
    }] "; "
}

test opcheck-9.1 {the start-up check on the committed busdrv: 5 starts of MN and MP at ss_m20 and ff_85 all biased} -body {
    set rows [startrows committed {zero line zero_tran line_tran power}]
    list [llength $rows] [said [lmap row $rows {expr {[dict get $row verdict] eq "pass" ? [continue] : $row}}]]
} -result {20 {}}

test opcheck-9.2 {with the feeds on VCN the power-up and the transients from VCN = 0 and from line S at 0 V fail at ss_m20 and ff_85} -body {
    set rows [startrows feeds {zero_tran line_tran power}]
    list [llength $rows] [said [lmap row $rows {expr {[dict get $row verdict] eq "fail" ? [continue] : $row}}]]
} -result {12 {}}

test opcheck-9.3 {with the feeds on VCN the operating point from VCN = 0 and VCP = VDD fails at ss_m20 and ff_85} -body {
    set rows [startrows feeds zero]
    list [llength $rows] [said [lmap row $rows {expr {[dict get $row verdict] eq "fail" ? [continue] : $row}}]]
} -result {4 {}}

file delete -force $scratch
cleanupTests
