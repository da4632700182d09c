package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set relative [file join build test size.[pid]]
set scratch [file join $root $relative]
file mkdir $scratch
set cases [file join tests cases size]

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

proc contents {paths} {
    lmap path $paths {gorvik::readfile $path "file"}
}

proc within {measured predicted limit} {
    set error [expr {100.0 * ($measured / $predicted - 1.0)}]
    list [expr {abs($error) <= $limit}] [format "ngspice %.4g, sizing %.4g, error %+.2f %%, limit %g %%" \
        $measured $predicted $error $limit]
}

set limitspath signoff/busdrv.limits.toml
set limitstext [gorvik::readfile $limitspath "limits file"]
set committed {spec/busdrv_sizes.tcl spec/leaf_sizes.tcl cells/busdrv.spice}
set before [contents $committed]
set table [gorvik::acm::load devices/sky130_acm.tcl]
set targets [gorvik::size::targets spec/busdrv.tcl]
set limits [gorvik::limits::read $limitspath]
set rows [gorvik::size::rows $limits $limitspath]
set conditions [gorvik::size::conditions $limitspath]
foreach cell [dict get [gorvik::limits::read signoff/busdrv.toml] cell] {
    if {[dict get $cell name] eq "busdrv"} {
        set ports [dict get $cell ports]
    }
}

# COMMITTED OUTPUTS
test size-1.1 {bin/gorvik size -out writes the committed sizes, leaf sizes and netlist} -body {
    lassign [gorvik bin/gorvik size -out $relative/written] code output
    set differ [lmap path $committed {
        set written [file join $scratch written [file tail $path]]
        if {[file exists $written] && [contents $written] eq [contents $path]} continue
        set path
    }]
    set last [lindex [split [string trimright $output] \n] end]
    puts $last
    list $code $differ [regexp {^size: wall time [0-9.]+ s$} $last]
} -result {0 {} 1}

# GOALS AGAINST THE LIMITS
proc goal {name value} {
    set copy $::targets
    dict set copy goals $name $value
    gorvik::size::goals $copy $::rows
}

foreach {number name past limit row} {
    1 gain 79.99 80 {gain (min 80)}
    2 gbw 9.99e6 10e6 {gbw (min 10)}
    3 pm 54.99 55 {pm (min 55)}
    4 iq 120.01e-6 120e-6 {iq (max 120)}
    5 psrr 44.99 45 {psrr_vdd_100k (min 45)}
    6 settle 500.1e-9 500e-9 {settle (max 500)}
} {
    refused size-2.$number.past "goal $name = $past, just past its limit" [list goal $name $past] \
        "goal $name = $past is looser than the limit of row $row"
    test size-2.$number.at "goal $name = $limit, at its limit" -body {
        dict get [goal $name $limit] $name
    } -result $limit
}

foreach {number name value} {7 gbw 12e6x 8 gain NaN 9 settle {}} {
    refused size-2.$number "goal $name = '$value'" [list goal $name $value] "goal $name = '$value' is not a number"
}
refused size-2.10 {targets without the goal pm} {
    gorvik::size::goals [dict replace $targets goals [dict remove [dict get $targets goals] pm]] $rows
} {the targets have no goal pm}
refused size-2.11 {targets with an unknown goal noise} {goal noise 10e-9} {the targets have an unknown goal noise}

# LIMITS FILES
test size-3.1 {load, common mode, swing levels, the full output currents with the feedback resistor's and the binding rows of signoff/busdrv.limits.toml} -body {
    list [gorvik::size::conditions $limitspath] $rows
} -result {{capacitance 5e-12 resistance 10000.0 return 0.9 common 0.9 swing {sink 0.15 source 1.65} full {sink 8.25e-5 source 8.249999999999999e-5}} {gain {min 80} gbw {min 10} pm {min 55} iq {max 120} psrr_vdd_100k {min 45} settle {max 500}}}

proc bindingrows {path} {gorvik::size::rows [gorvik::limits::read $path] $path}

