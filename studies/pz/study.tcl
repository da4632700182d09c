set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
cd $root

set folder [file join $root build study pz]
set limitspath signoff/busdrv.limits.toml
set netlist cells/busdrv.spice
set table [gorvik::acm::load devices/sky130_acm.tcl]
set targets [gorvik::size::targets spec/busdrv.tcl]
set conditions [gorvik::size::conditions $limitspath]
set ports [gorvik::size::ports signoff/busdrv.toml]
set name tt_27
set corner [dict merge [dict get $table corners $name] [dict create name $name]]
set vdd [dict get $corner vdd]
set common [dict get $conditions common]
set shown 8                              ;# roots listed by least modulus

# RUNS
# One ngspice -b process a deck in its own folder, with the project's
# .spiceinit (num_threads=1 among it). ngspice bounds the work itself: the
# operating point by its iteration limits, the pole-zero search by at most
# one root per circuit equation and 200 trials without a root.
proc run {key deck} {
    gorvik::spice::batch [file join $::folder $key] $deck
}

proc control {commands {levels {}}} {
    set lines [list .control op]
    if {[llength $levels]} {
        lappend lines "print [join $levels]"
    }
    lappend lines "rusage equations" {*}$commands .endc
}

# The roots a log prints as "pole(N) = re,im" or "zero(N) = re,im"
proc roots {log kind} {
    set result {}
    foreach {-> re im} [regexp -all -line -inline "^$kind\\(\\d+\\)\\s+=\\s+(\\S+),(\\S+)\\s*$" $log] {
        lappend result [list $re $im]
    }
    return $result
}

proc figure {label value} {
    puts "$label = $value"
}

proc hertz {value} {
    format %.6e [expr {$value / (2.0 * acos(-1))}]
}

# FIGURES
# The count, the distinct values as printed, the range of each part, the
# most repeated value and the roots of least modulus
proc report {key log kind} {
    set values [roots $log $kind]
    figure "$key ${kind}s" [llength $values]
    if {![llength $values]} return
    set printed [lmap value $values {join $value ,}]
    set distinct [lsort -unique $printed]
    figure "$key distinct ${kind}s" [llength $distinct]
    foreach part {0 1} label {real imaginary} {
        set sorted [lsort -real [lmap value $values {lindex $value $part}]]
        figure "$key $kind $label part least (rad/s)" [format %.6e [lindex $sorted 0]]
        figure "$key $kind $label part greatest (rad/s)" [format %.6e [lindex $sorted end]]
    }
    figure "$key ${kind}s in the right half plane" [llength [lmap value $values {expr {[lindex $value 0] > 0 ? 1 : [continue]}}]]
    set counts [lsort -integer -decreasing -index 1 [lmap value $distinct {list $value [llength [lsearch -all -exact $printed $value]]}]]
    figure "$key most repeated $kind (rad/s)" "[lindex $counts 0 0], [lindex $counts 0 1] times"
    set moduli [lsort -real -index 0 [lmap value $values {list [expr {hypot([lindex $value 0], [lindex $value 1])}] $value}]]
    figure "$key $kind modulus least (Hz)" [hertz [lindex $moduli 0 0]]
    figure "$key $kind modulus greatest (Hz)" [hertz [lindex $moduli end 0]]
    set index 0
    foreach item [lrange $moduli 0 [expr {$::shown - 1}]] {
        lassign $item modulus value
        figure "$key $kind [incr index] by modulus (Hz; rad/s)" "[hertz $modulus]; [join $value ,]"
    }
}

proc summary {key result {levels {}}} {
    set log [dict get $result log]
    figure "$key ngspice exit status" [dict get $result status]
    figure "$key ngspice seconds" [format %.1f [dict get $result seconds]]
    if {[regexp -line {^Circuit Equations\s*=\s*(\d+)} $log -> equations]} {
        figure "$key circuit equations" $equations
    }
    foreach level $levels {
        if {[regexp -line "^[string map {( \\( ) \\)} $level]\\s+=\\s+(\\S+)" $log -> value]} {
            figure "$key op $level (V)" $value
        }
    }
    foreach line [split $log \n] {
        if {[regexp -nocase {warning|error|giving up|shorted|singular|iteration limit} $line]} {
            figure "$key ngspice says" [string trim $line]
        }
    }
}

# RC LADDER
set rc [join [list "* two-node RC ladder" "vin in 0 dc 0 ac 1" "r1 in n1 1k" "c1 n1 0 1n" "r2 n1 n2 1k" "c2 n2 0 1n" \
    {*}[control {"pz in 0 n2 0 vol pol" "print all"}] .end] \n]
