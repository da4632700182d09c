package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set cases [file join $root tests cases]
set scratch [file join $root build test mim.[pid]]
set combined [file join $::env(PDK_ROOT) sky130A libs.tech combined]
set densities [file join $combined rescap res_typical__cap_typical__lin.spice]
set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set nominal [file join $root spec leaf_sizes.tcl]

proc femto {farad} {
    format %.2f [expr {$farad * 1e15}]
}

proc measure {name} {
    global cases scratch
    gorvik::mim::measure [file join $cases $name] [file join $scratch $name]
}

proc check {netlist {densitiesfile {}}} {
    global densities nominal scratch
    if {$densitiesfile eq ""} {
        set densitiesfile $densities
    }
    gorvik::mim::check $netlist $nominal $densitiesfile \
        [file join $scratch check.[file tail $netlist]]
}

# HAND CALCULATION
test mim-1.1 {the kit's densities} -body {
    gorvik::mim::densities $densities
} -result {camimc 2.00e-15 cpmimc 0.19e-15}

test mim-1.2 {10 x 10 um is 200 fF of area and 7.6 fF of perimeter} -body {
    femto [gorvik::mim::hand 10 10 [gorvik::mim::densities $densities]]
} -result 207.60

test mim-1.3 {4 x 6 um is 48 fF of area and 3.8 fF of perimeter} -body {
    femto [gorvik::mim::hand 4 6 [gorvik::mim::densities $densities]]
} -result 51.80

# LIMIT
test mim-2.1 {9.9 % above the hand value passes} -body {
    lindex [gorvik::mim::judge 1.099e-13 1e-13] 1
} -result pass

test mim-2.2 {10.1 % above the hand value fails} -body {
    lindex [gorvik::mim::judge 1.101e-13 1e-13] 1
} -result fail

test mim-2.3 {9.9 % below the hand value passes} -body {
    lindex [gorvik::mim::judge 0.901e-13 1e-13] 1
} -result pass

test mim-2.4 {10.1 % below the hand value fails} -body {
    lindex [gorvik::mim::judge 0.899e-13 1e-13] 1
} -result fail

test mim-2.5 {no option changes the limit} -body {
    gorvik::cmd::mimcheck -limit 20
} -returnCodes error -result {unknown option -limit, known: -netlist, -sizes}

# BAD INPUT
test mim-3.1 {a missing netlist} -body {
    check [file join $cases mim_absent.spice]
} -returnCodes error -match glob -result {netlist */mim_absent.spice is missing or unreadable}

test mim-3.2 {a garbled netlist} -body {
    check [file join $cases mim_garbled.spice]
} -returnCodes error -match glob -result {netlist */mim_garbled.spice line 3: parameter 'w=1O' is not name=number: *}

test mim-3.3 {a netlist with no MIM device} -body {
    check [file join $cases mim_no_device.spice]
} -returnCodes error -match glob -result {netlist */mim_no_device.spice has no sky130_fd_pr__cap_mim_m3_1 device in mim_unit}

test mim-3.4 {a netlist with no mim_unit subcircuit} -body {
    check [file join $cases mim_no_subcircuit.spice]
} -returnCodes error -match glob -result {netlist */mim_no_subcircuit.spice line 2: unparsed line outside subcircuit mim_unit: .subckt mim_cell TOP BOT}

test mim-3.5 {an ngspice error names the run folder} -body {
    measure mim_unknown_subcircuit.spice
} -returnCodes error -match glob -result "ngspice * in [file join $scratch mim_unknown_subcircuit.spice]*"

test mim-3.6 {a garbled densities file} -body {
    check [file join $cases mim_device.spice] [file join $cases mim_densities_garbled.spice]
} -returnCodes error -match glob -result {densities file */mim_densities_garbled.spice: camimc = '2.00e-1S' is not a positive number}

test mim-3.7 {a missing densities file} -body {
    check [file join $cases mim_device.spice] [file join $cases mim_absent_densities.spice]
} -returnCodes error -match glob -result {densities file */mim_absent_densities.spice is missing or unreadable}

# MEASUREMENT
# The kit's model is sw_cap_mim_ca (w + dw) (l + dw), with 2e-15 F/um^2 and
# dw 0.15 um in continuous/parameters_cap_nom.spice.
test mim-4.1 {ngspice gives the kit's model value for the device alone} -body {
    set expected [expr {2e-15 * (10 + 0.15) * (10 + 0.15)}]
    set measured [measure mim_device.spice]
    expr {abs($measured - $expected) / $expected < 1e-4 ? "agrees" : "measured $measured F, model $expected F"}
} -result agrees

test mim-4.2 {the run folder holds one thread's deck and its log} -body {
    measure mim_device.spice
    set folder [file join $scratch mim_device.spice]
    set channel [open [file join $folder .spiceinit]]
    set init [read $channel]
    close $channel
    list [lsort [glob -tails -directory $folder .spiceinit *]] [regexp -line {^set num_threads=1$} $init]
} -result {{.spiceinit deck.cir ngspice.log} 1}

# TWICE THE AREA
# The unit is drawn at 14.142 x 14.142 um and extracted in a project root of
# its own, once for both tests.
set double [file join $root build test mim_double.[pid]]
proc doubled {} {
    global root cases rc double
    set netlist [file join $double build extracted mim_unit.spice]
    if {[info exists ::doubled]} {
        return $netlist
    }
    file delete -force $double
    file mkdir $double
    exec env GORVIK_SIZES=[file join $cases mim_double sizes.tcl] \
        GORVIK_OUT=[file join $double build layout] PDK=sky130A \
        magic -dnull -noconsole -rcfile $rc [file join $root layout leaf mim_unit.tcl] \
        < /dev/null >& [file join $double magic.log]
    foreach name {config.toml mim_unit.spice} {
        file copy [file join $cases mim_double $name] $double
    }
    cd $double
    try {
        exec signoff extract config.toml mim_unit >& [file join $double signoff.log]
    } finally {
        cd $root
    }
    set ::doubled 1
    return $netlist
}

test mim-5.1 {a unit of twice the area fails against the nominal sizes} -body {
    if {![catch {check [doubled]} message]} {
        error "passed: $message"
    }
    set message
} -match regexp -result {^mim_unit: extracted 4\d\d\.\d fF, hand 207\.6 fF \(w 10 l 10\), error (9\d|10\d)\.\d %, limit 10 %: fail$}

test mim-5.2 {the same unit passes against its own sizes} -body {
    gorvik::mim::check [doubled] [file join $cases mim_double sizes.tcl] $densities \
        [file join $scratch check.doubled]
} -match glob -result {mim_unit: extracted * fF, hand 410.7 fF (w 14.142 l 14.142), error * %, limit 10 %: pass}

file delete -force $scratch $double
cleanupTests
