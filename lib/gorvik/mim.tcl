namespace eval gorvik::mim {
    variable limit 10           ;# percent, either side of the hand value
    variable frequency 1e6      ;# Hz
    variable device sky130_fd_pr__cap_mim_m3_1

    # models_global.spice evaluates parameters from the fet and resistor
    # parameter files, so the capacitor file alone does not load.
    variable models {parameters_fet_tt parameters_res_nom parameters_cap_nom models_global models_capacitors}
    variable result
}

# DENSITIES
proc gorvik::mim::densities {path} {
    set text [gorvik::readfile $path "densities file"]

    set result {}
    foreach name {camimc cpmimc} {
        if {![regexp -line "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "densities file $path has no $name value"
        }
        if {![string is double -strict $value] || !($value > 0) || $value == Inf} {
            error "densities file $path: $name = '$value' is not a positive number"
        }
        dict set result $name $value
    }
    return $result
}

# HAND CALCULATION
# w and l in um, the result in F
proc gorvik::mim::hand {w l densities} {
    dict with densities {
        expr {$camimc * $w * $l + $cpmimc * 2 * ($w + $l)}
    }
}

# COMPARISON
proc gorvik::mim::judge {measured hand} {
    variable limit
    set percent [expr {100.0 * ($measured - $hand) / $hand}]
    list $percent [expr {abs($percent) <= $limit ? "pass" : "fail"}]
}

# NETLIST
# Returns the ports of subcircuit mim_unit. Every line is checked here,
# because ngspice reads a garbled value such as w=1O as w=1 without a message.
proc gorvik::mim::ports {path} {
    variable device
    set text [gorvik::readfile $path "netlist"]

    # JOIN CONTINUATIONS
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(\*|$)} $line]} continue
        if {[regexp {^\s*\+(.*)$} $line -> rest]} {
            if {![llength $lines]} {
                error "netlist $path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] $rest"
            continue
        }
        lappend lines [list $number [string trim $line]]
    }

    # SUBCIRCUIT
    set numeric {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?(meg|mil|[fpnumkgt])?$}
    set ports {}
    set state before
    set found 0
    foreach entry $lines {
        lassign $entry at line
        set words [regexp -all -inline {\S+} $line]
        set where "netlist $path line $at"
        switch -- $state {
            before {
                if {[string tolower [lindex $words 0]] ne ".subckt" || [lindex $words 1] ne "mim_unit"} {
                    error "$where: unparsed line outside subcircuit mim_unit: $line"
                }
                set ports [lrange $words 2 end]
                set state inside
            }
            inside {
                set kind [string tolower [string index $line 0]]
                if {[string tolower [lindex $words 0]] eq ".ends"} {
                    set state after
                } elseif {$kind in {c r} && [llength $words] == 4} {
                    if {![regexp -nocase $numeric [lindex $words 3]]} {
                        error "$where: value '[lindex $words 3]' is not a number: $line"
                    }
                } elseif {$kind eq "x"} {
                    set first [lsearch -glob $words *=*]
                    if {$first < 0} {
                        set first [llength $words]
                    }
                    if {$first < 3} {
                        error "$where: instance with no nodes: $line"
                    }
                    set model [lindex $words $first-1]
                    set parameters {}
                    foreach pair [lrange $words $first end] {
                        if {![regexp {^(\w+)=(.*)$} $pair -> key value] || ![regexp -nocase $numeric $value]} {
                            error "$where: parameter '$pair' is not name=number: $line"
                        }
                        dict set parameters $key $value
                    }
                    if {$model eq $device} {
                        if {$first != 4 || ![dict exists $parameters w] || ![dict exists $parameters l]} {
                            error "$where: $device needs two nodes, w and l: $line"
                        }
                        incr found
                    }
                } else {
                    error "$where: unparsed line in subcircuit mim_unit: $line"
                }
            }
            after {
                error "$where: unparsed line after subcircuit mim_unit: $line"
            }
        }
    }
    if {$state eq "before"} {
        error "netlist $path has no subcircuit mim_unit"
    }
    if {$state eq "inside"} {
        error "netlist $path: subcircuit mim_unit has no .ends"
    }
    if {!$found} {
        error "netlist $path has no $device device in mim_unit"
    }
    if {[lsort $ports] ne {BOT TOP}} {
        error "netlist $path: mim_unit has ports '$ports', expected TOP and BOT"
    }
    return $ports
}

# MEASUREMENT
# C is taken from the current in the 0 V source on BOT. The substrate's
# capacitance returns through the netlist's own ground, so it is left out.
proc gorvik::mim::measure {netlist folder} {
    variable frequency
    variable models
    variable result
    set ports [ports $netlist]
    set corner {name tt_27 process tt temp 27 res typ cap typ}
    set lines [list "* mimcheck of mim_unit"]
    lappend lines {*}[gorvik::spice::models $corner $models]
    lappend lines ".include \"[file normalize $netlist]\"" \
        "xdut [join [lmap port $ports {string tolower $port}]] mim_unit" \
        "vtop top 0 dc 0 ac 1" "vbot bot 0 dc 0" .end
    set result {}
    gorvik::spice::run [list [dict create folder $folder deck [join $lines \n] \
        driver gorvik::mim::driver]]
    return $result
}

proc gorvik::mim::driver {step output} {
    variable frequency
    variable result
    switch -- $step {
        0 {
            return [list "ac lin 1 $frequency $frequency" \
                "let cmeasured = mag(i(vbot)) / (2 * pi * $frequency)" "print cmeasured"]
        }
        1 {
            set lines [regexp -all -inline -line {^cmeasured = .*$} $output]
            if {[llength $lines] != 1} {
                error "ngspice printed [llength $lines] result lines, one was expected"
            }
            if {![regexp {^cmeasured = (\S+)$} [lindex $lines 0] -> value]
                    || ![string is double -strict $value] || !($value > 0)} {
                error "unparsed result line: [lindex $lines 0]"
            }
            set result $value
            return done
        }
    }
    error "mimcheck has no step $step"
}

# CHECK
proc gorvik::mim::check {netlist sizesfile densitiesfile folder} {
    variable limit
    set sizes [gorvik::sizes::check [gorvik::sizes::read $sizesfile] mim_unit $sizesfile]
    set w [dict get $sizes w]
    set l [dict get $sizes l]
    set hand [hand $w $l [densities $densitiesfile]]
    set measured [measure $netlist $folder]
    lassign [judge $measured $hand] percent verdict
    set line [format "mim_unit: extracted %.1f fF, hand %.1f fF (w %g l %g), error %.1f %%, limit %g %%: %s" \
        [expr {$measured * 1e15}] [expr {$hand * 1e15}] $w $l $percent $limit $verdict]
    if {$verdict ne "pass"} {
        error $line
    }
    return $line
}

proc gorvik::cmd::mimcheck args {
    set options [gorvik::options {
        netlist build/extracted/mim_unit.spice
        sizes spec/leaf_sizes.tcl
    } $args]
    puts [gorvik::mim::check \
        [file join $::gorvik::root [dict get $options netlist]] \
        [file join $::gorvik::root [dict get $options sizes]] \
        [file join [gorvik::spice::combined] rescap res_typical__cap_typical__lin.spice] \
        [file join $::gorvik::root build run mimcheck]]
}
