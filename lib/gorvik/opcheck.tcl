namespace eval gorvik::opcheck {
    # Devices held to saturation; the selector's stacks run one device in
    # the linear region by design, and the pair's dummies are off
    variable signal {M0 M1 M2 M3 M4 M5 M6 M7 M8 M9 M10 MS MN MP MD MI MSN MSI SM3 SM4}
    variable stacks {SM1A SM2A SM1B SM2B}
    variable dummies {MDP1 MDP2}
    # The output device whose drain sits at a swing row's level; the swing
    # rows judge it there
    variable exempt {sink MN source MP}
    variable parameters {id vgs vds vdsat gm gds gmbs}
    variable limits {iq 5.0}             ;# percent of the prediction
    variable states {rest sink source}
    variable startup {corners {ss_m20 ff_85} limit 20.0 ramp 1e-6 settle 20e-6 average 2e-6}
    # Inputs of the commands that run the sized block, and their defaults
    variable defaults {
        table devices/sky130_acm.tcl
        targets spec/busdrv.tcl
        limits signoff/busdrv.limits.toml
        configuration signoff/busdrv.toml
        sizes spec/busdrv_sizes.tcl
        netlist cells/busdrv.spice
        out build/size
    }
    variable results
}

# ROLES
# Each device of the sizes as signal, stack, dummy or bias; a device that
# the lists name and the sizes lack is an error, so a renamed device can't
# drop out of the check
proc gorvik::opcheck::roles {sizes} {
    variable signal
    variable stacks
    variable dummies
    foreach name [concat $signal $stacks $dummies] {
        if {![dict exists $sizes $name]} {
            error "the sizes have no device $name"
        }
    }
    set result {}
    foreach name [dict keys $sizes] {
        if {$name in $signal} {
            dict set result $name signal
        } elseif {$name in $stacks} {
            dict set result $name stack
        } elseif {$name in $dummies} {
            dict set result $name dummy
        } else {
            dict set result $name bias
        }
    }
    return $result
}

# The first finger of a device, and the top unit of a chain, as the netlist
# writer names them
proc gorvik::opcheck::instance {name device} {
    set size [lmap key {device length width} {dict get $device $key}]
    set line [lindex [gorvik::cells::instances [string tolower $name] d g s b {*}$size \
        [expr {[dict get $device fingers] * [dict get $device parallel]}] [dict get $device chain]] 0]
    lindex $line 0
}

proc gorvik::opcheck::vector {state name device parameter} {
    return "@m.x$state.[instance $name $device].m[gorvik::extract::model [dict get $device device]]\[$parameter\]"
}

# BENCH
# Three copies of busdrv at one corner: at rest as a follower, and at full
# sink and full source as the inverting amplifier driven to the swing rows'
# levels
proc gorvik::opcheck::deck {table corner conditions targets ports netlist levels} {
    set vdd [dict get $table corners $corner vdd]
    set lines [gorvik::bench::states $conditions $targets $ports $vdd $levels]
    gorvik::bench::deck "gorvik opcheck at $corner" [dict merge [dict get $table corners $corner] [dict create name $corner]] \
        $lines $netlist
}

# Every vector the check prints, the supply currents first
proc gorvik::opcheck::vectors {sizes} {
    variable states
    variable parameters
    set result {}
    foreach state $states {
        lappend result i(vdd_$state) i(vvsso_$state) i(vvddo_$state) i(vvssi_$state)
        dict for {name device} $sizes {
            foreach parameter $parameters {
                lappend result [vector $state $name $device $parameter]
            }
        }
    }
    return $result
}

# The printed "name = value" lines, print's and meas's, as a dict of vector
# to number; a vector missing, printed twice or not a number is an error
proc gorvik::opcheck::printed {output vectors what} {
    set found {}
    foreach line [split $output \n] {
        if {![regexp {^\s*(\S+)\s+=\s+(\S+)(\s+(from|at|to)=.*)?\s*$} $line -> name value]} continue
        set name [string tolower $name]
        if {[dict exists $found $name]} {
            error "$what printed $name twice"
        }
        dict set found $name $value
    }
    set result {}
    foreach vector $vectors {
        set key [string tolower $vector]
        if {![dict exists $found $key]} {
            error "$what printed no value for $vector"
        }
        set value [dict get $found $key]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$what printed '$value' for $vector, not a number"
        }
        dict set result $key $value
    }
    return $result
}

