namespace eval gorvik::acm {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
}

# Thermal voltage in V at a temperature in Celsius
proc gorvik::acm::phit {celsius} {
    variable boltzmann
    variable charge
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

proc gorvik::acm::positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
        error "$name = '$value' must be a positive number"
    }
}

# LEVELS
proc gorvik::acm::level {id is} {
    positive "specific current" $is
    if {![string is double -strict $id] || $id < 0} {
        error "drain current = '$id' must be a number of zero or more"
    }
    expr {$id / $is}
}

# Normalised potential of the unified charge-control model,
# (VP - VS) / phi_t = F(i), zero at i = 3
proc gorvik::acm::uicm {i} {
    positive "inversion level" $i
    set root [expr {sqrt(1.0 + $i)}]
    expr {$root - 2.0 + log($root - 1.0)}
}

# Selector function f(i) of annex 2; f(i) = F(i) + 1
proc gorvik::acm::f {i} {
    expr {[uicm $i] + 1.0}
}

# Inverse of f. With s = sqrt(1 + i) - 1, f = s + ln s; Newton's method runs on
# t = ln s, where e^t + t - v is convex and rising, so it converges from any start.
proc gorvik::acm::finv {v} {
    if {![string is double -strict $v] || $v != $v || abs($v) == Inf} {
        error "f value '$v' must be a finite number"
    }
    set t [expr {$v < 1.0 ? $v : log($v)}]
    for {set step 0} {$step < 100} {incr step} {
        set s [expr {exp($t)}]
        set delta [expr {($s + $t - $v) / ($s + 1.0)}]
        set t [expr {$t - $delta}]
        if {abs($delta) < 1e-13 * (1.0 + abs($t))} {
            set s [expr {exp($t)}]
            return [expr {$s * $s + 2.0 * $s}]
        }
    }
    error "f inverse of $v did not converge in 100 steps"
}

# SMALL SIGNAL
# Source and drain transconductances and the gate transconductance from the
# forward and reverse levels, as (3.4) gives them.
proc gorvik::acm::conductances {is n if ir phit} {
    positive "specific current" $is
    positive "slope factor" $n
    positive "thermal voltage" $phit
    positive "forward level" $if
    if {![string is double -strict $ir] || $ir < 0} {
        error "reverse level = '$ir' must be a number of zero or more"
    }
    set gms [expr {2.0 * $is / $phit * (sqrt(1.0 + $if) - 1.0)}]
    set gmd [expr {2.0 * $is / $phit * (sqrt(1.0 + $ir) - 1.0)}]
    dict create gm [expr {($gms - $gmd) / $n}] gms $gms gmd $gmd
}

# Drain-source voltage of a device at forward and reverse levels, (3.4)
proc gorvik::acm::vds {if ir phit} {
    positive "forward level" $if
    positive "reverse level" $ir
    positive "thermal voltage" $phit
    set rf [expr {sqrt(1.0 + $if)}]
    set rr [expr {sqrt(1.0 + $ir)}]
    expr {$phit * ($rf - $rr + log(($rf - 1.0) / ($rr - 1.0)))}
}

# gm/ID in saturation, (4.8)
proc gorvik::acm::gmid {n if phit} {
    positive "slope factor" $n
    positive "forward level" $if
    positive "thermal voltage" $phit
    expr {2.0 / ($n * $phit * (1.0 + sqrt(1.0 + $if)))}
}

# SOURCE SIDE
# Level whose gms/ID is the one given: gms/ID = 2 / (phi_t (1 + sqrt(1 + if_s)))
proc gorvik::acm::sourcelevel {gmsid phit} {
    positive "gms/ID" $gmsid
    positive "thermal voltage" $phit
    set root [expr {2.0 / ($phit * $gmsid) - 1.0}]
    if {$root <= 1.0} {
        error "gms/ID = $gmsid is at or above 1/phi_t, beyond any inversion level"
    }
    expr {$root * $root - 1.0}
}

