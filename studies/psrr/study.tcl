set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
cd $root

set folder [file join $root build study psrr]
set configuration signoff/busdrv.toml
set netlist cells/busdrv.spice
set inputs [gorvik::opcheck::inputs $gorvik::opcheck::defaults]
set table [dict get $inputs table]
set targets [dict get $inputs targets]
set conditions [dict get $inputs conditions]
set ports [dict get $inputs ports]
set name tt_27
set corner [dict merge [dict get $table corners $name] [dict create name $name]]
set vdd [dict get $corner vdd]
set common [dict get $conditions common]
set frequencies {1e5 1e6}               ;# Hz, where the rejection is read
set held 1.0                            ;# F from SI to VSS, holds line S above a few uHz

# RUNS
# One ngspice -b process a deck in its own folder, with the project's
# .spiceinit (num_threads=1 among it), one process at a time
proc run {key deck} {
    set result [gorvik::spice::batch [file join $::folder $key] $deck]
    set here [dict get $result folder]
    if {[dict get $result status]} {
        error "ngspice failed in $here with status [dict get $result status]"
    }
    foreach line [split [dict get $result log] \n] {
        if {[regexp -nocase {error|singular|no convergence|timestep too small} $line]} {
            error "ngspice in $here says: [string trim $line]"
        }
    }
    figure "$key ngspice seconds" [format %.1f [dict get $result seconds]]
    return $here
}

proc figure {label value} {
    puts "$label = $value"
}

proc control {commands} {
    concat [list .control "set wr_singlescale" "set wr_vecnames" op] $commands .endc
}

# A response written by wrdata as NAME_re and NAME_im, as {f re im} points
proc response {here name} {
    gorvik::figures::points [gorvik::spice::table [file join $here $name.txt]] ${name}_re ${name}_im
}

proc write {name expression} {
    list "let ${name}_re = real($expression)" "let ${name}_im = imag($expression)" \
        "wrdata $name.txt ${name}_re ${name}_im"
}

# The point of a response nearest f on a log scale
proc at {points f} {
    set best {}
    foreach point $points {
        set distance [expr {abs(log([lindex $point 0] / $f))}]
        if {![llength $best] || $distance < [lindex $best 0]} {
            set best [list $distance $point]
        }
    }
    if {[lindex $best 0] > 1e-3} {
        error "no point of the response lies at $f Hz"
    }
    lrange [lindex $best 1] 1 2
}

proc decibels {value} {
    set magnitude [gorvik::model::cabs $value]
    expr {$magnitude > 0 ? [format %.2f [expr {20.0 * log10($magnitude)}]] : "none"}
}

proc rejection {value} {
    set magnitude [gorvik::model::cabs $value]
    expr {$magnitude > 0 ? [format %.2f [expr {-20.0 * log10($magnitude)}]] : "none"}
}

proc degrees {value} {
    format %.1f [expr {[gorvik::model::cphase $value]}]
}

# NETLIST VARIANTS
# The committed subcircuit and two edited copies of it in one file under
# build/: busdrv_split with a rail of its own for each group of pfets and X
# and Y brought out, and busdrv_sx with CC1 returned to SX
set text [gorvik::readfile $netlist "netlist"]
if {![regexp -line {^\.subckt busdrv (.*)$} $text -> portline]} {
    error "$netlist has no subcircuit busdrv"
}
set body {}
set inside 0
foreach line [split $text \n] {
    if {[regexp {^\.subckt busdrv } $line]} {
        set inside 1
        continue
    }
    if {[regexp {^\.ends} $line]} {
        set inside 0
    }
    if {$inside && [string trim $line] ne ""} {
        lappend body $line
    }
}

# Each pfet group by instance name, and the group whose generator makes
# each pfet gate line
set groups {
    fold  {^xm[3-6]_\d+$}
    vbp   {^xm[13]p$}
    vcp   {^xm(a5p|b5p_s\d|b7p_s\d|6p|a7p_s\d)$}
    feeds {^xms[12][ab]$}
    sel   {^xsm}
}
set lines {vbp vbp vcp vcp vg7p vcp}
set rails [lmap {group pattern} $groups {string cat vdd_ $group}]