foreach {number step file message} {
    2 bindingrows limits_no_gbw.toml {limits file * has no binding row gbw, which the sizing needs}
    3 bindingrows limits_gbw_stretch.toml {limits file *: row gbw is a stretch row, the sizing needs it binding}
    4 bindingrows limits_gain_max.toml {limits file *: row gain has no min}
    5 bindingrows limits_gain_garbled.toml {limits file *: row gain has min '80 dB', not a number}
    6 gorvik::size::conditions limits_no_load.toml {limits file * has no load line *}
    7 gorvik::size::conditions limits_load_garbled.toml {limits file * has no load line *}
    8 gorvik::size::conditions limits_no_common.toml {limits file * has no line '# Input common mode V V.'}
} {
    refused size-3.$number "$step $cases/$file" [list $step [file join $cases $file]] $message
}

# BAD INPUTS WRITE NOTHING
set kept [file join $scratch kept]
foreach name {busdrv_sizes.tcl leaf_sizes.tcl busdrv.spice} {
    gorvik::writefile [file join $kept $name] "kept $name"
}
set keptfiles [lsort [glob -directory $kept *]]
set keptbefore [contents $keptfiles]

foreach {number option file message} {
    1 -targets targets_gbw_garbled.tcl {gorvik size: goal gbw = '12e6x' is not a number}
    2 -targets targets_no_pm.tcl {gorvik size: the targets have no goal pm}
    3 -targets targets_unbalanced.tcl {gorvik size: targets file * is not a Tcl dict: *}
    4 -limits limits_no_gbw.toml {gorvik size: limits file * has no binding row gbw, which the sizing needs}
    5 -targets targets_no_sense.tcl {gorvik size: targets file * has no sense resistance}
    6 -targets targets_network_garbled.tcl {gorvik size: targets file *: classab network resistance = '1.2k' must be a positive number}
} {
    test size-4.$number "bin/gorvik size $option $cases/$file -out a folder of earlier files" -body {
        lassign [gorvik bin/gorvik size $option [file join $cases $file] -out $relative/kept] code output
        list $code [string match $message $output] [expr {[lsort [glob -directory $kept *]] eq $keptfiles}] \
            [expr {[contents $keptfiles] eq $keptbefore}] [expr {[contents $committed] eq $before}]
    } -result {1 1 1 1 1}
}

# ACM TABLE
proc dropped {check} {
    dict replace $::table entries [dict filter [dict get $::table entries] script {key entry} [list expr "!($check)"]]
}

foreach {number name copy message} [list \
    1 no_ss_85 [dict replace [dropped {[lindex $key 3] eq "ss_85"}] corners [dict remove [dict get $table corners] ss_85]] \
        {gorvik size: the ACM table has no corner ss_85, it has: tt_27, *} \
    2 no_nfet_length_2 [dropped {[lindex $key 0] eq "nfet_01v8" && [lindex $key 1] == 2}] \
        {gorvik size: the ACM table has no length 2 um for nfet_01v8, it has: 0.5, 1, 4} \
    3 no_nfet_width_5_at_1 [dropped {[lindex $key 0] eq "nfet_01v8" && [lindex $key 1] == 1 && [lindex $key 2] == 5}] \
        {gorvik size: the ACM table has no finger width 5 um for nfet_01v8 at L = 1 um, it has: *} \
    4 nokit [dict replace $table kit nokit] {gorvik size: ACM table * is of kit nokit, only sky130A is supported}] {
    test size-5.$number "bin/gorvik size with the table copy $name" -body {
        set path [file join $relative tables $name.tcl]
        gorvik::writefile $path [join [lmap {key value} $copy {list $key $value}] \n]
        lassign [gorvik bin/gorvik size -table $path -out $relative/tables/out] code output
        list $code [string match $message $output] [file exists [file join $scratch tables out]] \
            [expr {[contents $committed] eq $before}]
    } -result {1 1 0 1}
}

# NETLIST
set sizes [gorvik::size::parse [gorvik::readfile spec/busdrv_sizes.tcl "sizes file"]]
set netlists [dict create committed [gorvik::readfile cells/busdrv.spice "netlist"] \
    written [gorvik::size::netlist $sizes $ports]]

proc elements {text} {
    lsearch -all -inline -not -regexp [split $text \n] {^\s*(\*|\.|$)}
}

# Element lines of each netlist that fail a test on the line
proc faulty {check} {
    dict map {name text} $::netlists {
        lmap line [elements $text] {
            if {[apply [list line $check] $line]} continue
            set line
        }
    }
}

