namespace eval gorvik::bench {
    variable feedback 100e3              ;# Ohm, input and feedback resistors of the inverting amplifier
    variable opening {inductance 1e6 capacitance 1}  ;# H and F of the open follower's DC loop
}

# ONE COPY OF BUSDRV
# The lines of one copy of busdrv with its own supply, IBIAS reference from
# its VDD, the specification's load, and VDDO, VSSO, VSSI and SO to SI joined
# through 0 V sources. Every node and source of a copy ends in _NAME (no
# suffix for the name ""), and the instance is xNAME (x1 for ""), so several
# copies run in one deck. A setting may give:
#   configuration  follower (the default) or inverting, gain -1 about the
#                  common mode through the feedback resistors
#   level          the output level of the inverting amplifier in V
#   supply         the VDD source's value, the corner's vdd by default
#   inp            the INP source's value, the common mode by default
#   open           1 opens the follower's loop above DC (1 MH, 1 F)
#   probe          1 puts Middlebrook's injections between SO and SI: vinj
#                  in series and iinj into SI, to be altered by the control
#   loop           1 puts them in the follower's feedback path as the loop
#                  bench does: vloop from OUT to INN and iloop into INN
proc gorvik::bench::copy {name conditions targets ports vdd {setting {}}} {
    variable feedback
    variable opening
    set setting [dict merge [dict create configuration follower level {} supply {} inp {} open 0 probe 0 loop 0] $setting]
    set s [expr {$name eq "" ? "" : "_$name"}]
    set instance x[expr {$name eq "" ? 1 : $name}]
    set common [dict get $conditions common]
    set supply [dict get $setting supply]
    set inp [dict get $setting inp]
    set nodes [dict create VDD vdd$s VSS 0 INP inp$s INN out$s OUT out$s IBIAS ibias$s \
        VDDO vddo$s VSSO vsso$s VSSI vssi$s SO so$s SI si$s]
    set lines [list "vdd$s vdd$s 0 [expr {$supply eq "" ? $vdd : $supply}]" \
        "vinp$s inp$s 0 [expr {$inp eq "" ? $common : $inp}]" \
        "vreturn$s return$s 0 [dict get $conditions return]" \
        "ibias$s vdd$s ibias$s [dict get $targets bias reference]" \
        "vvddo$s vdd$s vddo$s 0" "vvsso$s vsso$s 0 0" "vvssi$s vssi$s 0 0"]

    switch -- [dict get $setting configuration] {
        follower {
            if {[dict get $setting open] && [dict get $setting loop]} {
                error "the follower is opened or probed, not both"
            }
            if {[dict get $setting loop]} {
                dict set nodes INN inn$s
                lappend lines "vloop$s inn$s out$s dc 0 ac 1" "iloop$s 0 inn$s dc 0 ac 0"
            }
            if {[dict get $setting open]} {
                dict set nodes INN inn$s
                lappend lines "lopen$s out$s inn$s [dict get $opening inductance]" \
                    "copen$s inn$s 0 [dict get $opening capacitance]"
            }
        }
        inverting {
            set level [dict get $setting level]
            if {![string is double -strict $level]} {
                error "the inverting amplifier needs an output level, not '$level'"
            }
            dict set nodes INN inn$s
            lappend lines [format "vin%s in%s 0 %.6g" $s $s [expr {2.0 * $common - $level}]] \
                "rin$s in$s inn$s $feedback" "rfb$s inn$s out$s $feedback"
        }
        default {
            error "no configuration '[dict get $setting configuration]', known: follower, inverting"
        }
    }

    if {[dict get $setting probe]} {
        lappend lines "vinj$s si$s so$s dc 0 ac 1" "iinj$s 0 si$s dc 0 ac 0"
    } else {
        lappend lines "vs$s so$s si$s 0"
    }
    lappend lines "rload$s out$s return$s [dict get $conditions resistance]" \
        "cload$s out$s return$s [dict get $conditions capacitance]"
    set missing [lmap port $ports {if {[dict exists $nodes $port]} continue; set port}]
    if {[llength $missing]} {
        error "busdrv's ports [join $missing {, }] have no node in the bench"
    }
    lappend lines "$instance [join [lmap port $ports {dict get $nodes $port}]] busdrv"
}

# A whole deck at one corner: the title, the corner's models and
# temperature, the copies' lines, any further lines and the netlist
# The three states of the operating-point checks: rest as the follower, and
# full sink and full source as the inverting amplifier at the levels given,
# each copy with the setting added
proc gorvik::bench::states {conditions targets ports vdd levels {setting {}}} {
    set lines [copy rest $conditions $targets $ports $vdd $setting]
    foreach state {sink source} {
        lappend lines {*}[copy $state $conditions $targets $ports $vdd \
            [dict merge $setting [dict create configuration inverting level [dict get $levels $state]]]]
    }
    return $lines
}

proc gorvik::bench::deck {title corner lines netlist} {
    set description [dict merge [dict create res typ cap typ] $corner]
    join [list "* $title" {*}[gorvik::spice::models $description all] ".temp [dict get $corner temp]" \
        {*}$lines ".include \"[file normalize $netlist]\"" .end] \n
}

# SIGNOFF'S BENCHES
# A deck of benches/NAME.sp at one corner, made as signoff's run decks are:
# the corner's vdd as a parameter, the [spice] options of the signoff
# configuration and seed 1, the kit's models section by section and the
# netlist. Lines may be added at the control block's start and just before
# its end.
proc gorvik::bench::signoff {name corner configuration netlist {start {}} {end {}}} {
    set settings [gorvik::limits::read $configuration]
    set options [expr {[dict exists $settings spice options] ? [dict get $settings spice options] : ""}]
    set path [file join $::gorvik::root benches $name.sp]
    set lines [split [string trim [gorvik::readfile $path "bench"]] \n]
    if {[lsearch -exact $lines .control] < 0 || [lsearch -exact $lines .endc] < 0} {
        error "bench $path has no control block"
    }
    set body [list ".param vdd=[dict get $corner vdd]" ".option seed=1 $options"]
    foreach line [lrange $lines 1 end] {
        if {$line eq ".end"} continue
        if {$line eq ".endc"} {
            lappend body {*}$end
        }
        lappend body $line
        if {$line eq ".control"} {
            lappend body {*}$start
        }
    }
    deck "busdrv bench $name at [dict get $corner name]" $corner $body $netlist
}
