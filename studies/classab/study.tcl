# One trial of the class AB study: one of signoff's benches at one corner on
# a copy of cells/busdrv.spice changed by the edits given, made as signoff
# makes its decks (gorvik::bench::signoff), run as `ngspice -b deck.cir` in
# build/study/classab/TRIAL/BENCH/CORNER with the project's .spiceinit
# (num_threads=1), and read by the bench's own figures reader.
#
#   tclsh studies/classab/study.tcl TRIAL BENCH CORNER ?EDIT VALUE ...?
#   tclsh studies/classab/study.tcl "TRIAL BENCH CORNER ?EDIT VALUE ...?"
#
# BENCH is classab, loop, settle, psrr or op. The edits, each applied to the
# committed netlist in the order given:
#   sense_n {R UNITS}  MSN's gate fed from Y through an xhigh_po resistor of
#                      about R Ohm, with UNITS mim units from the gate to VSS
#   sense_p {R UNITS}  MSI's gate fed from X the same way
#   rs R               RS redrawn at about R Ohm
#   cs UNITS           CS as UNITS mim units
#   cc1 UNITS          CC1 as UNITS mim units
#   cc2 UNITS          CC2 as UNITS mim units
#   cc2_top NODE       CC2 from NODE (sy as committed) to OUT
#   filter {R UNITS}   the sense filter redrawn: RFN and RFP of about R Ohm,
#                      CFN and CFP of UNITS mim units each
#   plate {CAP UNITS SIZE}  CAP (cc1, cc2 or cs) as UNITS plates of SIZE um
#   fingers {DEV N}    DEV's instance repeated N times (xDEV or xDEV_K lines)
#   netlist PATH       the netlist to edit, cells/busdrv.spice unless given
#   sample N           mismatch sample N as signoff draws it (MC_MM_SWITCH=1,
#                      seed N); the run folder ends in _sample_N
#   passives {RES CAP} the corner's resistor and capacitor corners (low, typ
#                      or high) in place of its own, for the crossings that
#                      the specification's ranges allow
#   hold NODE          study only: an ideal 1 uF from NODE to VSS
#   cap {NODE C}       study only: an ideal capacitor of C F from NODE to VSS
#   series {R}         study only: an ideal R Ohm in series with CC2 at SY
# Prints each figure as "TRIAL BENCH CORNER name=value ...".

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require gorvik
cd $root

# A single argument is a whole trial line, as studies/classab/run.sh passes it
if {[llength $argv] == 1} {
    set argv [lindex $argv 0]
}
if {[llength $argv] < 3 || [llength $argv] % 2 == 0} {
    puts stderr "usage: tclsh studies/classab/study.tcl TRIAL BENCH CORNER ?EDIT VALUE ...?"
    exit 2
}
lassign $argv trial bench name
set edits [lrange $argv 3 end]
set configuration signoff/busdrv.toml
set corners {}
foreach corner [gorvik::limits::corners signoff/busdrv.limits.toml] {
    dict set corners [dict get $corner name] $corner
}
if {![dict exists $corners $name]} {
    puts stderr "no corner '$name' in $configuration"
    exit 2
}
set corner [dict get $corners $name]
if {$bench ni {classab loop settle psrr op}} {
    puts stderr "no bench '$bench', known: classab loop settle psrr op"
    exit 2
}

# NETLIST EDITS
# Lines of the subcircuit, its end kept last
proc lines {text} {
    split [string trimright $text \n] \n
}

proc before_end {lines added} {
    set at [lsearch -exact $lines ".ends busdrv"]
    if {$at < 0} {
        error "the netlist has no .ends busdrv"
    }
    linsert $lines $at {*}$added
}

# Every instance line of a device, xNAME or xNAME_K
proc instances {lines device} {
    lsearch -all -inline -regexp $lines "^x${device}(_\[0-9\]+)? "
}

proc repeat {lines device count} {
    set found [instances $lines $device]
    if {![llength $found]} {
        error "no instance of $device in the netlist"
    }
    set template [join [lrange [lindex $found 0] 1 end]]
    set kept [lsearch -all -inline -not -regexp $lines "^x${device}(_\[0-9\]+)? "]
    set added {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend added "x${device}_$k $template"
    }
    before_end $kept $added
}

proc mim {name top bottom count {size 10}} {
    set lines {}
    for {set k 1} {$k <= $count} {incr k} {
        lappend lines "x${name}_$k $top $bottom sky130_fd_pr__cap_mim_m3_1 w=$size l=$size"
    }
    return $lines
}

# The ends of a capacitor array's first unit
proc ends {lines name} {
    set found [lsearch -inline -regexp $lines "^x${name}_1 "]
    if {$found eq ""} {
        error "no capacitor $name in the netlist"
    }
    lrange [split $found] 1 2
}

proc resistor {name a b value} {
    set drawn [gorvik::size::resistor $value]
    format "x%s %s %s VSS %s l=%s" $name $a $b [dict get $drawn model] [dict get $drawn length]
}

# A sense device's gate moved to a filtered copy of its first-stage node
proc sense {lines device node value} {
    lassign $value r units
    set found [instances $lines $device]
    if {[llength $found] != 1} {
        error "$device has [llength $found] instances, not one"
    }
    set line [lindex $found 0]
    set words [split $line]
    if {[lindex $words 2] ne $node} {
        error "$device's gate is [lindex $words 2], not $node"
    }
    set filtered ${node}f
    set at [lsearch -exact $lines $line]
    set lines [lreplace $lines $at $at [join [lreplace $words 2 2 $filtered]]]
    before_end $lines [list [resistor rf$node $node $filtered $r] {*}[mim cf$node $filtered VSS $units]]
}