# A pfet whose gate line comes from another group's generator takes it
# through a bridge E source that adds its own rail's ripple and removes the
# generator's. The source is in series with the gate, so the line still
# carries the gate's charge. With every rail driven alike the bridges hold
# 0 V, and the groups' responses add up to the whole supply's.
set split {}
set bridges {}
foreach line $body {
    set words [regexp -all -inline {\S+} $line]
    set instance [lindex $words 0]
    if {![string match -nocase *pfet* $line]} {
        if {"VDD" in $words} {
            error "$instance holds VDD and is no pfet"
        }
        lappend split $line
        continue
    }
    set group {}
    foreach {candidate pattern} $groups {
        if {[regexp $pattern $instance]} {
            set group $candidate
        }
    }
    if {$group eq ""} {
        if {"VDD" in [lrange $words 1 4]} {
            error "pfet $instance sits on VDD and in no group"
        }
        lappend split $line
        continue
    }
    lassign [lrange $words 1 4] d g s b
    set terminals [lmap node [list $d $g $s $b] {expr {$node eq "VDD" ? "vdd_$group" : $node}}]
    if {[dict exists $lines $g] && [dict get $lines $g] ne $group} {
        set bridged ${g}_$group
        dict set bridges $bridged "e$bridged $bridged $g vdd_$group vdd_[dict get $lines $g] 1"
        lset terminals 1 $bridged
    }
    lappend split [join [list $instance {*}$terminals {*}[lrange $words 5 end]]]
}
if {[lsearch -regexp $split {\mVDD\M}] >= 0} {
    error "busdrv_split still holds VDD: [lindex $split [lsearch -regexp $split {\mVDD\M}]]"
}

set sx [lmap line $body {regsub {^(xcc1_\d+ g) f1 } $line {\1 sx }}]
set moved [llength [lmap a $body b $sx {expr {$a ne $b ? 1 : [continue]}}]]
if {$moved == 0} {
    error "no CC1 unit of $netlist runs from G to F1"
}
figure "CC1 units moved from F1 to SX" $moved
figure "bridges" [join [dict keys $bridges] ", "]

set variants [file join $folder busdrv_study.spice]
gorvik::writefile $variants [join [list "* busdrv and two edited copies, written by studies/psrr/study.tcl from $netlist" \
    ".subckt busdrv $portline" {*}$body .ends \
    ".subckt busdrv_split $portline [join $rails] x y" {*}[dict values $bridges] {*}$split .ends \
    ".subckt busdrv_sx $portline" {*}$sx .ends] \n]

# A copy's lines with its instance on another subcircuit and extra nodes
proc instance {lines subcircuit {nodes {}}} {
    set last [lindex $lines end]
    if {![regsub { busdrv$} $last " [concat $nodes $subcircuit]" last]} {
        error "the copy's last line is not its instance: $last"
    }
    lreplace $lines end end $last
}

# SIGNOFF'S PSRR BENCH
# The project's bench at all eleven corners, at most two ngspice processes
set out [file join $folder signoff]
set code [catch {exec signoff sim $configuration psrr --schematic --samples 0 -j 2 --out $out 2>@1} printed]
if {$code} {
    error "signoff sim failed: $printed"
}
set bench {}
foreach {-> key at100k at1m} [regexp -all -line -inline {^psrr (\S+):.*vdd_100k_db=([-\d.e+]+), vdd_1m_db=([-\d.e+]+)} $printed] {
    dict set bench $key [list $at100k $at1m]
}
if {[dict size $bench] != 11} {
    error "signoff printed [dict size $bench] psrr corners, not 11:\n$printed"
}

