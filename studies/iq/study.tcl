set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
source [file join $root lib gorvik quiescent.tcl]
cd $root
source [file join $root tests busdrv.tcl]

set folder [file join $root build study iq]
set limitspath signoff/busdrv.limits.toml
set table [gorvik::acm::load devices/sky130_acm.tcl]
set targets [gorvik::size::targets spec/busdrv.tcl]
set conditions [gorvik::size::conditions $limitspath]
set rows [gorvik::size::rows [gorvik::limits::read $limitspath] $limitspath]
set ports [gorvik::size::ports signoff/busdrv.toml]
set design [gorvik::size::design $table $targets $conditions $rows]
set sizes [gorvik::size::parse [gorvik::readfile spec/busdrv_sizes.tcl "sizes file"]]
set return [dict get $conditions return]

proc inner {name device} {
    return "@m.x1.$name.m[gorvik::extract::model $device]\[id\]"
}

proc magnitude {values key} {
    expr {abs([dict get $values [string tolower $key]])}
}

proc percent {value reference} {
    format %+.2f [expr {100.0 * ($value / $reference - 1.0)}]
}

proc row {args} {
    puts "| [join $args { | }] |"
}

proc corner {name} {
    dict merge [dict get $::table corners $name] [dict create name $name]
}

# A study deck of fet models only, at a corner
proc deck {title name lines} {
    set description [corner $name]
    join [list "* $title at $name" {*}[gorvik::spice::models $description [gorvik::extract::modelfiles $description]] \
        ".temp [dict get $description temp]" "vdd vdd 0 [dict get $description vdd]" {*}$lines .end] \n
}

proc instance {name drain gate source bulk unit} {
    gorvik::cells::instances $name $drain $gate $source $bulk [dict get $unit device] \
        [dict get $unit length] [dict get $unit width] 1
}

proc unit {name} {
    dict get $::sizes devices $name
}

# FOLLOWER AT EVERY CORNER
set devices {xm9_1 nfet_01v8 xms_1 nfet_01v8 xmn_1 nfet_01v8 xmsn nfet_01v8 xmsi nfet_01v8 xmi nfet_01v8
    xmd pfet_01v8 xmp_1 pfet_01v8 xsm1a pfet_01v8 xsm1b pfet_01v8}
set vectors {i(vvsso) i(vs) v(si) v(x1.sx) v(x1.dn) v(x1.dp) v(x1.xa) v(x1.xb) v(x1.x) v(x1.y) v(x1.g)}
foreach {name device} $devices {
    lappend vectors [inner $name $device]
}
set jobs {}
foreach name [dict keys [dict get $table corners]] {
    set description [corner $name]
    lappend jobs follower_$name [follower "busdrv as a follower" $description [gorvik::spice::models $description all] \
        $conditions $targets $ports cells/busdrv.spice] [list op "print [join $vectors]"] [lmap vector $vectors {string tolower $vector}]
}
set follower [simulate $folder $jobs]

puts "\nFollower at every corner\n"
row Corner "IQ ngspice (uA)" "IQ predicted (uA)" "error (%)" "I(MS) (uA)" "MSN (uA)" "MSI (uA)" "VDS9 ngspice (V)" "VDS9 sizing (V)"
row --- --- --- --- --- --- --- --- ---
set start [clock microseconds]
foreach name [dict keys [dict get $table corners]] {
    dict set predictions $name [gorvik::size::quiescent $table $design $name [dict get $design checks vds9 $name] \
        [dict get $table corners $name vdd]]
}
set spent [expr {([clock microseconds] - $start) * 1e-6}]
set iqs {}
foreach name [dict keys [dict get $table corners]] {
    set values [dict get $follower follower_$name]
    set iq [magnitude $values i(vvsso)]
    dict set iqs $name $iq
    set vds9 [dict get $design checks vds9 $name]
    set predicted [dict get $predictions $name]
    row $name [format %.2f [expr {$iq * 1e6}]] [format %.2f [expr {[dict get $predicted iq] * 1e6}]] \
        [percent [dict get $predicted iq] $iq] [format %.3f [expr {[magnitude $values i(vs)] * 1e6}]] \
        [format %.3f [expr {[magnitude $values [inner xmsn nfet_01v8]] * 1e6}]] \
        [format %.3f [expr {[magnitude $values [inner xmsi nfet_01v8]] * 1e6}]] \
        [format %.4f [dict get $values v(x1.sx)]] [format %.4f $vds9]
}
set high [gorvik::size::least $iqs greatest]
set low [gorvik::size::least $iqs least]
puts [format "\nhighest IQ at %s, lowest at %s, and the eleven predictions took %.2f s" $high $low $spent]
set chosen {}
foreach name [list tt_27 $high $low] {
    if {$name ni $chosen} {
        lappend chosen $name
    }
}

