package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set cases [file join $root tests cases]
set scratch [file join $root build test extract.[pid]]
set gorvik [list tclsh [file join $root bin gorvik]]
set phit [gorvik::acm::phit 27]

# Columns vg id gm gmbs of a sweep in tests/cases/fit
proc sweep {name} {
    set columns {{} {} {} {}}
    set channel [open [file join $::cases fit $name]]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*(#|$)} $line]} continue
        set index 0
        foreach word [regexp -all -inline {\S+} $line] {
            lset columns $index end+1 $word
            incr index
        }
    }
    close $channel
    return $columns
}

proc fitted {name} {
    lassign [sweep $name] vg id gm gmbs
    gorvik::extract::fit $vg $id $gm $gmbs $::phit
}

# Runs bin/gorvik; returns the exit code and what it printed
proc gorvik {args} {
    if {[catch {exec {*}$::gorvik {*}$args 2>@1} output options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $output
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return [list [lindex $status 2] $output]
    }
    list 0 $output
}

# PICKING
test extract-1.1 {the worst of 2 and -5 is -5, second} -body {
    gorvik::extract::worst {2 -5}
} -result {-5 1}

test extract-1.2 {the worst of -5 and 2 is -5, first} -body {
    gorvik::extract::worst {-5 2}
} -result {-5 0}

test extract-1.3 {the worst of 5 and -2 is 5, first} -body {
    gorvik::extract::worst {5 -2}
} -result {5 0}

test extract-1.4 {the worst of -2 and 5 is 5, second} -body {
    gorvik::extract::worst {-2 5}
} -result {5 1}

test extract-1.5 {nothing to pick from} -body {
    gorvik::extract::worst {}
} -returnCodes error -result {no values to pick the worst of}

test extract-1.6 {the median of an odd count} -body {
    gorvik::extract::median {3 1 2}
} -result 2

test extract-1.7 {the median of an even count} -body {
    gorvik::extract::median {4 1 3 2}
} -result 2.5

test extract-1.8 {the gate voltage at a current between two points, in log current} -body {
    format %.4f [gorvik::extract::gateat {0.1 0.2 0.3} {1e-9 1e-8 1e-7} 1e-8]
} -result 0.2000

test extract-1.9 {a current the sweep never reaches} -body {
    gorvik::extract::gateat {0.1 0.2} {1e-9 1e-8} 1e-6
} -returnCodes error -result {the sweep never reaches 1e-06 A}

# FIT ON THE MODEL ITSELF
# A sweep computed from the ACM equations with n = 1.5, IS = 1 uA and
# VT0 = 0.6 V must give back those values with no error.
proc model {n is vt0} {
    set columns {{} {} {} {}}
    for {set k 0} {$k <= 240} {incr k} {
        set vg [expr {0.2 + 0.005 * $k}]
        set level [gorvik::acm::finv [expr {($vg - $vt0) / ($n * $::phit) + 1.0}]]
        set id [expr {$is * $level}]
        set gm [expr {[gorvik::acm::gmid $n $level $::phit] * $id}]
        foreach index {0 1 2 3} value [list $vg $id $gm [expr {0.25 * $gm}]] {
            lset columns $index end+1 $value
        }
    }
    return $columns
}

test extract-2.1 {the fit gives back n, IS and VT0 of a model sweep} -body {
    lassign [model 1.5 1e-6 0.6] vg id gm gmbs
    set fit [gorvik::extract::fit $vg $id $gm $gmbs $phit]
    list [format %.4f [dict get $fit n]] [format %.3g [dict get $fit is]] [format %.4f [dict get $fit vt0]] \
        [format %.2f [dict get $fit gm_error]] [format %.2f [expr {1e3 * [dict get $fit vg_error]}]] \
        [format %.3f [dict get $fit nb]]
} -result {1.5000 1e-06 0.6000 0.00 0.00 1.250}

# LINEAR METHOD ON THE MODEL
# The same model at VDS = phi_t/2: ID = IS (if - ir), gm = (gms - gmd)/n.
# The plateau window reaches if = 0.003 here, which puts n 0.1 % high.
proc linearmodel {n is vt0} {
    set columns {{} {} {}}
    for {set k 0} {$k <= 300} {incr k} {
        set v [expr {0.005 * $k}]
        set pinch [expr {($v - $vt0) / $n}]
        set forward [gorvik::acm::finv [expr {$pinch / $::phit + 1.0}]]
        set reverse [gorvik::acm::finv [expr {($pinch - $::phit / 2.0) / $::phit + 1.0}]]
        set g [gorvik::acm::conductances $is $n $forward $reverse $::phit]
        foreach index {0 1 2} value [list $v [expr {$is * ($forward - $reverse)}] [dict get $g gm]] {
            lset columns $index end+1 $value
        }
    }
    return $columns
}

proc summary {linear} {
    list [format %.2f [dict get $linear n]] [format %.3g [dict get $linear is]] [format %.3f [dict get $linear vt0]]
}

test extract-2.2 {the thesis method gives back n, IS and VT0 of a model sweep} -body {
    lassign [linearmodel 1.5 1e-6 0.6] vg id gm
    summary [gorvik::extract::linear $vg $id $gm $phit]
} -result {1.50 1e-06 0.600}

# A one-point spike of three times gm/ID inside the plateau window, as
# nfet_01v8 showed near 90 pA at -20 C, must move VT0 by less than 1 mV.
test extract-2.3 {a spike in the plateau leaves VT0 within 1 mV} -body {
    lassign [linearmodel 1.5 1e-6 0.6] vg id gm
    set index [lsearch -bisect -real $id 1e-9]
    lset gm $index [expr {3.0 * [lindex $gm $index]}]
    set linear [gorvik::extract::linear $vg $id $gm $phit]
    list [expr {abs([dict get $linear vt0] - 0.6) < 0.001}] [expr {[dict get $linear spread] > 100}]
} -result {1 1}

test extract-2.4 {a sweep with too few points in the plateau window is refused} -body {
    lassign [linearmodel 1.5 1e-6 0.6] vg id gm
    set keep [lmap i $id {expr {$i < 1e-10 || $i > 3e-9}}]
    set pick {}
    foreach list [list $vg $id $gm] {
        lappend pick [lmap value $list flag $keep {
            if {!$flag} continue
            set value
        }]
    }
    gorvik::extract::linear {*}$pick $phit
} -returnCodes error -result {linear sweep has 0 points between 1e-10 and 3e-09 A, at least 5 are needed}

# FIT ON RECORDED SWEEPS
# tests/cases/fit/generate.tcl recorded nfet_01v8 L = 1 W = 5 at tt_27 and bent it.
test extract-3.1 {the recorded sweep is accepted} -body {
    set fit [gorvik::extract::judge [fitted sweep.tsv]]
    expr {abs([dict get $fit gm_error]) < 10 && abs([dict get $fit vg_error]) < 0.010}
} -result 1

# The minimax fit leaves equal errors of both signs; which one is reported
# turns on the last digit, so the sign is not tested.
test extract-3.2 {gm/ID bent to 10.5 % is refused} -body {
    gorvik::extract::judge [fitted gm_10p5.tsv]
} -returnCodes error -match regexp -result {^fit refused: worst gm/ID error -?10\.50 % is past 10 %$}

test extract-3.3 {gm/ID bent to 9.5 % is accepted} -body {
    format %.2f [expr {abs([dict get [gorvik::extract::judge [fitted gm_9p5.tsv]] gm_error])}]
} -result 9.50

test extract-3.4 {VG bent to 10.5 mV is refused} -body {
    gorvik::extract::judge [fitted vg_10p5.tsv]
} -returnCodes error -result {fit refused: worst gate voltage error 10.50 mV is past 10 mV}

test extract-3.5 {VG bent to 9.5 mV is accepted} -body {
    format %.2f [expr {1e3 * [dict get [gorvik::extract::judge [fitted vg_9p5.tsv]] vg_error]}]
} -result 9.50

test extract-3.6 {a window with too few points: every 40th point of the sweep} -body {
    lassign [sweep sweep.tsv] vg id gm gmbs
    set pick {}
    foreach list [list $vg $id $gm $gmbs] {
        lappend pick [lmap {value} $list {
            if {[incr count([llength $pick])] % 40} continue
            set value
        }]
    }
    gorvik::extract::fit {*}$pick $phit
} -returnCodes error -result {sweep has 9 points with current, at least 10 are needed}

test extract-3.7 {a sweep that spans less than the window, VG from 0.8 to 0.9 V} -body {
    lassign [sweep sweep.tsv] vg id gm gmbs
    gorvik::extract::fit [lrange $vg 160 180] [lrange $id 160 180] [lrange $gm 160 180] [lrange $gmbs 160 180] $phit
} -returnCodes error -match glob -result {sweep from * to * A does not span the window of levels 0.3 to 30}

test extract-3.8 {unequal columns} -body {
    gorvik::extract::fit {0 0.1} {1e-9} {1e-8 1e-7} {1e-9 1e-8} $phit
} -returnCodes error -result {sweep has 1 id values for 2 gate voltages}

# The bent sweep written as ngspice's data file, read by the extraction's
# own step, so that the refusal names what it refuses.
test extract-3.9 {a refused fit names the device, length, width and corner} -body {
    lassign [sweep gm_10p5.tsv] vg id gm gmbs
    set folder [file join $scratch refused]
    file mkdir $folder
    set channel [open [file join $folder saturation.txt] w]
    puts $channel "v-sweep [join [gorvik::extract::vectors nfet_01v8 1 5]]"
    foreach v $vg i $id g $gm b $gmbs {
        puts $channel "$v $i $g $b 0"
    }
    close $channel
    file copy [file join $folder saturation.txt] [file join $folder linear.txt]
    cd $folder
    try {
        gorvik::extract::driver 1 {name tt_27 process tt temp 27 vdd 1.8 res typ cap typ} nfet_01v8 1 5 1 {}
    } finally {
        cd $root
    }
} -returnCodes error -match regexp -result {^nfet_01v8 L=1 W=5 at tt_27: fit refused: worst gm/ID error -?10\.50 % is past 10 %$}

foreach {number gm vg verdict} {
    1 10.01 0.0 refused
    2 -10.01 0.0 refused
    3 9.99 0.0 accepted
    4 0.0 0.01001 refused
    5 0.0 -0.01001 refused
    6 0.0 0.00999 accepted
} {
    test extract-4.$number "the limits: gm/ID error $gm %, gate voltage error $vg V" -body {
        expr {[catch {gorvik::extract::judge [dict create gm_error $gm vg_error $vg]}] ? "refused" : "accepted"}
    } -result $verdict
}

# NGSPICE OUTPUT
foreach {number file message} {
    1 garbled_number.txt {ngspice data file */garbled_number.txt line 3: '2.0e-9x' is not a number}
    2 short_row.txt {ngspice data file */short_row.txt line 3 has 1 values for 2 names}
    3 no_rows.txt {ngspice data file */no_rows.txt has no data rows}
    4 absent.txt {ngspice data file */absent.txt is missing or unreadable}
} {
    test extract-5.$number "a bad ngspice data file: $file" -body {
        gorvik::spice::table [file join $cases spice $file]
    } -returnCodes error -match glob -result $message
}

test extract-5.5 {a good data file} -body {
    gorvik::spice::table [file join $cases spice good.txt]
} -result {v-sweep {0.0 0.1} vs_x#branch {1.0e-9 2.0e-9}}

# A resistor deck; the driver's steps are given as a list
proc steps {list step output} {
    if {$step < [llength $list]} {
        return [lindex $list $step]
    }
    return done
}

proc job {name list} {
    dict create folder [file join $::scratch $name] \
        deck "* test\nv1 a 0 1\nr1 a 0 1k\n.end" \
        driver [list steps $list]
}

proc readsout {step output} {
    if {$step == 0} {
        return [list "dc v1 0 1 0.5"]
    }
    gorvik::spice::table out.txt
    return done
}

test extract-5.6 {a run that writes no output is an error naming its folder} -body {
    gorvik::spice::run [list [dict create folder [file join $scratch nooutput] \
        deck "* test\nv1 a 0 1\nr1 a 0 1k\n.end" driver readsout]]
} -returnCodes error -match glob -result "in [file join $scratch nooutput]: ngspice data file out.txt is missing or unreadable"

test extract-5.7 {a vector ngspice lacks is an error naming the folder} -body {
    gorvik::spice::run [list [job novector [list {"dc v1 0 1 0.5" "wrdata out.txt v(nonode)"}]]]
} -returnCodes error -match glob -result "ngspice reported an error in [file join $scratch novector] at step 1: *"

test extract-5.8 {a deck ngspice cannot read is an error naming the folder} -body {
    gorvik::spice::run [list [dict create folder [file join $scratch baddeck] \
        deck "* test\nq1 a b c nomodel\n.end" driver [list steps {{"op"}}]]]
} -returnCodes error -match glob -result "*[file join $scratch baddeck]*"

test extract-5.9 {a good run} -body {
    gorvik::spice::run [list [job good [list {"set wr_vecnames" "set wr_singlescale" "dc v1 0 1 0.5" "wrdata out.txt i(v1)"}]]]
    set data [gorvik::spice::table [file join $scratch good out.txt]]
    list [dict keys $data] [lmap v [dict get $data v-sweep] {expr {$v + 0.0}}] [lmap i [dict get $data i(v1)] {expr {1e3 * $i + 0.0}}]
} -result {{v-sweep i(v1)} {0.0 0.5 1.0} {0.0 -0.5 -1.0}}

# The source on the resistor can never meet the switched current, so no
# operating point exists and the sweep is aborted.
test extract-5.13 {a sweep with no solution is an error naming the folder} -body {
    gorvik::spice::run [list [dict create folder [file join $scratch nosolution] \
        deck "* test\nv1 b 0 1\nr1 b a 1k\nb1 a 0 i=(v(a) > 0.5 ? 2e-3 : -2e-3)\n.end" \
        driver [list steps {{"dc v1 0 1 0.1"}}]]]
} -returnCodes error -match glob -result "ngspice reported an error in [file join $scratch nosolution] at step 1: *"

# MODELS
test extract-5.10 {the ss corner's FET files with res and cap high, in the section's order} -body {
    set lines [gorvik::spice::models {name ss_85 process ss temp 85 vdd 1.8 res high cap high} \
        [gorvik::extract::modelfiles {process ss res high cap high}]]
    lmap line $lines {
        if {[regexp {^\.include "(.*)"$} $line -> path]} {
            file tail $path
        } else {
            lindex $line 1
        }
    }
} -result {MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1 parameters_fet_ss.spice parameters_res_high.spice parameters_cap_high.spice models_global.spice models_fet.spice}

test extract-5.11 {a section the kit lacks} -body {
    gorvik::spice::models {name x process nokit res typ cap typ}
} -returnCodes error -match glob -result {kit library */sky130.lib.spice has no section nokit}

test extract-5.12 {a file the section does not include} -body {
    gorvik::spice::models {name x process tt res typ cap typ} {parameters_fet_tt models_nofet}
} -returnCodes error -match glob -result {kit library */sky130.lib.spice: section tt does not include models_nofet}

# COMMAND
test extract-6.1 {an unknown device} -body {
    gorvik extract -devices nofet -corners tt_27 -out build/test/nofet.tcl
} -result {1 {gorvik extract: unknown device nofet, known: nfet_01v8, pfet_01v8}}

test extract-6.2 {a length off the table's bins} -body {
    gorvik extract -lengths 0.7 -corners tt_27 -out build/test/l07.tcl
} -result {1 {gorvik extract: unknown length 0.7 um, known: 0.5, 1, 2, 4}}

test extract-6.3 {a finger width off the table's bins} -body {
    gorvik extract -widths 2 -corners tt_27 -out build/test/w2.tcl
} -result {1 {gorvik extract: unknown finger width 2 um, known: 1, 3, 5}}

test extract-6.4 {the kit nokit} -body {
    gorvik extract -kit nokit -out build/test/nokit.tcl
} -result {1 {gorvik extract: kit nokit is not supported, only sky130A is extracted}}

test extract-6.5 {a corner the limits lack} -body {
    gorvik extract -corners tt_99 -out build/test/tt99.tcl
} -result {1 {gorvik extract: unknown corner tt_99, known: tt_27, tt_m20, tt_85, ss_m20, ss_85, ff_m20, ff_85, sf_m20, sf_85, fs_m20, fs_85}}

test extract-6.6 {one device at two corners of a limits file of its own} -body {
    set out [file join $scratch two.tcl]
    lassign [gorvik extract -limits tests/cases/limits/two_corners.toml -devices pfet_01v8 \
        -lengths 2 -widths 3 -out [file join build test extract.[pid] two.tcl]] code output
    set table [gorvik::acm::load $out]
    set channel [open $out]
    set first [gets $channel]
    close $channel
    list $code [lsort [dict keys [dict get $table entries]]] [string match "# Generated by bin/gorvik extract*" $first] \
        [regexp -line {^extract: ss_85 done \(\d of 2\)$} $output]
} -result {0 {{pfet_01v8 2 3 ss_85} {pfet_01v8 2 3 tt_27}} 1 1}

test extract-6.7 {a failed write leaves the earlier table whole} -body {
    set out [file join $scratch kept.tcl]
    set channel [open $out w]
    puts -nonewline $channel "earlier table"
    close $channel
    catch {gorvik::extract::write {kit sky130A} $out}
    list [gorvik::readfile $out table] [glob -nocomplain $out.*]
} -result {{earlier table} {}}

# LIMITS FILE
foreach {number file message} {
    1 unparsed.toml {limits file */unparsed.toml line 8: unparsed line: temp 27}
    2 bad_process.toml {limits file */bad_process.toml: corner ss_85 has process 'nokit', known: tt, ss, ff, sf, fs}
    3 duplicate_key.toml {limits file */duplicate_key.toml line 9: key temp given twice}
    4 res_alone.toml {limits file */res_alone.toml: corner ss_85 moves only one of res and cap}
    5 no_temp.toml {limits file */no_temp.toml: a corner has no temp: *}
    6 no_corner.toml {limits file */no_corner.toml has no \[\[corner\]\]}
    7 absent.toml {limits file */absent.toml is missing or unreadable}
} {
    test extract-7.$number "a bad limits file: $file" -body {
        gorvik::limits::corners [file join $cases limits $file]
    } -returnCodes error -match glob -result $message
}

test extract-7.8 {the corners of a good limits file} -body {
    gorvik::limits::corners [file join $cases limits two_corners.toml]
} -result {{name tt_27 process tt vdd 1.8 temp 27 res typ cap typ} {name ss_85 process ss vdd 1.8 temp 85 res high cap high}}

# CAPACITANCE STEP
# Printed currents for nfet_01v8 L = 2 W = 3 at 1 MHz: 2 pi 1 MHz times
# 1 fF is 6.283185307 nA, so the gate line gives Cgd = 1 fF and a drain
# line of three times that gives Cdb = 2 fF.
proc printed {gate drain} {
    set lines {}
    foreach source {vco vcs} value [list $gate $drain] {
        if {$value ne ""} {
            lappend lines "imag(i(${source}_xn_l2_w3)) = $value"
        }
    }
    join $lines \n
}

proc capacitances {device output} {
    set gorvik::extract::results(caps,chargegates) [lmap level $gorvik::extract::charges {list}]
    gorvik::extract::driver caps {name tt_27 temp 27} $device 2 3 3 $output
}

test extract-8.1 {the step's figures from printed currents, then an operating point and 9 prints at each of the 8 charge levels} -setup {
    array unset gorvik::extract::results
} -body {
    set returned [capacitances nfet_01v8 [printed 6.283185307e-09 -1.884955592e-08]]
    list [lrange $returned 0 1] [llength $returned] [lmap pair $gorvik::extract::results(caps,nfet_01v8,2,3) {
        lmap value $pair {format %.4g $value}
    }]
} -cleanup {
    array unset gorvik::extract::results
} -result {{op {echo charge level 0}} 88 {{1e-15 2e-15}}}

# The pfet runs mirrored, so both currents change sign
test extract-8.2 {the mirrored pfet's currents give the same figures} -setup {
    array unset gorvik::extract::results
} -body {
    set output [string map {_xn_ _xp_} [printed -6.283185307e-09 1.884955592e-08]]
    capacitances pfet_01v8 $output
    lmap value [lindex $gorvik::extract::results(caps,pfet_01v8,2,3) 0] {format %.4g $value}
} -cleanup {
    array unset gorvik::extract::results
} -result {1e-15 2e-15}

foreach {number case gate drain message} {
    3 {no drain line} 6.283185307e-09 {}
        {nfet_01v8 L=2 W=3 at tt_27: the capacitance step printed no current for vcs_xn_l2_w3}
    4 {a garbled drain value} 6.283185307e-09 -1.884955592e-08x
        {nfet_01v8 L=2 W=3 at tt_27: the capacitance step printed '-1.884955592e-08x' for vcs_xn_l2_w3, not a number}
    5 {a drain current below the gate's} 6.283185307e-09 -3.141592654e-09
        {nfet_01v8 L=2 W=3 at tt_27: the capacitance step gives Cgd 1e-15 F and Cdb -5e-16 F, not both positive}
    6 {an infinite drain current} 6.283185307e-09 -Inf
        {nfet_01v8 L=2 W=3 at tt_27: the capacitance step printed '-Inf' for vcs_xn_l2_w3, not a number}
    7 {gate and drain currents in the same sense} 6.283185307e-09 1.884955592e-08
        {nfet_01v8 L=2 W=3 at tt_27: the capacitance step's gate and drain currents (6.283e-09 and 1.885e-08 A) do not flow in opposite senses}
} {
    test extract-8.$number "the step refuses $case" -setup {
        array unset gorvik::extract::results
    } -body {
        capacitances nfet_01v8 [printed $gate $drain]
    } -cleanup {
        array unset gorvik::extract::results
    } -returnCodes error -result $message
}

# CHARGE STEP
# Printed matrices for nfet_01v8 L = 2 W = 3, level k's entries k + 1 fF
# times their place in cgg to css (cgg = 1, cgd = 2, ...), signs as printed
proc charged {{skip {}} {garble {}}} {
    set lines {}
    set index 0
    foreach level $gorvik::extract::charges {
        lappend lines "charge level $index"
        set place 0
        foreach name $gorvik::extract::matrix {
            incr place
            if {[list $index $name] eq $skip} continue
            set value [format %.4g [expr {($index + 1) * $place * 1e-15}]]
            if {[list $index $name] eq $garble} {
                append value x
            }
            lappend lines "@m.xn_l2_w3_c.msky130_fd_pr__nfet_01v8\[$name\] = $value"
        }
        incr index
    }
    join $lines \n
}

proc charges {output} {
    gorvik::extract::driver caps {name tt_27 temp 27} nfet_01v8 2 3 4 $output
}

test extract-9.1 {the charge step's rows, a level each, from printed matrices} -setup {
    array unset gorvik::extract::results
} -body {
    list [charges [charged]] [lrange [lindex $gorvik::extract::results(caps,nfet_01v8,2,3) end] 0 1] \
        [llength [lindex $gorvik::extract::results(caps,nfet_01v8,2,3) end]]
} -cleanup {
    array unset gorvik::extract::results
} -result {done {{1e-15 2e-15 3e-15 4e-15 5e-15 6e-15 7e-15 8e-15 9e-15} {2e-15 4e-15 6e-15 8e-15 1e-14 1.2e-14 1.4e-14 1.6e-14 1.8e-14}} 8}

foreach {number case output message} {
    2 {a missing entry} {[charged {3 cds}]}
        {nfet_01v8 L=2 W=3 at tt_27: the charge step printed no cds at level 0.3}
    3 {a garbled entry} {[charged {} {3 cds}]}
        {nfet_01v8 L=2 W=3 at tt_27: the charge step printed '2.4e-14x' for cds at level 0.3, not a number}
    4 {an entry before the first level} {"@m.xn_l2_w3_c.msky130_fd_pr__nfet_01v8\[cgg\] = 1e-15\n[charged]"}
        {the charge step printed @m.xn_l2_w3_c.msky130_fd_pr__nfet_01v8[cgg] before its first level}
    5 {a gate capacitance of zero} {[string map {"[cgg] = 1e-15" "[cgg] = 0"} [charged]]}
        {nfet_01v8 L=2 W=3 at tt_27: the charge step gives Cgg 0 F at level 0.01, not positive}
} {
    test extract-9.$number "the charge step refuses $case" -setup {
        array unset gorvik::extract::results
    } -body "charges $output" -cleanup {
        array unset gorvik::extract::results
    } -returnCodes error -result $message
}

# SECOND SIMULATION OF THE CAPACITANCES
# The mirror unit L = 2 W = 3 of both devices at tt_27, drain at 0.9 V and
# gate at the level-3 voltage of a quick extraction run. An AC deck written
# like the step's, read by the step itself, is compared within 5 % with a
# transient one: the drain ramps at 2 mV/us through 0.9 V and back, and the
# currents at 0.9 V on the two slopes are subtracted, which cancels the
# drain's DC current and leaves twice C dV/dt. The transient runs the pfet
# the right way up with the currents' senses kept, so a swapped sense in the
# mirrored decks shows as a sign. So does the extraction run's own figure.
# The committed table is held to 25 % only, against a factor of 2 or a
# swapped sense, because a rebuilt table may bias level 3 elsewhere.
proc collects {name commands step output} {
    if {$step == 0} {
        return $commands
    }
    set ::outputs($name) $output
    return done
}

proc deviation {what figure reference limit} {
    set share [expr {100.0 * ($figure / $reference - 1.0)}]
    if {abs($share) <= $limit} {
        return {}
    }
    list [format "%s: %.4g F against %.4g F (%+.1f %%, limit %g %%)" $what $figure $reference $share $limit]
}

test extract-8.6 {Cgd and Cdb of the AC step against a transient ramp and the table} -body {
    set table [gorvik::acm::load devices/sky130_acm.tcl]
    set corner [dict merge [dict get $table corners tt_27] {name tt_27}]
    set folder [file join $scratch capacitance]
    set devices {nfet_01v8 pfet_01v8}

    # LEVEL-3 GATES
    set fresh [gorvik::extract::run [list $corner] $folder $devices 2 3]
    set level [lsearch -real -exact $gorvik::extract::levels 3]
    foreach command [lindex $gorvik::extract::results(1,gates) $level] {
        regexp {^alter vo_(\S+) dc=(\S+)$} $command -> tag gate
        set gates($tag) $gate
    }
    array unset gorvik::extract::results

    # DECKS
    # Gear integration, because the trapezoidal rule can ring on a
    # capacitor's current at the corners of the ramp
    set models [gorvik::spice::models $corner [gorvik::extract::modelfiles $corner]]
    set geometry [gorvik::cells::geometry 3]
    set jobs {}
    foreach device $devices {
        set tag [gorvik::extract::tag $device 2 3]
        set sign [gorvik::extract::sign $device]
        set instance "[gorvik::extract::model $device] w=3 l=2 nf=1 $geometry"
        set ac [list "* capacitance AC $device" {*}$models ".options abstol=1e-15" ".temp [dict get $corner temp]" \
            "vd d 0 dc [expr {$sign * 0.9}] ac $sign" "vcs_$tag dc d 0" "vco_$tag gc 0 dc $gates($tag)" \
            "x$tag dc gc 0 0 $instance" .end]
        lappend jobs [dict create folder [file join $folder ac_$device] deck [join $ac \n] \
            driver [list collects ac_$device [list "ac lin 1 1e6 1e6" "print imag(i(vco_$tag)) imag(i(vcs_$tag))"]]]

        set rail [expr {$sign > 0 ? 0 : [dict get $corner vdd]}]
        set transient [list "* capacitance transient $device" {*}$models ".options abstol=1e-15 method=gear" \
            ".temp [dict get $corner temp]" "vs s 0 $rail" "vg g 0 [expr {$rail + $gates($tag)}]" \
            "vd d 0 pwl(0 0.88 2u 0.88 22u 0.92 42u 0.88)" "vdrain d dm 0" "vgate g gm 0" \
            "x$tag dm gm s s $instance" .end]
        lappend jobs [dict create folder [file join $folder transient_$device] deck [join $transient \n] \
            driver [list collects transient_$device [list "set wr_singlescale" "set wr_vecnames" \
                "tran 0.1u 42u 0 0.1u" "wrdata ramp.txt vdrain#branch vgate#branch"]]]
    }
    gorvik::spice::run $jobs

    # FIGURES
    set problems {}
    set slope 2e3
    foreach device $devices {
        set gorvik::extract::results(caps,chargegates) [lmap level $gorvik::extract::charges {list}]
        gorvik::extract::driver caps $corner $device 2 3 3 $outputs(ac_$device)
        lassign [lindex $gorvik::extract::results(caps,$device,2,3) 0] cgd cdb

        set data [gorvik::spice::table [file join $folder transient_$device ramp.txt]]
        set time [dict get $data time]
        foreach name {vdrain#branch vgate#branch} {
            lassign [lmap at {12e-6 32e-6} {gorvik::extract::interpolate $time [dict get $data $name] $at}] rising falling
            set charge($name) [expr {($rising - $falling) / (2.0 * $slope)}]
        }
        set rampcgd [expr {-$charge(vgate#branch)}]
        set rampcdb [expr {$charge(vdrain#branch) - $rampcgd}]

        set entry [dict get $table entries [list $device 2 3 tt_27]]
        set step [dict get $fresh entries [list $device 2 3 tt_27]]
        lappend problems {*}[deviation "$device Cgd, AC against transient" $cgd $rampcgd 5] \
            {*}[deviation "$device Cdb, AC against transient" $cdb $rampcdb 5] \
            {*}[deviation "$device Cgd, extraction run against transient" [dict get $step cgd] $rampcgd 5] \
            {*}[deviation "$device Cdb, extraction run against transient" [dict get $step cdb] $rampcdb 5] \
            {*}[deviation "$device Cgd, table against AC" [dict get $entry cgd] $cgd 25] \
            {*}[deviation "$device Cdb, table against AC" [dict get $entry cdb] $cdb 25]
    }
    return $problems
} -cleanup {
    array unset gorvik::extract::results
} -result {}

file delete -force $scratch
cleanupTests