proc gorvik::opcheck::driver {corner vectors step output} {
    variable results
    if {$step == 0} {
        set commands {op}
        for {set k 0} {$k < [llength $vectors]} {incr k 16} {
            lappend commands "print [join [lrange $vectors $k [expr {$k + 15}]]]"
        }
        return $commands
    }
    dict set results $corner [printed $output $vectors "the operating point at $corner"]
    return done
}

# MEASURED FIGURES
# Per state: the supply current, MN's and MP's, and per device its first
# finger's figures in magnitude with gms/gds; currents are the whole
# device's, a finger's times the fingers
proc gorvik::opcheck::measure {values sizes} {
    variable states
    variable parameters
    set result {}
    foreach state $states {
        set value [lmap vector [list i(vdd_$state) i(vvsso_$state) i(vvddo_$state) i(vvssi_$state)] {
            dict get $values $vector
        }]
        lassign $value vdd vsso vddo vssi
        dict set result $state supply [expr {-$vdd}]
        dict set result $state mn $vsso
        dict set result $state mp [expr {$vddo - $vssi}]
        dict for {name device} $sizes {
            set figures {}
            foreach parameter $parameters {
                dict set figures $parameter [expr {abs([dict get $values [string tolower [vector $state $name $device $parameter]]])}]
            }
            dict with figures {
                if {!($gds > 0)} {
                    error "$name at $state has gds = $gds, so its gms/gds is undefined"
                }
                set gain [expr {($gm + $gmbs + $gds) / $gds}]
                set id [expr {$id * [dict get $device fingers] * [dict get $device parallel]}]
            }
            dict set result $state devices $name [dict merge $figures [dict create id $id gain $gain]]
        }
    }
    return $result
}

# JUDGING
# A held device is in saturation when its VDS is at least ngspice's own
# vdsat and its gms/gds at least the check gain. The row carries the
# prediction's VDS, VGS and current where the sizing gives them, and the
# table's VDSsat at the check gain at the predicted current.
proc gorvik::opcheck::judge {corner state name role measured predicted check} {
    variable exempt
    set held [expr {$role eq "signal" && !([dict exists $exempt $state] && [dict get $exempt $state] eq $name)}]
    dict with measured {
        set verdict [expr {!$held ? "-" : ($vds >= $vdsat && $gain >= $check ? "pass" : "fail")}]
        set row [dict create corner $corner state $state device $name role $role id $id vgs $vgs vds $vds \
            vdsat $vdsat gain $gain margin [expr {$vds - $vdsat}] verdict $verdict]
    }
    foreach key {id vgs vds vdssat} {
        dict set row predicted_$key [expr {[dict exists $predicted $key] ? [dict get $predicted $key] : ""}]
    }
    return $row
}

# IQ at rest, MN's current, against the prediction in percent
proc gorvik::opcheck::quiescent {corner measured predicted} {
    variable limits
    set error [expr {100.0 * ($measured / $predicted - 1.0)}]
    dict create corner $corner measured $measured predicted $predicted error $error limit [dict get $limits iq] \
        verdict [expr {abs($error) <= [dict get $limits iq] ? "pass" : "fail"}]
}

# The held row with the least margin over VDS; equal margins keep the first
proc gorvik::opcheck::tightest {rows} {
    set pick {}
    foreach row $rows {
        if {[dict get $row verdict] eq "-"} continue
        set margin [dict get $row margin]
        if {![string is double -strict $margin] || $margin != $margin} {
            error "margin '$margin' of [dict get $row device] at [dict get $row corner] is not a number"
        }
        if {![llength $pick] || $margin < [dict get $pick margin]} {
            set pick $row
        }
    }
    if {![llength $pick]} {
        error "no held device to pick the tightest of"
    }
    return $pick
}