proc edit {lines key value} {
    switch -- $key {
        sense_n {sense $lines msn y $value}
        sense_p {sense $lines msi x $value}
        rs {
            set at [lsearch -regexp $lines {^xrs }]
            lreplace $lines $at $at [resistor rs SO ns $value]
        }
        cs {before_end [lsearch -all -inline -not -regexp $lines {^xcs_}] [mim cs ns VSS $value]}
        cc1 {before_end [lsearch -all -inline -not -regexp $lines {^xcc1_}] [mim cc1 g f1 $value]}
        cc2 {before_end [lsearch -all -inline -not -regexp $lines {^xcc2_}] [mim cc2 sy OUT $value]}
        filter {
            lassign $value r units
            foreach {node filtered} {y yf x xf} side {n p} {
                set at [lsearch -regexp $lines "^xrf$side "]
                if {$at < 0} {
                    error "no sense filter resistor rf$side in the netlist"
                }
                set lines [lreplace $lines $at $at [resistor rf$side $node $filtered $r]]
                set lines [before_end [lsearch -all -inline -not -regexp $lines "^xcf${side}_"] [mim cf$side $filtered VSS $units]]
            }
            return $lines
        }
        plate {
            lassign $value name units size
            lassign [ends $lines $name] top bottom
            before_end [lsearch -all -inline -not -regexp $lines "^x${name}_"] [mim $name $top $bottom $units $size]
        }
        cc2_top {
            set count [llength [lsearch -all -regexp $lines {^xcc2_}]]
            before_end [lsearch -all -inline -not -regexp $lines {^xcc2_}] [mim cc2 $value OUT $count]
        }
        fingers {repeat $lines [lindex $value 0] [lindex $value 1]}
        hold {before_end $lines [list "chold_$value $value VSS 1u"]}
        cap {before_end $lines [list "cstudy_[lindex $value 0] [lindex $value 0] VSS [lindex $value 1]"]}
        series {
            set kept [lsearch -all -inline -not -regexp $lines {^xcc2_}]
            set count [llength [lsearch -all -regexp $lines {^xcc2_}]]
            before_end $kept [list "rseries sy sy_cc2 $value" {*}[mim cc2 sy_cc2 OUT $count]]
        }
        default {error "no edit '$key'"}
    }
}

set source [file join $root cells busdrv.spice]
foreach {key value} $edits {
    if {$key eq "netlist"} {
        set source [file join $root $value]
    }
}
set lines [lines [gorvik::readfile $source netlist]]
set sample {}
foreach {key value} $edits {
    if {$key eq "netlist"} continue
    if {$key eq "passives"} {
        lassign $value res cap
        if {[llength $value] != 2 || $res ni {low typ high} || $cap ni {low typ high}} {
            error "passives '$value' is not a resistor and a capacitor corner, each low, typ or high"
        }
        dict set corner res $res
        dict set corner cap $cap
        continue
    }
    if {$key eq "sample"} {
        if {![string is entier -strict $value] || $value < 1} {
            error "sample '$value' is not a sample number"
        }
        set sample $value
        continue
    }
    set lines [edit $lines $key $value]
}
set here [file join $root build study classab $trial $bench $name[expr {$sample eq "" ? "" : "_sample_$sample"}]]
file mkdir $here
set netlist [file join $here busdrv.spice]
gorvik::writefile $netlist "[join $lines \n]\n"

# RUN AND READ
set deck [gorvik::bench::signoff $bench $corner $configuration $netlist]
if {$sample ne ""} {
    if {![regsub -line {^\.param MC_MM_SWITCH=0$} $deck {.param MC_MM_SWITCH=1} deck] ||
        ![regsub -line {^(\.option seed=)1 } $deck "\\1$sample " deck]} {
        error "the deck has no mismatch switch or seed to set"
    }
}
set result [gorvik::spice::batch [file join $here run] $deck]
set folder [dict get $result folder]
if {[dict get $result status]} {
    puts stderr "$trial $bench $name: ngspice failed in $folder with status [dict get $result status]"
    exit 1
}
set log [dict get $result log]
foreach line [split $log \n] {
    if {[regexp -nocase {^error|singular matrix|no convergence|timestep too small} [string trim $line]]} {
        puts stderr "$trial $bench $name: ngspice in $folder says: [string trim $line]"
        exit 1
    }
}
if {$bench in {psrr op}} {
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^\s*([a-z0-9_]+)\s+=\s+(\S+)\s*$} $line -> key value] && [string is double -strict $value]} {
            dict set figures $key $value
        }
    }
} elseif {$bench eq "settle"} {
    # The settle reader returns its figures and the edges that never settle
    lassign [gorvik::figures::settle $folder] figures failures
    if {[llength $failures]} {
        dict set figures unsettled [join $failures ,]
    }
} else {
    set figures [gorvik::figures::$bench $folder]
}
set out {}
dict for {key value} $figures {
    lappend out "$key=[expr {[string is double -strict $value] ? [format %.4g $value] : $value}]"
}
puts "$trial $bench $name[expr {$sample eq "" ? "" : "_sample_$sample"}] [join $out { }] ([format %.0f [dict get $result seconds]] s)"
