package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set scratch [file join $root build test benches.[pid]]
file mkdir $scratch

# A bench deck as signoff runs it on the stand-in: the corner's vdd as a
# parameter, the stand-in's sources set by params, and no kit models
proc standin {key bench params} {
    global root scratch
    set lines [split [string trim [gorvik::readfile [file join $root benches $bench.sp] "bench"]] \n]
    set deck [list [lindex $lines 0] ".param vdd=1.8" \
        ".include \"[file join $root tests cases benches standin.spice]\"" \
        {*}[lmap {name value} $params {string cat ".param $name=$value"}] {*}[lrange $lines 1 end]]
    set folder [file join $scratch $key]
    file mkdir $folder
    gorvik::writefile [file join $folder deck.sp] [join $deck \n]
    gorvik::writefile [file join $folder .spiceinit] "set num_threads=1\nset ngbehavior=hsa"
    set here [pwd]
    cd $folder
    set code [catch {exec ngspice -b deck.sp 2>@1} output]
    cd $here
    set printed {}
    foreach {-> name value} [regexp -all -line -inline {^(\w+)\s+=\s+(\S+)} $output] {
        dict set printed $name $value
    }
    list $code $output $printed
}

proc near {value expected} {
    expr {abs($value - $expected) <= 1e-6 * abs($expected) + 1e-9}
}

# OP BENCH
# Hand values: the supply is the rest, the IBIAS reference and all of VDDO
# (a + d + b) and e; MN's current is a + e and MP's a + b
foreach {number b e least} {1 3u 0 mn 2 0 3u mp} {
    test benches-1.$number "op bench on the stand-in with b = $b and e = $e: the supply, MN, MP and the least of them by hand" -body {
        lassign [standin op$number op [list b $b e $e]] code output printed
        if {$code} {error $output}
        set bv [expr {[string map {u e-6} $b] * 1e6}]
        set ev [expr {[string map {u e-6} $e] * 1e6}]
        set mn [expr {30.0 + $ev}]
        set mp [expr {30.0 + $bv}]
        set supply [expr {50.0 + 5.0 + 30.0 + 4.0 + $bv + $ev}]
        list [near [dict get $printed iq_ua] $supply] [near [dict get $printed imn_ua] $mn] \
            [near [dict get $printed imp_ua] $mp] [near [dict get $printed iout_min_ua] [expr {$least eq "mn" ? $mn : $mp}]] \
            [near [dict get $printed vout_v] 0.9]
    } -result {1 1 1 1 1}
}

test benches-1.3 {op bench with no busdrv to instantiate: ngspice fails and prints no figure} -body {
    global root scratch
    set lines [split [string trim [gorvik::readfile [file join $root benches op.sp] "bench"]] \n]
    set folder [file join $scratch bare]
    file mkdir $folder
    gorvik::writefile [file join $folder deck.sp] [join [list [lindex $lines 0] ".param vdd=1.8" {*}[lrange $lines 1 end]] \n]
    gorvik::writefile [file join $folder .spiceinit] "set num_threads=1"
    set here [pwd]
    cd $folder
    catch {exec ngspice -b deck.sp 2>@1} output
    cd $here
    list [regexp -nocase {error|unknown subckt|could not find} $output] [regexp -line {^iq_ua\s+=} $output]
} -result {1 0}

file delete -force $scratch
cleanupTests