# RUN
# One ngspice process a corner; returns the rows, the IQ rows and the
# supply currents
proc gorvik::opcheck::run {table design sizes netlist ports folder} {
    variable results
    variable states
    set conditions [dict get $design conditions]
    set targets [dict get $design targets]
    set check [dict get $targets cascode check]
    set levels [dict get $conditions swing]
    set roles [roles $sizes]
    set vectors [vectors $sizes]
    set corners [dict keys [dict get $table corners]]
    set results {}
    set jobs [lmap corner $corners {
        dict create folder [file join $folder $corner] \
            deck [deck $table $corner $conditions $targets $ports $netlist $levels] \
            driver [list gorvik::opcheck::driver $corner $vectors]
    }]
    gorvik::spice::run $jobs

    set devices [gorvik::size::devices $design]
    set operating [dict get $design checks operating]
    set rows {}
    set iq {}
    set supply {}
    foreach corner $corners {
        if {![dict exists $results $corner]} {
            error "the operating point at $corner gave no figures"
        }
        set measured [measure [dict get $results $corner] $sizes]
        foreach state $states {
            dict for {name role} $roles {
                set predicted {}
                if {[dict exists $operating $corner $state $name]} {
                    set predicted [dict get $operating $corner $state $name]
                    dict set predicted vdssat [gorvik::size::saturation $table \
                        [gorvik::size::figures $table [dict get $devices $name] $corner [dict get $predicted id]] $check]
                }
                lappend rows [judge $corner $state $name $role [dict get $measured $state devices $name] $predicted $check]
            }
        }
        lappend iq [quiescent $corner [dict get $measured rest mn] [dict get $design checks iq $corner]]
        dict set supply $corner [list [dict get $measured rest supply] [dict get $design checks supply $corner]]
    }
    dict create rows $rows iq $iq supply $supply
}

# REPORT
proc gorvik::opcheck::table {rows} {
    set lines [list [join {corner state device role id_uA id_pred_uA vgs_V vgs_pred_V vds_V vds_pred_V \
        vdsat_V vdssat_pred_V gms_gds verdict} \t]]
    foreach row $rows {
        dict with row {
            set fields [list $corner $state $device $role [format %.4g [expr {$id * 1e6}]] \
                [expr {$predicted_id eq "" ? "-" : [format %.4g [expr {$predicted_id * 1e6}]]}] \
                [format %.4f $vgs] [expr {$predicted_vgs eq "" ? "-" : [format %.4f $predicted_vgs]}] \
                [format %.4f $vds] [expr {$predicted_vds eq "" ? "-" : [format %.4f $predicted_vds]}] \
                [format %.4f $vdsat] [expr {$predicted_vdssat eq "" ? "-" : [format %.4f $predicted_vdssat]}] \
                [format %.1f $gain] $verdict]
        }
        lappend lines [join $fields \t]
    }
    join $lines \n
}

# One line a corner and state: the tightest held device, the held devices
# out of saturation, the largest VDS and VGS differences from the
# prediction, and at rest IQ and the supply against the prediction
proc gorvik::opcheck::summary {result} {
    variable states
    set lines {}
    foreach iq [dict get $result iq] {
        set corner [dict get $iq corner]
        lassign [dict get $result supply $corner] supply predicted
        foreach state $states {
            set rows [lmap row [dict get $result rows] {
                if {[dict get $row corner] ne $corner || [dict get $row state] ne $state} continue
                set row
            }]
            set tight [tightest $rows]
            set failed [lmap row $rows {expr {[dict get $row verdict] eq "fail" ? [dict get $row device] : [continue]}}]
            set spread {vds {} vgs {}}
            foreach key {vds vgs} {
                foreach row $rows {
                    if {[dict get $row predicted_$key] eq ""} continue
                    set difference [expr {[dict get $row $key] - [dict get $row predicted_$key]}]
                    if {[dict get $spread $key] eq "" || abs($difference) > abs([lindex [dict get $spread $key] 1])} {
                        dict set spread $key [list [dict get $row device] $difference]
                    }
                }
            }
            set line [format "%s %s: tightest %s, VDS %.4f V over vdsat %.4f V (%+.1f mV), gms/gds %.1f; largest VDS difference %s %+.1f mV, VGS %s %+.1f mV" \
                $corner $state [dict get $tight device] [dict get $tight vds] [dict get $tight vdsat] \
                [expr {1e3 * [dict get $tight margin]}] [dict get $tight gain] \
                [lindex [dict get $spread vds] 0] [expr {1e3 * [lindex [dict get $spread vds] 1]}] \
                [lindex [dict get $spread vgs] 0] [expr {1e3 * [lindex [dict get $spread vgs] 1]}]]
            if {$state eq "rest"} {
                append line [format "; IQ %.4g uA against %.4g uA (%+.1f %%, limit %g %%) %s; supply %.4g uA against %.4g uA" \
                    [expr {1e6 * [dict get $iq measured]}] [expr {1e6 * [dict get $iq predicted]}] [dict get $iq error] \
                    [dict get $iq limit] [dict get $iq verdict] [expr {1e6 * $supply}] [expr {1e6 * $predicted}]]
            }
            append line [expr {[llength $failed] ? "; out of saturation: [join $failed {, }]" : ""}]
            lappend lines $line
        }
    }
    return $lines
}