set result [run rc $rc]
summary rc $result
report rc [dict get $result log] pole
set constant [expr {1e3 * 1e-9}]  ;# s, R1 C1 = R2 C2
set found [lsort -real [lmap value [roots [dict get $result log] pole] {lindex $value 0}]]
foreach root {2.618034 0.381966} expected [list [expr {-(3.0 + sqrt(5.0)) / 2.0 / $constant}] [expr {-(3.0 - sqrt(5.0)) / 2.0 / $constant}]] \
        value $found {
    figure "rc closed-form pole -$root/RC (rad/s)" [format %.6e $expected]
    figure "rc pole -$root/RC against the closed form (%)" [format %+.1e [expr {100.0 * ($value / $expected - 1.0)}]]
}

# BUSDRV
# The open copy as gorvik::predict::deck builds it, and a held copy with
# the opening's choke and capacitor replaced by a source at the common mode
set open [gorvik::bench::copy open $conditions $targets $ports $vdd [dict create open 1 inp "dc $common ac 1"]]
set held {}
foreach line $open {
    switch -glob -- $line {
        "lopen_open *" {
            lappend held "vinn_open inn_open 0 $common"
        }
        "copen_open *" {}
        default {
            lappend held $line
        }
    }
}
if {[llength $held] != [llength $open] - 1} {
    error "the open copy has no lopen_open and copen_open lines to replace"
}
set levels {v(out_open) v(inn_open) v(inp_open)}
foreach {key lines pz} [list open $open "pz inp_open 0 out_open 0 vol pol" \
        held $held "pz inp_open 0 out_open 0 vol pol" \
        open_pz $open "pz inp_open 0 out_open 0 vol pz"] {
    set deck [gorvik::bench::deck "busdrv, $key copy, pole-zero analysis at $name" $corner \
        [concat $lines [control [list $pz "print all"] $levels]] $netlist]
    set result [run $key $deck]
    set logs($key) [dict get $result log]
    summary $key $result $levels
    foreach kind {pole zero} {
        report $key [dict get $result log] $kind
    }
}

# THE AC MEASURE
# Both copies' .ac on gorvik predict's frequencies, read as
# gorvik::predict::compare reads the open copy: the -3 dB point, the
# crossover and the fit above the first pole. The held copy's INN is a
# source, so its response is the open loop without taking out the opening.
set ac $gorvik::predict::ac
set sweep "ac dec [dict get $ac points] [dict get $ac start] [dict get $ac stop]"
foreach {key lines} [list open_ac $open held_ac $held] {
    set deck [gorvik::bench::deck "busdrv, $key copy, open loop at $name" $corner \
        [concat $lines [control [list "set wr_singlescale" "set wr_vecnames" $sweep \
            "let loop_re = real(v(out_open))" "let loop_im = imag(v(out_open))" "wrdata loop.txt loop_re loop_im"] $levels]] $netlist]
    set result [run $key $deck]
    summary $key $result $levels
    set points [gorvik::figures::points [gorvik::spice::table [file join [dict get $result folder] loop.txt]] loop_re loop_im]
    if {$key eq "open_ac"} {
        set points [gorvik::predict::opened $points]
    }
    set first [gorvik::predict::dominant $points]
    set loop [gorvik::figures::crossing $points]
    lassign [gorvik::predict::upper $points $first [dict get $loop crossover]] second third
    dict set measured $key [dict create first $first second $second]
    figure "$key gain at [format %g [lindex $points 0 0]] Hz (dB)" [format %.3f [expr {20.0 * log10(hypot([lindex $points 0 1], [lindex $points 0 2]))}]]
    figure "$key first pole, -3 dB point (Hz)" [format %.6e $first]
    figure "$key crossover (Hz)" [format %.6e [dict get $loop crossover]]
    figure "$key phase margin (degrees)" [format %.2f [dict get $loop pm]]
    figure "$key poles above the first, second-order fit (Hz)" [format "%.6e, %.6e" $second $third]
}

# THE HELD COPY AGAINST ITS OWN AC
set poles [lmap value [roots $logs(held) pole] {
    if {[lindex $value 0] >= 0} continue
    expr {hypot([lindex $value 0], [lindex $value 1]) / (2.0 * acos(-1))}
}]
set least [lindex [lsort -real $poles] 0]
set second [dict get $measured held_ac second]
figure "held pz least left-half-plane pole against held_ac's -3 dB point (%)" \
    [format %+.2f [expr {100.0 * ($least / [dict get $measured held_ac first] - 1.0)}]]
figure "held pz poles in the left half plane from half to twice held_ac's fitted pole, [format %.4g [expr {$second * 1e-6}]] MHz" \
    [llength [lmap f $poles {expr {$f >= $second / 2.0 && $f <= 2.0 * $second ? 1 : [continue]}}]]