puts "\nIQ over sense x diode x unit current as a product (deck follower_CORNER)\n"
row Corner "M9's finger over the unit current" "MS/M9" "MSN over I(MS)" "MN/MSN" "IQ over [format %.3g [expr {[dict get $targets output sense] * [dict get $design diode] * [dict get $design current] * 1e6}]] uA"
row --- --- --- --- --- ---
foreach name $chosen {
    set values [dict get $follower follower_$name]
    set m9 [magnitude $values [inner xm9_1 nfet_01v8]]
    set msn [magnitude $values [inner xmsn nfet_01v8]]
    row $name [format %.4f [expr {$m9 / [dict get $design current]}]] \
        [format %.4f [expr {[magnitude $values [inner xms_1 nfet_01v8]] / $m9}]] \
        [format %.4f [expr {$msn / [magnitude $values i(vs)]}]] \
        [format %.4f [expr {[magnitude $values [inner xmn_1 nfet_01v8]] / $msn}]] \
        [format %.4f [expr {[dict get $iqs $name] / ([dict get $targets output sense] * [dict get $design diode] * [dict get $design current])}]]
}

# PARTS
# Each part at the follower's own operating point, held by ideal sources
set jobs {}
set nunit [dict replace [unit MS] fingers 1]
set selectorunit [unit SM3]
set nout [unit MSN]
set iout [unit MSI]
set pout [unit MD]
foreach name $chosen {
    set values [dict get $follower follower_$name]
    foreach vector {v(si) v(x1.sx) v(x1.dn) v(x1.dp) v(x1.xa) v(x1.xb) v(x1.x) v(x1.y) v(x1.g)} {
        set level([lindex [split [string range $vector 2 end-1] .] end]) [dict get $values $vector]
    }
    set in [magnitude $values [inner xmsn nfet_01v8]]
    set ip [magnitude $values [inner xmsi nfet_01v8]]
    set vdd [dict get $table corners $name vdd]

    # MS at M9's VDS: one unit on SI's level with its drain at SI, one with
    # its drain at SX
    set lines [list "vg g 0 $level(si)" "vms dms 0 $level(si)" "v9 d9 0 $level(sx)"]
    lappend lines {*}[instance ms dms g 0 0 $nunit] {*}[instance m9 d9 g 0 0 $nunit]
    lappend jobs ms_$name [deck "MS against M9" $name $lines] {op "print i(vms) i(v9)"} {i(vms) i(v9)}

    # The split stacks fed from ideal currents at the follower's MSN and
    # MSI with their drains held at SI, and a second copy at their mean
    set mean [expr {($in + $ip) / 2.0}]
    set lines [list "vso so 0 $level(si)"]
    foreach {suffix p n} [list 1 $ip $in 2 $mean $mean] {
        lappend lines [format "ip$suffix dp$suffix 0 %.6e" $p] [format "in$suffix dn$suffix 0 %.6e" $n] "vs$suffix so so$suffix 0"
        foreach {instance drain gate source bulk size} [gorvik::selector::core split \
                [list [dict get $targets selector length] [dict get $targets selector width]] $suffix] {
            if {[string match msel* $instance]} continue
            lappend lines {*}[gorvik::cells::instances $instance $drain $gate $source $bulk {*}$size]
        }
    }
    lappend jobs stacks_$name [deck "split stacks from ideal currents" $name $lines] {op "print i(vs1) i(vs2)"} {i(vs1) i(vs2)}

    # Stack A's devices alone at the follower's drop across SM1A: the lower
    # device with its drain held, the upper device with its source held
    # (bulk at VDD, then at its source) and with its source at VDD, and a
    # copy of M4 at VSD = 0.2 V
    set lines [list [format "in dn 0 %.6e" $in] [format "ip dp 0 %.6e" $ip] "vso so 0 $level(si)" "vxa xa 0 $level(xa)" \
        "vlow xa xlow 0" "vup xa xup 0" "vfree xa xfree 0" "vrail vdd xrail 0" "vflat flat 0 [expr {$vdd - 0.2}]"]
    foreach {instance drain gate source bulk} {m4 dn dn vdd vdd m3 dp dp vdd vdd low xlow dn vdd vdd
            up so dp xup vdd free so dp xfree xfree rail so dp xrail vdd flat flat dn vdd vdd} {
        lappend lines {*}[instance $instance $drain $gate $source $bulk $selectorunit]
    }
    lappend jobs devices_$name [deck "stack A's devices" $name $lines] {op "print i(vlow) i(vup) i(vfree) i(vrail) i(vflat)"} \
        {i(vlow) i(vup) i(vfree) i(vrail) i(vflat)}

    # MN against MSN on Y, MP against MD on G and MI against MSI on X, one
    # finger each at the VDS each has in the follower
    set lines [list "vy y 0 $level(y)" "vx x 0 $level(x)" "vgp gp 0 $level(g)" \
        "vmn dmn 0 $return" "vmsn dmsn 0 $level(dn)" "vmi dmi 0 $level(g)" "vmsi dmsi 0 $level(dp)" \
        "vmp dmp 0 $return" "vmd dmd 0 $level(g)"]
    foreach {instance drain gate source bulk device} [list mn dmn y 0 0 $nout msn dmsn y 0 0 $nout \
            mi dmi x 0 0 $iout msi dmsi x 0 0 $iout mp dmp gp vdd vdd $pout md dmd gp vdd vdd $pout] {
        lappend lines {*}[instance $instance $drain $gate $source $bulk $device]
    }
    lappend jobs output_$name [deck "output fingers" $name $lines] {op "print i(vmn) i(vmsn) i(vmi) i(vmsi) i(vmp) i(vmd)"} \
        {i(vmn) i(vmsn) i(vmi) i(vmsi) i(vmp) i(vmd)}
}
set parts [simulate $folder $jobs]