# START-UP
# From three starts at each corner: an operating point from VCN = 0 and
# VCP = VDD, one from line S at 0 V, and a power-up with every node at 0 V
# and VDD ramped from 0 V. Each must end in the biased state, MN's and MP's
# currents within the limit of the plain operating point's.
proc gorvik::opcheck::starts {corner conditions targets ports netlist} {
    variable startup
    set vdd [dict get $corner vdd]
    set name [dict get $corner name]
    set currents {i(vvsso) i(vvddo) i(vvssi)}
    set op [list op "print [join $currents]"]
    set end [dict get $startup settle]
    set from [expr {$end - [dict get $startup average]}]
    set power [list [format "tran %g %g uic" [expr {$end / 2000.0}] $end]]
    foreach vector $currents {
        lappend power [format "meas tran %s avg %s from=%g to=%g" [string map {( _ ) {}} $vector] $vector $from $end]
    }
    set zero "v(x1.vcn)=0 v(x1.vcp)=$vdd"
    set line "v(so)=0 v(si)=0"
    set result {}
    foreach {start lines setting commands} [list \
        plain {} {} $op \
        zero [list ".nodeset $zero"] {} $op \
        line [list ".nodeset $line"] {} $op \
        zero_tran [list ".ic $zero"] {} $power \
        line_tran [list ".ic $line"] {} $power \
        power {} [dict create supply [format "pwl(0 0 %g %g)" [dict get $startup ramp] $vdd]] $power] {
        set copy [gorvik::bench::copy "" $conditions $targets $ports $vdd $setting]
        dict set result $start [list [gorvik::bench::deck "gorvik startup $start at $name" $corner \
            [concat $copy $lines] $netlist] $commands]
    }
    return $result
}

# MN's and MP's currents of one start's printed figures; the op prints
# i(vvsso) where meas names it i_vvsso
proc gorvik::opcheck::outputs {output what} {
    set values [printed [string map {( _ ) {}} $output] {i_vvsso i_vvddo i_vvssi} $what]
    dict create mn [dict get $values i_vvsso] mp [expr {[dict get $values i_vvddo] - [dict get $values i_vvssi]}]
}

proc gorvik::opcheck::startdriver {key commands step output} {
    variable results
    if {$step == 0} {
        return $commands
    }
    dict set results $key [outputs $output "start $key"]
    return done
}

# One row a start and output device: its current over the plain operating
# point's, within the limit in percent. A plain operating point under the
# floor is refused, since one that lands in a zero-current state would pass
# every start that lands there too.
proc gorvik::opcheck::started {corner start device current plain limit floor} {
    if {!($plain >= $floor)} {
        error [format "the plain operating point at %s has %s at %.4g uA, under the %.4g uA that counts as biased" \
            $corner $device [expr {$plain * 1e6}] [expr {$floor * 1e6}]]
    }
    set error [expr {100.0 * ($current / $plain - 1.0)}]
    dict create corner $corner start $start device $device current $current plain $plain error $error \
        verdict [expr {abs($error) <= $limit ? "pass" : "fail"}]
}

