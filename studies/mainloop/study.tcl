# The main loop opened at INN (1 MH, 1 F) with AC on INP, in ngspice and in
# the full model at one corner: every node's transfer from INP side by side.
#
#   tclsh studies/mainloop/study.tcl CORNER ?NETLIST? ?EDIT VALUE ...?
#
# The edits: hold NODE, a study probe only, puts an ideal 1 uF from NODE to VSS in the
# netlist and in the model. devices KIND takes the figures of every
# unchained device of the model from ngspice's operating point at the
# corner in place of the model's own, as KIND says:
#   all         gm, gmbs, gds and BSIM4's whole charge matrix with its
#               junctions, the table's overlaps added
#   reciprocal  the same with the charge matrix made reciprocal (each pair's
#               mean), so no transcapacitance
#   conductance ngspice's gm, gmbs and gds, the model's capacitances
#   charge      the model's conductances, ngspice's whole charge matrix
# only {NAME ...} limits that to the devices named.
# Prints, at each frequency of the table, each node's gain and phase from
# INP in ngspice and in the model, then the loop figures of both.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
cd $root

set usage "usage: tclsh studies/mainloop/study.tcl CORNER ?NETLIST? ?hold NODE? ?devices KIND? ?only {NAME ...}?"
set name [lindex $argv 0]
set netlist cells/busdrv.spice
set edits [lrange $argv 1 end]
if {[llength $edits] % 2} {
    set netlist [lindex $edits 0]
    set edits [lrange $edits 1 end]
}
if {$name eq ""} {
    puts stderr $usage
    exit 2
}
set held {}
set kind {}
set only {}
foreach {edit value} $edits {
    switch -- $edit {
        hold {lappend held $value}
        devices {
            if {$value ni {all reciprocal conductance charge}} {
                puts stderr "no devices '$value', known: all reciprocal conductance charge"
                exit 2
            }
            set kind $value
        }
        only {set only $value}
        default {
            puts stderr $usage
            exit 2
        }
    }
}
set limits signoff/busdrv.limits.toml
set corners {}
foreach corner [gorvik::limits::corners $limits] {
    dict set corners [dict get $corner name] $corner
}
if {![dict exists $corners $name]} {
    puts stderr "no corner '$name' in $limits"
    exit 2
}
set corner [dict get $corners $name]
set nodes {tail f1 f2 x y xf yf sx sy g out dn dp xa xb so ns vcn vcp vbp vbn}
set frequencies {1e6 5e6 10e6 15e6 20e6 30e6 40e6 50e6 60e6 80e6 100e6 150e6 200e6}

# DESIGN
set rows [gorvik::size::rows [gorvik::limits::read $limits] $limits]
set conditions [gorvik::size::conditions $limits]
set targets [gorvik::size::targets spec/busdrv.tcl]
gorvik::size::goals $targets $rows
set table [gorvik::acm::load devices/sky130_acm.tcl]
set design [gorvik::size::design $table $targets $conditions $rows]
set ports [gorvik::size::ports signoff/busdrv.toml]

# NGSPICE
set folder [file join build study mainloop [join [list $name {*}$held {*}$kind {*}$only] _]]
if {[llength $held]} {
    set lines [split [string trimright [gorvik::readfile $netlist netlist] \n] \n]
    set at [lsearch -exact $lines ".ends busdrv"]
    foreach node $held {
        set lines [linsert $lines $at "chold_$node $node VSS 1u"]
    }
    file mkdir $folder
    set netlist [file join $folder busdrv.spice]
    gorvik::writefile $netlist [join $lines \n]\n
}
set lines [gorvik::bench::copy "" $conditions $targets $ports [dict get $corner vdd] \
    [dict create open 1 inp "dc [dict get $conditions common] ac 1"]]
set columns {}
foreach node $nodes {
    lappend columns "real(v(x1.$node))" "imag(v(x1.$node))"
}
set columns [lreplace $columns [expr {2 * [lsearch $nodes so]}] [expr {2 * [lsearch $nodes so] + 1}] "real(v(so))" "imag(v(so))"]
set columns [lreplace $columns [expr {2 * [lsearch $nodes out]}] [expr {2 * [lsearch $nodes out] + 1}] "real(v(out))" "imag(v(out))"]
set parameters {gm gmbs gds cgg cgs cgd cgb cdg cdd cds cdb csg csd css capbd capbs}
set devices [gorvik::size::devices $design]
set vectors {}
dict for {device size} $devices {
    if {[dict get $size chain] == 1} {
        foreach parameter $parameters {
            lappend vectors [gorvik::opcheck::vector 1 $device $size $parameter]
        }
    }
}
lappend lines .control op {*}[lmap vector $vectors {format "print %s >> ops.txt" $vector}] "set wr_singlescale" "ac dec 40 1e5 1e9" "wrdata nodes.txt [join $columns]" .endc
set run [gorvik::spice::batch [file join $folder run] \
    [gorvik::bench::deck "busdrv main loop opened at INN, $name" $corner $lines $netlist]]
if {[dict get $run status] || [gorvik::spice::errorline [dict get $run log]] ne ""} {
    puts stderr "ngspice failed in [dict get $run folder]"
    exit 1
}
set printed [gorvik::opcheck::printed [gorvik::readfile [file join [dict get $run folder] ops.txt] "operating point"] \
    $vectors "the study's ngspice run"]