# FIGURES
puts "\nMS against M9 (deck ms_CORNER)\n"
row Corner "VDS9 (V)" "VGS of MS (V)" "follower MS/M9" "deck MS/M9" "table" "table error (%)"
row --- --- --- --- --- --- ---
foreach name $chosen {
    set values [dict get $follower follower_$name]
    set vds9 [dict get $values v(x1.sx)]
    set vgs [dict get $values v(si)]
    set m9 [magnitude $values [inner xm9_1 nfet_01v8]]
    set measured [expr {[magnitude [dict get $parts ms_$name] i(vms)] / [magnitude [dict get $parts ms_$name] i(v9)]}]
    set f [gorvik::size::held $table $nunit $name $m9 $vds9]
    set predicted [gorvik::size::drainratio $table $f $vds9 $vgs]
    row $name [format %.4f $vds9] [format %.4f $vgs] \
        [format %.4f [expr {[magnitude $values [inner xms_1 nfet_01v8]] / $m9}]] [format %.4f $measured] \
        [format %.4f $predicted] [percent $predicted $measured]
}

puts "\nSplit stacks from ideal currents (deck stacks_CORNER)\n"
row Corner "MSN (uA)" "MSI (uA)" "follower I(MS) (uA)" "deck (uA)" "table model (uA)" "error (%)" \
    "deck at the mean (uA)" "deck over the mean" "split relation (uA)"