# MODEL AGAINST THE BENCH
set design [gorvik::size::design $table $targets $conditions [dict get $inputs rows]]
set model {}
foreach key [dict keys $bench] {
    set follower [gorvik::model::full $design $key rest follower]
    dict set model $key [lmap f $frequencies {rejection [gorvik::model::transfer $follower {vdd 1} out $f]}]
    foreach predicted [dict get $model $key] measured [dict get $bench $key] f $frequencies {
        figure "$key PSRR at [format %g $f] Hz, model; bench; model less bench (dB)" \
            [format "%.2f; %.2f; %+.2f" $predicted $measured [expr {$predicted - $measured}]]
    }
}

# The model with CC1 on SX, as test model-6.5 moves it
set follower [gorvik::model::full $design $name rest follower]
set cc1 [expr {[dict get $design cc1] * [dict get $design unitcap]}]
set cc2 [expr {[dict get $design cc2] * [dict get $design unitcap]}]
set shifted [gorvik::model::branch $follower c g f1 [expr {-$cc1}]]
set shifted [gorvik::model::branch $shifted c g sx $cc1]
foreach f $frequencies {
    figure "$name model PSRR at [format %g $f] Hz, CC1 on F1; on SX (dB)" \
        "[rejection [gorvik::model::transfer $follower {vdd 1} out $f]]; [rejection [gorvik::model::transfer $shifted {vdd 1} out $f]]"
}

# F1 AND SX ON THE SCHEMATIC
# Three copies a deck: the follower with AC on VDD, the follower opened
# above DC with AC on INP, and the follower with Middlebrook's probe in
# line S, run first with the voltage and then with the current injection
set ac $gorvik::predict::ac
set sweep "ac dec [dict get $ac points] [dict get $ac start] [dict get $ac stop]"
foreach {key subcircuit} {f1 busdrv sx busdrv_sx} {
    set copies [concat \
        [instance [gorvik::bench::copy psrr $conditions $targets $ports $vdd [dict create supply "dc $vdd ac 1"]] $subcircuit] \
        [instance [gorvik::bench::copy open $conditions $targets $ports $vdd [dict create open 1 inp "dc $common ac 1"]] $subcircuit] \
        [instance [gorvik::bench::copy rest $conditions $targets $ports $vdd [dict create probe 1]] $subcircuit]]
    set commands [concat [list $sweep] [write psrr v(out_psrr)] [write open v(out_open)] [write tv -v(so_rest)/v(si_rest)] \
        [list "alter @vinj_rest\[acmag\] = 0" "alter @iinj_rest\[acmag\] = 1" $sweep] \
        [write ti "i(vinj_rest)/(1 - i(vinj_rest))"]]
    set here [run $key [gorvik::bench::deck "busdrv, CC1 of $subcircuit, supply rejection and loops at $name" $corner \
        [concat $copies [control $commands]] $variants]]

    set psrr [response $here psrr]
    foreach f $frequencies {
        dict set schematic $key $f [rejection [at $psrr $f]]
        figure "$key PSRR at [format %g $f] Hz (dB)" [dict get $schematic $key $f]
    }
    set loop [gorvik::figures::crossing [gorvik::predict::opened [response $here open]]]
    dict set schematic $key gbw [dict get $loop crossover]
    figure "$key main loop crossover (Hz)" [format %.4e [dict get $loop crossover]]
    figure "$key main loop phase margin (degrees)" [format %.2f [dict get $loop pm]]
    figure "$key main loop crossings" [dict get $loop crossings]
    set classab [gorvik::figures::middlebrook [response $here tv] [response $here ti]]
    set crossing [gorvik::figures::crossing $classab]
    figure "$key class AB loop gain at 100 kHz (dB)" [decibels [at $classab 1e5]]
    figure "$key class AB loop crossover (Hz)" [format %.4e [dict get $crossing crossover]]
    figure "$key class AB loop phase margin (degrees)" [format %.2f [dict get $crossing pm]]
}
foreach f $frequencies {
    set estimate [expr {20.0 * log10($cc2 / $cc1 * [dict get $schematic f1 gbw] / $f)}]
    figure "(CC2/CC1) GBW/f with f1's crossover at [format %g $f] Hz (dB)" [format %.2f $estimate]
}