proc settings {line} {
    dict create {*}[string map {= " "} [lsearch -all -inline $line *=*]]
}

test size-6.1 {the .subckt line carries the ports of cell busdrv in order, and no m= is written} -body {
    dict map {name text} $netlists {
        list [regexp -line -inline {^\.subckt busdrv .*$} $text] [regexp -nocase {(^|\s)m\s*=} $text]
    }
} -result [list committed [list [list ".subckt busdrv $ports"] 0] written [list [list ".subckt busdrv $ports"] 0]]

test size-6.2 {every element is a sky130_fd_pr__ transistor, mim capacitor or xhigh_po resistor} -body {
    faulty {
        set nodes {nfet_01v8 4 pfet_01v8 4 cap_mim_m3_1 2 res_xhigh_po_0p35 3 res_xhigh_po_0p69 3
            res_xhigh_po_1p41 3 res_xhigh_po_2p85 3 res_xhigh_po_5p73 3}
        set words [lsearch -all -inline -not $line *=*]
        expr {[string match x* $line] && [regexp {^sky130_fd_pr__(\w+)$} [lindex $words end] -> model]
            && [dict exists $nodes $model] && [dict get $nodes $model] == [llength $words] - 2}
    }
} -result {committed {} written {}}

test size-6.3 {no ideal element} -body {
    faulty {regexp -nocase {^[^RCLVIEGFHB]} $line}
} -result {committed {} written {}}

test size-6.4 {every transistor's ad, as, pd and ps are those of one finger at nf=1} -body {
    faulty {
        if {![regexp {_[np]fet_01v8 } $line]} {return 1}
        set given [settings $line]
        set area [expr {[dict get $given w] * 0.29}]
        set perimeter [expr {2.0 * ([dict get $given w] + 0.29)}]
        expr {abs([dict get $given ad] - $area) < 1e-9 && abs([dict get $given as] - $area) < 1e-9
            && abs([dict get $given pd] - $perimeter) < 1e-9 && abs([dict get $given ps] - $perimeter) < 1e-9}
    }
} -result {committed {} written {}}

test size-6.5 {every w= and l= is written with at most three decimals} -body {
    faulty {expr {![regexp {\s[wl]=(?!\d+(\.\d{1,3})?(\s|$))} $line]}}
} -result {committed {} written {}}

test size-6.6 {element counts are those of the sizes file} -body {
    set fingers [tcl::mathop::+ {*}[lmap device [dict values [dict get $sizes devices]] {
        expr {[dict get $device fingers] * [dict get $device parallel] * [dict get $device chain]}
    }]]
    set units [tcl::mathop::+ {*}[lmap capacitor [dict values [dict get $sizes capacitors]] {dict get $capacitor units}]]
    set expected [list $fingers $units [dict size [dict get $sizes resistors]]]
    expr {[dict map {name text} $netlists {
        lmap kind {[np]fet_01v8 cap_mim_m3_1 res_xhigh_po} {llength [lsearch -all -regexp [elements $text] $kind]}
    }] eq [list committed $expected written $expected]}
} -result 1

set handmade {devices {MX {device nfet_01v8 length 1 width 2 fingers 2 parallel 1 chain 2
    drain out gate inp source vss bulk vss}} capacitors {} resistors {}}
test size-6.7 {one device of two fingers in chains of two} -body {
    lmap line [elements [gorvik::size::netlist $handmade $ports]] {lrange $line 0 4}
} -result {{xmx_1_s1 OUT INP mx_1_1 VSS} {xmx_1_s2 mx_1_1 INP VSS VSS} {xmx_2_s1 OUT INP mx_2_1 VSS} {xmx_2_s2 mx_2_1 INP VSS VSS}}

set nofinger $handmade
dict set nofinger devices MX fingers 0
refused size-6.8 {a device of no finger} {gorvik::size::netlist $nofinger $ports} \
    {mx: fingers = '0' must be a whole number of 1 or more}
refused size-6.9 {sizes text without resistors} {gorvik::size::parse "devices {}\ncapacitors {}"} {sizes text has no resistors}
test size-6.10 {ports of signoff/busdrv.toml} -body {gorvik::size::ports signoff/busdrv.toml} -result $ports
refused size-6.11 "ports of $cases/config_no_ports.toml" [list gorvik::size::ports [file join $cases config_no_ports.toml]] \
    {signoff configuration * cell busdrv has no ports}