row --- --- --- --- --- --- --- --- --- ---
foreach name $chosen {
    set values [dict get $follower follower_$name]
    set in [magnitude $values [inner xmsn nfet_01v8]]
    set ip [magnitude $values [inner xmsi nfet_01v8]]
    set vdd [dict get $table corners $name vdd]
    set deckrun [dict get $parts stacks_$name]
    set measured [magnitude $deckrun i(vs1)]
    set model [gorvik::size::stacks $table $selectorunit $name $ip $in [dict get $values v(si)] $vdd]
    set sum [expr {[dict get $model a] + [dict get $model b]}]
    set scale [dict get [gorvik::selector::scale $table [dict create unit [dict create length [dict get $targets selector length] \
        width [dict get $targets selector width]] sensecurrent $in] $name] current]
    set relation [expr {$scale * [gorvik::selector::output split [expr {$ip / $scale}] [expr {$in / $scale}]]}]
    row $name [format %.3f [expr {$in * 1e6}]] [format %.3f [expr {$ip * 1e6}]] \
        [format %.3f [expr {[magnitude $values i(vs)] * 1e6}]] [format %.3f [expr {$measured * 1e6}]] \
        [format %.3f [expr {$sum * 1e6}]] [percent $sum $measured] \
        [format %.3f [expr {[magnitude $deckrun i(vs2)] * 1e6}]] \
        [format %.4f [expr {[magnitude $deckrun i(vs2)] / (($in + $ip) / 2.0)}]] [format %.3f [expr {$relation * 1e6}]]
}

puts "\nStack A's devices at the follower's drop across SM1A (deck devices_CORNER)\n"
row Corner Device "ngspice (uA)" "ACM at the diodes' levels (uA)" "table model (uA)"
row --- --- --- --- ---
foreach name $chosen {
    set values [dict get $follower follower_$name]
    set in [magnitude $values [inner xmsn nfet_01v8]]
    set ip [magnitude $values [inner xmsi nfet_01v8]]
    set vdd [dict get $table corners $name vdd]
    set vx [expr {$vdd - [dict get $values v(x1.xa)]}]
    set room [expr {$vdd - [dict get $values v(si)]}]
    set deckrun [dict get $parts devices_$name]
    set n [gorvik::size::diode $table $selectorunit $name $in]
    set p [gorvik::size::diode $table $selectorunit $name $ip]
    set phit [dict get $p phit]

    # The table model as gorvik::size::stack takes it
    set lower [expr {$in * [gorvik::size::drainratio $table $n [dict get $n vds] $vx]}]
    set rail [expr {$ip * [gorvik::size::drainratio $table $p [dict get $p vds] $room]}]
    set drop 0.0
    for {set k 0} {$k < 8} {incr k} {
        set drop [gorvik::size::sourcefall $table $p $room [expr {$k * $vx / 8.0}] $drop [expr {$vx / 8.0}]]
    }

    # ACM as the split relation reads it, each diode's current a source-side
    # level with no output conductance
    set ifn [dict get [gorvik::size::figures $table $selectorunit $name $in] ifs]
    set ifp [dict get [gorvik::size::figures $table $selectorunit $name $ip] ifs]
    set acmlower [expr {$in * (1.0 - [gorvik::acm::finv [expr {[gorvik::acm::f $ifn] - $vx / $phit}]] / $ifn)}]
    set acmupper [expr {$ip * [gorvik::acm::finv [expr {[gorvik::acm::f $ifp] - $vx / $phit}]] / $ifp}]

    # The upper device's level from the fit's VGS with (nb - 1) VSB instead
    # of the table's gms/ID
    set entry [dict get $p entry]
    set a 0.3
    set b 30.0
    for {set k 0} {$k < 60} {incr k} {
        set m [expr {sqrt($a * $b)}]
        if {[gorvik::acm::vgs [dict get $entry vt0] [dict get $entry n] [dict get $entry nb] $m $vx $phit] > [dict get $p vds] - $vx} {
            set b $m
        } else {
            set a $m
        }
    }
    set f [gorvik::size::figures $table $selectorunit $name [expr {sqrt($a * $b) * [dict get $p is]}]]
    set fit [expr {sqrt($a * $b) * [dict get $p is] * [gorvik::size::drainratio $table $f 1.0 [expr {$room - $vx}]]}]

    set under [format "%.1f mV" [expr {$vx * 1e3}]]
    foreach {device vector acm model} [list \
            "SM4's copy at VSD 0.2 V" vflat $in [expr {$in * [gorvik::size::drainratio $table $n [dict get $n vds] 0.2]}] \
            "SM1A, drain $under under VDD" vlow $acmlower $lower \
            "SM2A, source $under under VDD" vup $acmupper [expr {$rail * exp($drop)}] \
            "SM2A, source $under under VDD, level from the fit's VGS" vup {} $fit \
            "SM2A, source at VDD" vrail $ip $rail \
            "SM2A, source $under under VDD, bulk at its source" vfree {} {}] {
        set measured [magnitude $deckrun i($vector)]
        set cells [list $name $device [format %.4f [expr {$measured * 1e6}]]]
        foreach value [list $acm $model] {
            lappend cells [expr {$value eq "" ? "" : [format "%.4f (%s %%)" [expr {$value * 1e6}] [percent $value $measured]]}]
        }
        row {*}$cells
    }
}