# ONE GROUP AT A TIME
# busdrv_split on a quiet VDD, each group's rail a source of its own at the
# supply's DC. Each run drives one rail, or IBIAS's top, or a current into
# X and Y together; then every rail at once. The whole set runs with line S
# free (closed) and again with SI held to VSS by a large capacitor (held).
set copy [instance [gorvik::bench::copy s $conditions $targets $ports $vdd] busdrv_split \
    [concat [lmap rail $rails {string cat $rail _s}] x_s y_s]]
set copy [lmap line $copy {
    switch -glob -- $line {
        "ibias_s vdd_s *" {regsub {^ibias_s vdd_s } $line {ibias_s top_s }}
        "vvddo_s *" {string cat "vvddo_s vddo_s 0 dc $vdd ac 0"}
        default {set line}
    }
}]
lappend copy "vibias_s top_s 0 dc $vdd ac 0" "icm_x 0 x_s dc 0 ac 0" "icm_y 0 y_s dc 0 ac 0" "cheld_s si_s 0 1e-18"
foreach rail $rails {
    lappend copy "v${rail}_s ${rail}_s 0 dc $vdd ac 0"
}

set drives [dict create out vvddo_s ibias vibias_s]
foreach rail $rails {
    dict set drives [string range $rail 4 end] v${rail}_s
}
dict set drives all [concat [dict values $drives]]
dict set drives common {icm_x icm_y}
set band "ac dec 10 1e4 1e7"
set commands {}
foreach state {closed held} {
    if {$state eq "held"} {
        lappend commands "alter @cheld_s\[capacitance\] = $held"
    }
    dict for {drive sources} $drives {
        lappend commands {*}[lmap source $sources {string cat "alter @$source\[acmag\] = 1"}] $band \
            {*}[write ${state}_$drive v(out_s)] \
            {*}[lmap source $sources {string cat "alter @$source\[acmag\] = 0"}]
    }
}
set here [run split [gorvik::bench::deck "busdrv, one supply group at a time at $name" $corner \
    [concat $copy [control $commands]] $variants]]

# Each group's rejection, the phase of OUT and its share of the whole in
# phase with it (the shares add up to 1); out and fold also together,
# because their two paths through CC1 cancel
foreach state {closed held} {
    foreach f $frequencies {
        set at [format %g $f]
        set total [at [response $here ${state}_all] $f]
        set sum {0.0 0.0}
        set values {}
        dict for {drive sources} $drives {
            set value [at [response $here ${state}_$drive] $f]
            if {$drive eq "common"} {
                figure "$state common-mode current into X and Y to OUT at $at Hz (dB Ohm; degrees)" \
                    "[decibels $value]; [degrees $value]"
                continue
            }
            if {$drive ne "all"} {
                set sum [gorvik::model::csum $sum $value]
            }
            dict set values $drive $value
        }
        dict set values "out and fold" [gorvik::model::csum [dict get $values out] [dict get $values fold]]
        dict for {drive value} $values {
            set share [expr {([lindex $value 0] * [lindex $total 0] + [lindex $value 1] * [lindex $total 1]) \
                / pow([gorvik::model::cabs $total], 2)}]
            figure "$state $drive at $at Hz, rejection (dB); phase of OUT (degrees); share of the whole in phase" \
                "[rejection $value]; [degrees $value]; [format %+.3f $share]"
        }
        figure "$state sum of the groups against all rails at once at $at Hz (dB)" \
            [format %+.4f [expr {20.0 * log10([gorvik::model::cabs $sum] / [gorvik::model::cabs $total])}]]
    }
}
foreach f $frequencies {
    figure "closed, all rails, against f1's follower at [format %g $f] Hz (dB)" \
        [format %+.4f [expr {[rejection [at [response $here closed_all] $f]] - [dict get $schematic f1 $f]}]]
}