refused size-6.12 "ports of $cases/config_no_busdrv.toml" [list gorvik::size::ports [file join $cases config_no_busdrv.toml]] \
    {signoff configuration * has no cell busdrv}

# LEAST AND GREATEST
foreach {number figures sense pick} {
    1 {tt_27 2.0 ff_85 1.0} least ff_85
    2 {tt_27 1.0 ff_85 2.0} least tt_27
    3 {tt_27 2.0 ff_85 1.0} greatest tt_27
    4 {tt_27 1.0 ff_85 2.0} greatest ff_85
    5 {tt_27 1.0 ff_85 1.0} least tt_27
    6 {tt_27 1.0 ff_85 1.0} greatest tt_27
} {
    test size-7.$number "the $sense of $figures" -body {gorvik::size::least $figures $sense} -result $pick
}

foreach {number figures sense message} {
    7 {tt_27 1.0 ff_85 low} least {figure 'low' at ff_85 is not a number}
    8 {tt_27 1.0 ff_85 NaN} greatest {figure 'NaN' at ff_85 is not a number}
    9 {} least {no figures to pick the least of}
    10 {tt_27 1.0 ff_85 2.0} largest {*largest*}
} {
    refused size-7.$number "the $sense of '$figures'" [list gorvik::size::least $figures $sense] $message
}

# HAND CALCULATIONS
set tau [expr {1.0 / (2.0 * acos(-1) * 0.5 * 10e6)}]

test size-8.1 {settling of 10 uA into 1 pF at 10 MHz, beta 0.5, 1 V to 0.1 %: slewing first} -body {
    set slew [expr {10e-6 / 1e-12}]
    set hand [expr {(1.0 - $slew * $tau) / $slew + $tau * log($slew * $tau / 1e-3)}]
    list [format %.4g $hand] [expr {abs([gorvik::size::settling 10e-6 1e-12 10e6 0.5 1.0 1e-3] / $hand - 1.0) < 1e-12}]
} -result {2.516e-07 1}

test size-8.2 {settling of 100 uA into 1 pF at 10 MHz: linear only} -body {
    set hand [expr {$tau * log(1e3)}]
    list [format %.4g $hand] [expr {abs([gorvik::size::settling 100e-6 1e-12 10e6 0.5 1.0 1e-3] / $hand - 1.0) < 1e-12}]
} -result {2.199e-07 1}

# At I = C/tau the slewing ends at the step, so both sides of it meet tau ln(1/error)
test size-8.3 {settling just under and just over the current where slewing ends} -body {
    lmap share {0.999999 1.000001} {
        set value [gorvik::size::settling [expr {$share * 1e-12 / $tau}] 1e-12 10e6 0.5 1.0 1e-3]
        expr {abs($value / ($tau * log(1e3)) - 1.0) < 1e-5}
    }
} -result {1 1}

refused size-8.4 {settling into a capacitance of 1p} {gorvik::size::settling 10e-6 1p 10e6 0.5 1.0 1e-3} *
refused size-8.5 {settling into no capacitance} {gorvik::size::settling 10e-6 0 10e6 0.5 1.0 1e-3} *

# Two heads of 188.2/(weff + 1.41) and a body of 2000 (l - 0.0592)/weff,
# weff = w - 0.056, less 0.0672 (0.69 - w) under 0.69 um
proc hand {width length} {
    set weff [expr {$width - 0.056 - 0.0672 * max(0.69 - $width, 0.0)}]
    expr {2.0 * 188.2 / ($weff + 1.41) + 2000.0 * ($length - 0.0592) / $weff}
}

test size-8.6 {resistance of xhigh_po 1.41 um wide and 5 um long} -body {
    set weff [expr {1.41 - 0.056}]
    set written [expr {2.0 * 188.2 / ($weff + 1.41) + 2000.0 * (5.0 - 0.0592) / $weff}]
    list [format %.2f $written] [expr {abs([gorvik::size::resistance 1.41 5.0] / $written - 1.0) < 1e-12}]
} -result {7434.26 1}

refused size-8.7 {resistance of xhigh_po 0 um wide} {gorvik::size::resistance 0 5.0} *