puts "\nOutput fingers at the follower's VDS (deck output_CORNER)\n"
row Corner Pair "VDS (V)" "follower ratio" "deck ratio" "table ratio" "table error (%)"
row --- --- --- --- --- --- ---
foreach name $chosen {
    set values [dict get $follower follower_$name]
    set deckrun [dict get $parts output_$name]
    set vdd [dict get $table corners $name vdd]
    set in [magnitude $values [inner xmsn nfet_01v8]]
    set ip [magnitude $values [inner xmsi nfet_01v8]]
    set md [magnitude $values [inner xmd pfet_01v8]]
    set vdsn [dict get $values v(x1.dn)]
    set vdsi [dict get $values v(x1.g)]
    set vdss [dict get $values v(x1.dp)]
    set vsgd [expr {$vdd - [dict get $values v(x1.g)]}]
    set msn [gorvik::size::held $table $nout $name $in $vdsn]
    set msi [gorvik::size::held $table $iout $name $ip $vdss]
    set mdf [gorvik::size::held $table $pout $name $md $vsgd]
    foreach {pair a b vds seen predicted} [list \
            "MN/MSN" mn msn "$return, [format %.4f $vdsn]" \
            [expr {[magnitude $values [inner xmn_1 nfet_01v8]] / $in}] [gorvik::size::drainratio $table $msn $vdsn $return] \
            "MI/MSI" mi msi "[format %.4f $vdsi], [format %.4f $vdss]" \
            [expr {[magnitude $values [inner xmi nfet_01v8]] / $ip}] [gorvik::size::drainratio $table $msi $vdss $vdsi] \
            "MP/MD" mp md "[format %.4f [expr {$vdd - $return}]], [format %.4f $vsgd]" \
            [expr {[magnitude $values [inner xmp_1 pfet_01v8]] / $md}] [gorvik::size::drainratio $table $mdf $vsgd [expr {$vdd - $return}]]] {
        set measured [expr {[magnitude $deckrun i(v$a)] / [magnitude $deckrun i(v$b)]}]
        row $name $pair $vds [format %.4f $seen] [format %.4f $measured] [format %.4f $predicted] [percent $predicted $measured]
    }
}

puts "\nThe prediction's parts (gorvik::size::quiescent at the sizing's VDS9)\n"
row Corner "MS/M9" "I(MS) (uA)" "MSN (uA)" "MSI (uA)" "stacks over the senses' mean" "MN/MSN" "MP/MD" "IQ (uA)"
row --- --- --- --- --- --- --- --- ---
foreach name $chosen {
    set q [dict get $predictions $name]
    row $name [format %.4f [dict get $q ms]] [format %.3f [expr {[dict get $q stack] * 1e6}]] \
        [format %.3f [expr {[dict get $q in] * 1e6}]] [format %.3f [expr {[dict get $q ip] * 1e6}]] \
        [format %.4f [expr {2.0 * [dict get $q stack] / ([dict get $q in] + [dict get $q ip])}]] \
        [format %.4f [dict get $q mn]] [format %.4f [dict get $q mp]] [format %.2f [expr {[dict get $q iq] * 1e6}]]
}
