# Decks of busdrv for the tests, sourced by tests/size.test and
# tests/review.test

# FOLLOWER
# busdrv as a unity-gain follower with one copy of gorvik::bench::copy, its
# nodes and sources unsuffixed and its instance x1, so I(VDD) carries the
# IBIAS reference too. sources may give other values for vdd and inp than
# the DC levels, open 1 and probe 1 as the copy takes them.
proc follower {title corner models conditions targets ports netlist {lines {}} {sources {}}} {
    set setting {}
    foreach {key name} {vdd supply inp inp open open probe probe} {
        if {[dict exists $sources $key]} {
            dict set setting $name [dict get $sources $key]
        }
    }
    join [list "* $title" {*}$models ".temp [dict get $corner temp]" \
        {*}[gorvik::bench::copy "" $conditions $targets $ports [dict get $corner vdd] $setting] \
        {*}$lines ".include \"[file normalize $netlist]\"" .end] \n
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