set shortest [hand 0.35 1.0]
foreach {number share model} {8 1.0001 sky130_fd_pr__res_xhigh_po_0p35 9 0.9999 sky130_fd_pr__res_xhigh_po_0p69} {
    test size-8.$number "the wrapper drawn for [format %.1f [expr {$share * $shortest}]] Ohm" -body {
        dict get [gorvik::size::resistor [expr {$share * $shortest}]] model
    } -result $model
}
refused size-8.10 {no wrapper for 0.999 of a 1 um body 5.73 um wide} {
    gorvik::size::resistor [expr {0.999 * [hand 5.73 1.0]}]
} {no xhigh_po wrapper gives * Ohm with a body of 1.0 um or more}

# DEVICE FIGURES FROM TWO TABLES
# A copy of the table with one entry's isq doubled must halve that device's
# level, whichever of the two tables is read first, so that entries kept
# from one table are never read for the other
set sizetable [gorvik::acm::load devices/sky130_acm.tcl]
set sizedevice [dict create device nfet_01v8 length 1 width 1 fingers 1 chain 1]
set sizekey [list nfet_01v8 1 1 tt_27]
set doubled $sizetable
foreach key [dict keys [dict get $sizetable entries]] {
    lassign $key d l w c
    if {$d eq "nfet_01v8" && $l == 1 && $w == 1 && $c eq "tt_27"} {
        dict set doubled entries $key isq [expr {2.0 * [dict get $sizetable entries $key isq]}]
    }
}
foreach {number first second} [list 11 $sizetable $doubled 12 $doubled $sizetable] {
    test size-8.$number "level of nfet 1/1 at tt_27 from two tables, [expr {$number == 11 ? {the committed one} : {the doubled one}}] first" -body {
        set a [dict get [gorvik::size::figures $first $sizedevice tt_27 1e-6] level]
        set b [dict get [gorvik::size::figures $second $sizedevice tt_27 1e-6] level]
        format %.6f [expr {$number == 11 ? $a / $b : $b / $a}]
    } -result 2.000000
}

# NGSPICE
# RS alone at 0.1 V, and busdrv at tt_27 as a unity-gain follower with the
# full load, each an operating point in its own run folder
source [file join $root tests busdrv.tcl]

set corner [dict get $table corners tt_27]
set models [gorvik::spice::models $corner all]
if {[catch {dict get [gorvik::size::design $table $targets $conditions $rows] checks} checks]} {
    set followerfailure "the sizing failed: $checks"
}
set resistor [dict get $sizes resistors RS]
set rswidth [string map {p .} [lindex [split [dict get $resistor model] _] end]]

set rsdeck [join [list "* network resistor RS alone" {*}$models ".temp [dict get $corner temp]" "va a 0 0.1" \
    "xrs a 0 0 [dict get $resistor model] l=[dict get $resistor length]" .end] \n]
# MF1 copies the root MB0 into VBP; its drain is swept across 0.65 to 0.75 V
set lines [list "* the feed MF1 from the root MB0" {*}$models ".temp [dict get $corner temp]" \
    "ibias 0 ibias [dict get $targets bias reference]" "vd vd 0 0.7" "vvss vss 0 0"]
foreach name {MB0A MB0B MF1A MF1B} {
    dict with sizes devices $name {
        set top [expr {$name eq "MF1A" ? "vd" : $drain}]
        lappend lines {*}[gorvik::cells::instances [string tolower $name] $top $gate $source $bulk \
            $device $length $width [expr {$fingers * $parallel}] $chain]
    }
}
set feeddeck [join [concat $lines .end] \n]

set deck [follower "busdrv as a unity-gain follower" $corner $models $conditions $targets $ports cells/busdrv.spice]
set open [follower "busdrv with its loop opened above DC" $corner $models $conditions $targets $ports cells/busdrv.spice \
    {} [dict create inp "dc [dict get $conditions common] ac 1" open 1]]