set measured {}
foreach line [split [string trim [gorvik::readfile [file join [dict get $run folder] nodes.txt] "node data"]] \n] {
    set values [regexp -all -inline {\S+} $line]
    set f [lindex $values 0]
    set k 1
    foreach node $nodes {
        dict set measured $node $f [lrange $values $k [expr {$k + 1}]]
        incr k 2
    }
}
set grid [dict keys [dict get $measured out]]

# MODEL
# A device of ngspice's operating point: conductances in the model's
# terminal form (gms = gm + gmbs + gds) and BSIM4's charge matrix, rows and
# columns g d s b with C(j,k) = dQj/dVk, the bulk's from conservation
proc spiced {printed device size count} {
    global parameters
    foreach parameter $parameters {
        set key [string tolower [gorvik::opcheck::vector 1 $device $size $parameter]]
        if {![dict exists $printed $key]} {
            error "ngspice printed no $key"
        }
        set $parameter [expr {$count * [dict get $printed $key]}]
    }
    set matrix [dict create g [dict create g $cgg d $cgd s $cgs b $cgb] \
        d [dict create g $cdg d $cdd s $cds b [expr {-$cdg - $cdd - $cds}]] \
        s [dict create g $csg d $csd s $css b [expr {-$csg - $csd - $css}]]]
    foreach k {g d s b} {
        dict set matrix b $k [expr {-[dict get $matrix g $k] - [dict get $matrix d $k] - [dict get $matrix s $k]}]
    }
    dict create gm $gm gms [expr {$gm + $gmbs + $gds}] gds $gds matrix $matrix capbd $capbd capbs $capbs
}

rename gorvik::model::point gorvik::model::point_model
proc gorvik::model::point {design corner state} {
    global kind printed only
    set result [point_model $design $corner $state]
    if {$kind eq ""} {
        return $result
    }
    set table [dict get $design table]
    dict for {device size} [gorvik::size::devices $design] {
        if {[dict get $size chain] != 1 || ![dict exists $result $device]} continue
        if {[llength $only] && $device ni $only} continue
        set count [expr {[dict get $size fingers] * [gorvik::size::parallel $size]}]
        set spice [spiced $printed $device $size $count]
        set own [dict get $result $device]
        set entry [gorvik::acm::entry $table [dict get $size device] [dict get $size length] [dict get $size width] $corner]
        set overlap [expr {$count * [dict get $entry cgd]}]
        if {$kind in {all reciprocal charge}} {
            set own [dict merge $own [dict create matrix [dict get $spice matrix] capbd [dict get $spice capbd] \
                capbs [dict get $spice capbs] overlap $overlap reciprocal [expr {$kind eq "reciprocal"}]]]
        }
        if {$kind in {all reciprocal conductance}} {
            set own [dict merge $own [dict remove $spice matrix capbd capbs]]
        }
        dict set result $device $own
    }
    return $result
}

# A device with a charge matrix enters by it: each column k a current
# s C(j,k) v(k) into terminal j, or each pair's mean as a two-terminal
# capacitor when reciprocal; the overlaps and junctions beside it
rename gorvik::model::transistor gorvik::model::transistor_model
proc gorvik::model::transistor {network d g s b figures} {
    if {![dict exists $figures matrix]} {
        return [transistor_model $network $d $g $s $b $figures]
    }
    dict with figures {}
    set network [source $network g $d $s $g $b $gm]
    set network [source $network g $d $s $b $s $gms]
    set network [source $network g $d $s $d $b $gds]
    set node [dict create g $g d $d s $s b $b]
    foreach j {g d s b} {
        foreach k {g d s b} {
            if {$j eq $k} continue
            if {$reciprocal} {
                if {$j < $k} {
                    set value [expr {-([dict get $matrix $j $k] + [dict get $matrix $k $j]) / 2.0}]
                    set network [branch $network c [dict get $node $j] [dict get $node $k] $value]
                }
            } else {
                # dQj/dVk with the column's diagonal share, so each row sums to zero
                set network [source $network c [dict get $node $j] 0 [dict get $node $k] [dict get $node $j] [dict get $matrix $j $k]]
            }
        }
    }
    foreach {x y value} [list $g $d $overlap $g $s $overlap $d $b $capbd $s $b $capbs] {
        set network [branch $network c $x $y $value]
    }
    return $network
}

set open [gorvik::model::full $design $name rest open]
foreach node $held {
    set open [gorvik::model::branch $open c $node 0 1e-6]
}
proc show {value} {
    format "%6.1f dB %6.1f" [expr {20.0 * log10([gorvik::model::cabs $value])}] [gorvik::model::cphase $value]
}
foreach target $frequencies {
    set f [lindex $grid [lsearch -real -sorted -bisect $grid $target]]
    set model [gorvik::model::response $open {inp 1} $f]
    puts [format "%.4g MHz" [expr {$f * 1e-6}]]
    foreach node $nodes {
        set predicted [dict get $model $node]
        puts [format "  %-5s ngspice %s   model %s" $node [show [dict get $measured $node $f]] [show $predicted]]
    }
}
set points [lmap f $grid {list $f {*}[dict get $measured out $f]}]
foreach {label response} [list ngspice [gorvik::predict::opened $points] \
        model [gorvik::predict::modelled $open {inp 1} out $grid] "model from INN" [gorvik::predict::returned $open inn out $grid]] {
    set loop [gorvik::figures::crossing $response]
    puts [format "%s: crossover %.4g MHz, phase margin %.2f deg, gain margin %.2f dB" $label \
        [expr {[dict get $loop crossover] * 1e-6}] [dict get $loop pm] [dict get $loop gm]]
}
