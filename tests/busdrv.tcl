# Decks of busdrv for the tests, sourced by tests/size.test and
# tests/review.test

# FOLLOWER
# busdrv as a unity-gain follower with the specification's load, the
# IBIAS reference from VDD, and VDDO, VSSO, VSSI and SO to SI joined through
# 0 V sources. The IBIAS source hangs from VDD, so I(VDD) carries it too.
# sources may give other values for vdd and inp than the DC levels, open 1
# opens the loop above DC (INN then follows OUT through 1 MH and sits on
# 1 F to ground), and probe 1 puts Middlebrook's two injections between SO
# and SI: vinj in series and iinj into SI, both with AC magnitudes to alter.
proc follower {title corner models conditions targets ports netlist {lines {}} {sources {}}} {
    set nodes [dict create VDD vdd VSS 0 INP inp INN out OUT out IBIAS ibias VDDO vddo VSSO vsso VSSI vssi SO so SI si]
    set sources [dict merge [dict create vdd [dict get $corner vdd] inp [dict get $conditions common] open 0 probe 0] $sources]
    if {[dict get $sources open]} {
        dict set nodes INN inn
        lappend lines "lopen out inn 1e6" "copen inn 0 1"
    }
    set join [expr {[dict get $sources probe] ? [list "vinj si so dc 0 ac 1" "iinj 0 si dc 0 ac 0"] : [list "vs so si 0"]}]
    join [list "* $title" {*}$models ".temp [dict get $corner temp]" \
        "vdd vdd 0 [dict get $sources vdd]" "vinp inp 0 [dict get $sources inp]" "vreturn return 0 [dict get $conditions return]" \
        "ibias vdd ibias [dict get $targets bias reference]" "vvddo vdd vddo 0" "vvsso vsso 0 0" "vvssi vssi 0 0" {*}$join \
        "rload out return [dict get $conditions resistance]" "cload out return [dict get $conditions capacitance]" \
        "x1 [join [lmap port $ports {dict get $nodes $port}]] busdrv" {*}$lines ".include \"[file normalize $netlist]\"" .end] \n
}

# RUNS
# Each job is key, deck, the control commands and the names it must print
# as "name = value"; all run in parallel, one folder each. Returns a dict of
# key to the printed names and values, or raises the first failure.
proc collect {key names commands step output} {
    if {$step == 0} {
        return $commands
    }
    set printed {}
    foreach {-> name value} [regexp -all -line -inline {^(\S+)\s+=\s+(\S+)} $output] {
        dict set printed [string tolower $name] $value
    }
    foreach name $names {
        if {![dict exists $printed $name] || ![string is double -strict [dict get $printed $name]]} {
            error "ngspice run $key printed no number for $name"
        }
    }
    set ::printed($key) $printed
    return done
}

proc simulate {folder jobs} {
    global printed
    array unset printed
    set start [clock milliseconds]
    set runs {}
    foreach {key deck commands names} $jobs {
        lappend runs [dict create folder [file join $folder $key] deck $deck \
            driver [list collect $key $names $commands]]
    }
    gorvik::spice::run $runs
    puts [format "ngspice %s: %.1f s" [join [lmap {key deck commands names} $jobs {set key}] ", "] \
        [expr {([clock milliseconds] - $start) * 1e-3}]]
    set result {}
    foreach {key deck commands names} $jobs {
        if {![info exists printed($key)]} {
            error "ngspice run $key gave no figures"
        }
        dict set result $key $printed($key)
    }
    return $result
}