if {[catch {simulate $scratch [list rs $rsdeck {op "print i(va)"} {i(va)} \
        follower $deck {op "print i(vdd) i(vvsso) v(x1.sx) v(x1.f1) v(x1.x)"} {i(vdd) i(vvsso) v(x1.sx) v(x1.f1) v(x1.x)} \
        open $open {"ac dec 20 1 1g" "meas ac gain find vdb(out) at=1" "meas ac ugf when vdb(out)=0" "meas ac phase find vp(out) when vdb(out)=0"} \
        {gain ugf phase} \
        feed $feeddeck {"dc vd 0.65 0.75 0.1" "let resistance = 0.1 / (i(vd)[0] - i(vd)[1])" "print resistance"} \
        {resistance}]} runs]} {
    set rsfailure $runs
    if {![info exists followerfailure]} {
        set followerfailure $runs
    }
} else {
    set rsrun [dict get $runs rs]
    set follower [dict get $runs follower]
    set loop [dict get $runs open]
    set feed [dict get $runs feed]
}

test size-9.1 {RS by an ngspice operating point against gorvik::size::resistance} -body {
    if {[info exists rsfailure]} {error $rsfailure}
    within [expr {-0.1 / [dict get $rsrun i(va)]}] [gorvik::size::resistance $rswidth [dict get $resistor length]] 2.0
} -match glob -result {1 *}

foreach {number figure measured predicted limit} {
    2 "supply current" {-[dict get $follower i(vdd)]} {[dict get $checks supply tt_27]} 15.0
    3 "MN's current" {[dict get $follower i(vvsso)]} {[dict get $checks iq tt_27]} 20.0
    4 "v(sx)" {[dict get $follower v(x1.sx)]} {[dict get $checks vds9 tt_27]} 15.0
    5 "VDD - v(f1)" {[dict get $corner vdd] - [dict get $follower v(x1.f1)]} {[dict get $checks vsd3 tt_27]} 15.0
    6 "v(x)" {[dict get $follower v(x1.x)]} {[dict get $checks state tt_27 rest x]} 10.0
} {
    test size-9.$number "busdrv follower at tt_27: $figure against the sizing" -body {
        if {[info exists followerfailure]} {error $followerfailure}
        within [expr $measured] [expr $predicted] $limit
    } -match glob -result {1 *}
}

# The open loop against the sizing's gain, its Y-side GBW and its
# first-estimate phase margin at tt_27
test size-9.8 {busdrv open loop at tt_27: gain at 1 Hz within 3 dB of the sizing} -body {
    if {[info exists followerfailure]} {error $followerfailure}
    set error [expr {[dict get $loop gain] - [dict get $checks gain tt_27]}]
    list [expr {abs($error) <= 3.0}] [format "ngspice %.2f dB, sizing %.2f dB" [dict get $loop gain] [dict get $checks gain tt_27]]
} -match glob -result {1 *}

test size-9.9 {busdrv open loop at tt_27: unity-gain frequency against the sizing's GBW} -body {
    if {[info exists followerfailure]} {error $followerfailure}
    within [dict get $loop ugf] [dict get $checks gbw tt_27] 30.0
} -match glob -result {1 *}

test size-9.10 {busdrv open loop at tt_27: phase margin within 10 degrees of the first estimate} -body {
    if {[info exists followerfailure]} {error $followerfailure}
    set measured [expr {180.0 + [dict get $loop phase] * 180.0 / acos(-1)}]
    set design [gorvik::size::design $table $targets $conditions $rows]
    set predicted [dict get [gorvik::size::mainloop $design tt_27] pm]
    list [expr {abs($measured - $predicted) <= 10.0}] [format "ngspice %.1f, estimate %.1f degrees" $measured $predicted]
} -match glob -result {1 *}

test size-9.11 {the feed MF1's output resistance about 0.7 V at tt_27 within 30 % of the sizing's} -body {
    if {[info exists followerfailure]} {error $followerfailure}
    set design [gorvik::size::design $table $targets $conditions $rows]
    within [dict get $feed resistance] [lindex [gorvik::size::feeds $design] 0 1] 30.0
} -match glob -result {1 *}

test size-9.7 {the judging at 15 %: just inside, just past and a factor of 2 each way} -body {
    lmap measured {1.1499 1.1501 0.8499 2.0 0.5} {lindex [within $measured 1.0 15.0] 0}
} -result {1 0 0 0 0}

# UNCHANGED INPUTS
test size-10.1 {signoff/busdrv.limits.toml and the committed outputs are as the tests found them} -body {
    list [expr {[gorvik::readfile $limitspath "limits file"] eq $limitstext}] [expr {[contents $committed] eq $before}]
} -result {1 1}

file delete -force $scratch
cleanupTests