# Source-side level of a device at gate-side level if, with gms = nb gm
proc gorvik::acm::sidelevel {n nb if phit} {
    positive "body factor" $nb
    sourcelevel [expr {$nb * [gmid $n $if $phit]}] $phit
}

# Saturation voltage at gain A = gms/gmd, from (3.5), at the source-side level
proc gorvik::acm::vdssat {ifs gain phit} {
    positive "source-side level" $ifs
    positive "thermal voltage" $phit
    if {![string is double -strict $gain] || !($gain > 1.0) || $gain == Inf} {
        error "gain A = '$gain' must be a number above 1"
    }
    expr {$phit * (log($gain) + sqrt(1.0 + $ifs) - 1.0)}
}

# Gate-source voltage at forward level if with the source VSB above the bulk.
# VT0 is the gate voltage at if = 3, where F is zero.
proc gorvik::acm::vgs {vt0 n nb if vsb phit} {
    positive "body factor" $nb
    expr {$vt0 + ($nb - 1.0) * $vsb + $n * $phit * [uicm $if]}
}

# LINEAR REGION
# At VDS = phi_t/2 and VG = VT0 (if = 3), the reverse level solves
# F(ir) = -1/2. The drain current there is IS (3 - ir) and gm/ID, as a share of
# its weak-inversion value 1/(n phi_t), is 2 (2 - sqrt(1 + ir)) / (3 - ir).
proc gorvik::acm::linearconstants {} {
    set ir [finv 0.5]
    set current [expr {3.0 - $ir}]
    dict create current $current ratio [expr {2.0 * (2.0 - sqrt(1.0 + $ir)) / $current}] ir $ir
}

# TABLE
# Reads the table that gorvik extract writes: comment lines, then a Tcl dict
# of kit, window, limits, levels, vds, corners and entries. A missing key, an
# entry without a figure and a figure that is not a number are errors.
namespace eval gorvik::acm {
    variable tablekeys {kit window limits levels vds corners entries}
    variable figures {n isq vt0 nb nb_spread gm_error vg_error points n_linear vt0_linear isq_linear plateau_spread}
}

proc gorvik::acm::load {path} {
    variable tablekeys
    variable figures
    set body [gorvik::uncomment [gorvik::readfile $path "ACM table"]]
    if {[catch {dict size $body} size]} {
        error "ACM table $path is not a Tcl dict: $size"
    }
    foreach key $tablekeys {
        if {![dict exists $body $key]} {
            error "ACM table $path has no $key"
        }
    }
    if {[dict get $body kit] ne $::gorvik::kit} {
        error "ACM table $path is of kit [dict get $body kit], only $::gorvik::kit is supported"
    }
    set levels [dict get $body levels]
    set vds [dict get $body vds]
    dict for {key entry} [dict get $body entries] {
        if {[llength $key] != 4} {
            error "ACM table $path: entry key '$key' is not device, length, width and corner"
        }
        if {[catch {dict size $entry}]} {
            error "ACM table $path: entry $key is not a dict"
        }
        foreach name $figures {
            if {![dict exists $entry $name]} {
                error "ACM table $path: entry $key has no $name"
            }
            set value [dict get $entry $name]
            if {![string is double -strict $value]} {
                error "ACM table $path: entry $key has $name = '$value', not a number"
            }
        }
        # cgd and cdb came with the capacitance step; a table without them
        # still serves the sizing, and the open-loop model refuses it
        foreach name {cgd cdb} {
            if {[dict exists $entry $name] && !([string is double -strict [dict get $entry $name]] && [dict get $entry $name] > 0)} {
                error "ACM table $path: entry $key has $name = '[dict get $entry $name]', not a positive number"
            }
        }
        # charge came with the charge step, nine entries of BSIM4's matrix a
        # level; the open-loop model refuses a table without it
        if {[dict exists $entry charge]} {
            if {![dict exists $body charges]} {
                error "ACM table $path: entry $key has a charge step, but the table lists no charge levels"
            }
            set rows [dict get $entry charge]
            if {[llength $rows] != [llength [dict get $body charges]]} {
                error "ACM table $path: entry $key has [llength $rows] rows of charge for [llength [dict get $body charges]] levels"
            }
            foreach row $rows {
                if {[llength $row] != 9} {
                    error "ACM table $path: entry $key has a row of charge with [llength $row] values, not 9"
                }
                foreach value $row {
                    if {![string is double -strict $value]} {
                        error "ACM table $path: entry $key has charge value '$value', not a number"
                    }
                }
            }
        }
        foreach name {n isq nb} {
            if {!([dict get $entry $name] > 0)} {
                error "ACM table $path: entry $key has $name = [dict get $entry $name], not positive"
            }
        }
        foreach name {gds_id gms_id} {
            if {![dict exists $entry $name]} {
                error "ACM table $path: entry $key has no $name"
            }
            set rows [dict get $entry $name]
            if {[llength $rows] != [llength $levels]} {
                error "ACM table $path: entry $key has [llength $rows] rows of $name for [llength $levels] levels"
            }
            foreach row $rows {
                if {[llength $row] != [llength $vds]} {
                    error "ACM table $path: entry $key has a row of $name with [llength $row] values for [llength $vds] VDS points"
                }
                foreach value $row {
                    if {![string is double -strict $value]} {
                        error "ACM table $path: entry $key has $name value '$value', not a number"
                    }
                }
            }
        }
    }
    return $body
}

