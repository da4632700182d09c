set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
cd $root

set folder [file join $root build study slew]
set table [gorvik::acm::load devices/sky130_acm.tcl]
set corner [dict merge [dict get $table corners tt_27] {name tt_27}]
set netlist [file join $root cells busdrv.spice]
set fingers {m6 pfet m8 nfet m10 nfet}

# VECTORS
# Each device's current summed over its fingers in the inverting copy, and
# line S
set vectors {}
foreach line [split [gorvik::readfile $netlist netlist] \n] {
    foreach {device polarity} $fingers {
        if {[regexp "^x${device}_\\d+\\s" $line]} {
            dict lappend vectors $device "@m.xstep.[lindex $line 0].msky130_fd_pr__${polarity}_01v8\[id\]"
        }
    }
}
set save "save all [concat {*}[dict values $vectors]]"
set written [list {*}[dict map {device names} $vectors {string cat "let $device = [join $names +]"}] \
    "wrdata slew_currents.txt step_out v(si) [dict keys $vectors]"]

# RUNS
# The settle bench as signoff runs it, and again with line S held at its
# operating point by a source in place of the 0 V link from SO to SI
proc run {key deck} {
    set result [gorvik::spice::batch [file join $::folder $key] $deck]
    if {[dict get $result status]} {
        error "ngspice failed in [dict get $result folder] with status [dict get $result status]"
    }
    dict get $result folder
}

set free [run free [gorvik::bench::signoff settle $corner signoff/busdrv.toml $netlist [list $save] $written]]
set data [gorvik::spice::table [file join $free slew_currents.txt]]
set rest [lindex [dict get $data v(si)] 0]
set deck [gorvik::bench::signoff settle $corner signoff/busdrv.toml $netlist [list $save] $written]
if {![regsub -line {^vs so si 0$} $deck "vhold si 0 $rest" deck]} {
    error "the settle bench has no 0 V link from SO to SI"
}
set held [run held $deck]

# FIGURES
# The rising edge's slope and mean currents over the window in which the
# output passes from 20 to 80 % of its step, against the values at 0.9 us
puts [format "line S at rest %.4f V at %s" $rest [dict get $corner name]]
puts "case  slew V/us  S min..max V  CC2 uA  M6 change uA  M8 change uA  M10 change uA"
foreach {key path} [list free $free held $held] {
    set data [gorvik::spice::table [file join $path slew_currents.txt]]
    set time [dict get $data time]
    set out [dict get $data step_out]
    set low [lindex $out 0]
    set from [gorvik::figures::reaches $time $out 1e-6 [expr {$low + 0.2}]]
    set to [gorvik::figures::reaches $time $out $from [expr {$low + 0.8}]]
    set means {}
    foreach name [concat [dict keys $vectors] v(si)] {
        set area 0.0
        set previous {}
        set before {}
        foreach t $time value [dict get $data $name] {
            if {$t <= 0.9e-6} {
                set before $value
            }
            if {[llength $previous] && $t > $from && [lindex $previous 0] < $to} {
                lassign $previous t0 v0
                set area [expr {$area + 0.5 * ($value + $v0) * (min($t, $to) - max($t0, $from))}]
            }
            set previous [list $t $value]
        }
        dict set means $name [expr {$area / ($to - $from)}]
        dict set rests $name $before
    }
    set sweep [lmap t $time s [dict get $data v(si)] {expr {$t >= 1e-6 && $t <= 3e-6 ? $s : [continue]}}]
    set cc2 [expr {[dict get $means m10] - [dict get $means m8]}]
    puts [format "%-5s %9.2f  %.4f..%.4f  %6.2f  %12.2f  %12.2f  %13.2f" $key [expr {0.6 / ($to - $from) * 1e-6}] \
        [tcl::mathfunc::min {*}$sweep] [tcl::mathfunc::max {*}$sweep] [expr {$cc2 * 1e6}] \
        {*}[lmap name {m6 m8 m10} {expr {([dict get $means $name] - [dict get $rests $name]) * 1e6}}]]
}