# The floor is half the target IQ, as the row iq_least_mismatch holds
proc gorvik::opcheck::startup {table conditions targets ports netlist folder} {
    variable results
    variable startup
    set floor [expr {[dict get $targets output quiescent] / 2.0}]
    set results {}
    set jobs {}
    foreach name [dict get $startup corners] {
        set corner [dict merge [dict get $table corners $name] [dict create name $name]]
        dict for {start job} [starts $corner $conditions $targets $ports $netlist] {
            lassign $job deck commands
            lappend jobs [dict create folder [file join $folder ${start}_$name] deck $deck \
                driver [list gorvik::opcheck::startdriver [list $name $start] $commands]]
        }
    }
    gorvik::spice::run $jobs
    set rows {}
    foreach name [dict get $startup corners] {
        foreach start {plain zero line zero_tran line_tran power} {
            if {![dict exists $results [list $name $start]]} {
                error "start $start at $name gave no figures"
            }
        }
        foreach start {zero line zero_tran line_tran power} {
            foreach device {mn mp} {
                lappend rows [started $name $start $device [dict get $results [list $name $start] $device] \
                    [dict get $results [list $name plain] $device] [dict get $startup limit] $floor]
            }
        }
    }
    return $rows
}

# The inputs that opcheck and startup share, from the command's options:
# every path joined to the project's root, the limits' conditions and rows,
# the targets, the ACM table, busdrv's ports and a readable netlist
proc gorvik::opcheck::inputs {options} {
    set root $::gorvik::root
    set paths {}
    dict for {key value} $options {
        dict set paths $key [file join $root $value]
    }
    set limits [dict get $paths limits]
    set netlist [dict get $paths netlist]
    if {![file readable $netlist]} {
        error "netlist $netlist is missing or unreadable"
    }
    set rows [gorvik::size::rows [gorvik::limits::read $limits] $limits]
    set targets [gorvik::size::targets [dict get $paths targets]]
    gorvik::size::goals $targets $rows
    dict create paths $paths rows $rows targets $targets \
        conditions [gorvik::size::conditions $limits] \
        table [gorvik::acm::load [dict get $paths table]] \
        ports [gorvik::size::ports [dict get $paths configuration]]
}

proc gorvik::cmd::startup args {
    set inputs [gorvik::opcheck::inputs [gorvik::options [dict remove $gorvik::opcheck::defaults sizes out] $args]]
    dict with inputs {}
    set netlist [dict get $paths netlist]
    set root $::gorvik::root
    set failed 0
    foreach row [gorvik::opcheck::startup $table $conditions $targets $ports $netlist [file join $root build run startup]] {
        dict with row {
            puts [format "startup: %s from %s: %s %.4g uA against %.4g uA (%+.1f %%, limit %g %%) %s" $corner $start \
                [string toupper $device] [expr {$current * 1e6}] [expr {$plain * 1e6}] $error \
                [dict get $::gorvik::opcheck::startup limit] $verdict]
            incr failed [expr {$verdict ne "pass"}]
        }
    }
    if {$failed} {
        error "$failed starts did not reach the biased state"
    }
}

# COMMAND
proc gorvik::cmd::opcheck args {
    set start [clock microseconds]
    set inputs [gorvik::opcheck::inputs [gorvik::options $gorvik::opcheck::defaults $args]]
    dict with inputs {}
    foreach key {sizes netlist out} {
        set $key [dict get $paths $key]
    }
    set root $::gorvik::root
    set sizes [dict get [gorvik::size::parse [gorvik::readfile $sizes "sizes file"]] devices]
    set design [gorvik::size::design $table $targets $conditions $rows]

    set result [gorvik::opcheck::run $table $design $sizes $netlist $ports [file join $root build run opcheck]]
    set lines [gorvik::opcheck::summary $result]
    gorvik::writefiles [list [file join $out opcheck.tsv] [file join $out opcheck.txt]] \
        [list [gorvik::opcheck::table [dict get $result rows]] [join $lines \n]]
    foreach line $lines {
        puts "opcheck: $line"
    }
    set failed [llength [lmap row [dict get $result rows] {expr {[dict get $row verdict] eq "fail" ? 1 : [continue]}}]]
    set strayed [llength [lmap iq [dict get $result iq] {expr {[dict get $iq verdict] eq "fail" ? 1 : [continue]}}]]
    puts "opcheck: wrote [file join $out opcheck.tsv] and [file join $out opcheck.txt]"
    puts [format "opcheck: %d held devices out of saturation, IQ off its prediction at %d corners; wall time %.1f s" \
        $failed $strayed [expr {([clock microseconds] - $start) * 1e-6}]]
    if {$failed || $strayed} {
        error "$failed held devices out of saturation and IQ off its prediction at $strayed corners"
    }
}