# The entry of a device, length, width and corner; lengths and widths match
# by value, so 1 and 1.0 are one length.
proc gorvik::acm::entry {table device length width corner} {
    set entries [dict get $table entries]
    set devices [lsort -unique [lmap key [dict keys $entries] {lindex $key 0}]]
    if {$device ni $devices} {
        error "the ACM table has no device $device, it has: [join $devices {, }]"
    }
    set corners [dict keys [dict get $table corners]]
    if {$corner ni $corners} {
        error "the ACM table has no corner $corner, it has: [join $corners {, }]"
    }
    set lengths {}
    set widths {}
    foreach key [dict keys $entries] {
        lassign $key d l w c
        if {$d ne $device || $c ne $corner} continue
        lappend lengths $l
        lappend widths $w
    }
    set lengths [lsort -real -unique $lengths]
    set widths [lsort -real -unique $widths]
    foreach {name value} [list length $length "finger width" $width] {
        if {![string is double -strict $value]} {
            error "$name '$value' is not a number"
        }
    }
    foreach key [dict keys $entries] {
        lassign $key d l w c
        if {$d eq $device && $c eq $corner && $l == $length && $w == $width} {
            return [dict get $entries $key]
        }
    }
    if {[lsearch -real -exact $lengths $length] < 0} {
        error "the ACM table has no length $length um for $device, it has: [join $lengths {, }]"
    }
    error "the ACM table has no finger width $width um for $device at L = $length um, it has: [join $widths {, }]"
}

# Specific current of a device of finger width and length (um) and fingers
proc gorvik::acm::specific {entry length width {fingers 1}} {
    expr {[dict get $entry isq] * $width * $fingers / double($length)}
}

proc gorvik::cmd::acm args {
    set options [gorvik::options {
        table devices/sky130_acm.tcl
        device {}
        length {}
        width {}
        corner tt_27
    } $args {device length width}]
    set table [gorvik::acm::load [file join $::gorvik::root [dict get $options table]]]
    set entry [gorvik::acm::entry $table [dict get $options device] [dict get $options length] \
        [dict get $options width] [dict get $options corner]]
    foreach name {n nb nb_spread isq vt0 gm_error vg_error points n_linear vt0_linear isq_linear plateau_spread} {
        puts "$name = [dict get $entry $name]"
    }
}
