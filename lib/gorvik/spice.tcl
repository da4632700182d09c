namespace eval gorvik::spice {
    variable marker @@gorvik-step
    variable init {
        set ngbehavior=hsa
        set num_threads=1
        set ng_nomodcheck
        set noaskquit
        set numdgt=10
    }
}

proc gorvik::spice::combined {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's models cannot be found"
    }
    file join $::env(PDK_ROOT) $::gorvik::kit libs.tech combined
}

# MODELS
# The model lines of a corner's section of combined/sky130.lib.spice, in the
# section's order: its .param switches and the include files whose names are
# in files (all of them when files is "all"). A corner with res and cap low or
# high takes those passive files in place of the nominal ones, because the kit
# pairs its passive corners with typical devices only.
proc gorvik::spice::models {corner {files all}} {
    set folder [combined]
    set library [file join $folder sky130.lib.spice]
    set text [gorvik::readfile $library "kit library"]
    set section [dict get $corner process]
    if {![regexp -line -- "^\\.lib\\s+$section\\s*$" $text]} {
        error "kit library $library has no section $section"
    }

    set result {}
    set included {}
    set state before
    foreach line [split $text \n] {
        if {$state eq "before"} {
            if {[regexp -- "^\\.lib\\s+$section\\s*$" $line]} {
                set state inside
            }
            continue
        }
        if {[regexp {^\.endl} $line]} {
            set state after
            break
        }
        if {[regexp {^\.param\s} $line]} {
            lappend result $line
        } elseif {[regexp {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            set name [passive $name [dict get $corner res] [dict get $corner cap]]
            if {$files ne "all" && [file rootname [file tail $name]] ni $files} continue
            set path [file join $folder $name]
            if {![file readable $path]} {
                error "kit model file $path is missing or unreadable"
            }
            lappend result ".include \"$path\""
            lappend included [file rootname [file tail $name]]
        } elseif {[regexp {^\.lib\s} $line]} {
            error "kit library $library: section $section calls another section: $line"
        }
    }
    if {$state ne "after"} {
        error "kit library $library: section $section has no .endl"
    }
    if {$files ne "all"} {
        foreach name $files {
            if {$name ni $included} {
                error "kit library $library: section $section does not include $name"
            }
        }
    }
    return $result
}

proc gorvik::spice::passive {name res cap} {
    if {$res eq "typ"} {
        return $name
    }
    string map [list res_nom res_$res cap_nom cap_$cap \
        res_typical__cap_typical res_${res}__cap_$cap] $name
}

# CORES
proc gorvik::spice::cores {} {
    if {[info exists ::env(GORVIK_JOBS)]} {
        set count $::env(GORVIK_JOBS)
        if {![string is entier -strict $count] || $count < 1} {
            error "GORVIK_JOBS = '$count' must be a whole number of 1 or more"
        }
        return $count
    }
    if {[catch {exec nproc} count] || ![string is entier -strict $count] || $count < 1} {
        return 1
    }
    return $count
}

# RUN
# A run folder made afresh: emptied, with the project's .spiceinit and the
# deck as deck.cir; returns the folder's normalized path
proc gorvik::spice::folder {folder deck} {
    variable init
    set folder [file normalize $folder]
    file delete -force $folder
    file mkdir $folder
    gorvik::writefile [file join $folder .spiceinit] \
        [join [lmap line [split [string trim $init] \n] {string trim $line}] \n]
    gorvik::writefile [file join $folder deck.cir] $deck
    return $folder
}

# Runs ngspice jobs in parallel, at most one a core. A job is a dict:
#   folder  its run folder, emptied first
#   deck    the deck's text
#   driver  a command prefix, called as {*}driver STEP OUTPUT, where OUTPUT is
#           what ngspice printed since the last step. It returns the commands
#           of the next step, or "done" to end the job.
# ngspice runs in pipe mode, so one process serves every step of a job and the
# models load once. Each step ends with an echo of a marker line, which is how
# the end of its output is found. Any line that reports an error, an ngspice
# that stops early and an error in a driver stop the run with a message that
# names the job's folder. Jobs not yet started are then not started.
proc gorvik::spice::run {jobs {progress {}}} {
    variable state
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(errors) {}
    set state(done) 0
    set state(total) [llength $jobs]
    set state(progress) $progress
    set limit [cores]

    while {1} {
        while {$state(running) < $limit && [llength $state(queue)] && ![llength $state(errors)]} {
            set job [lindex $state(queue) 0]
            set state(queue) [lrange $state(queue) 1 end]
            if {[catch {start $job} message]} {
                lappend state(errors) $message
                break
            }
        }
        if {!$state(running)} break
        vwait ::gorvik::spice::state(running)
    }
    if {[llength $state(errors)]} {
        error [join $state(errors) \n]
    }
    return $state(done)
}

proc gorvik::spice::start {job} {
    variable state
    foreach key {folder deck driver} {
        if {![dict exists $job $key]} {
            error "ngspice job has no $key"
        }
    }
    set folder [folder [dict get $job folder] [dict get $job deck]]

    set here [pwd]
    cd $folder
    try {
        set pipe [open [list |ngspice -p deck.cir 2>@1] r+]
    } on error message {
        error "ngspice did not start in $folder: $message"
    } finally {
        cd $here
    }
    fconfigure $pipe -buffering line -blocking 0
    set id [incr state(serial)]
    set state($id,folder) $folder
    set state($id,driver) [dict get $job driver]
    set state($id,step) 0
    set state($id,output) {}
    set state($id,log) [open [file join $folder ngspice.log] w]
    set state($id,ending) 0
    incr state(running)
    send $id $pipe {}
    fileevent $pipe readable [list gorvik::spice::readable $id $pipe]
}

proc gorvik::spice::send {id pipe commands} {
    variable state
    variable marker
    foreach command $commands {
        puts $state($id,log) "> $command"
        puts $pipe $command
    }
    puts $pipe "echo $marker-$state($id,step)"
    flush $pipe
}

proc gorvik::spice::readable {id pipe} {
    variable state
    variable marker
    while {[gets $pipe line] >= 0} {
        puts $state($id,log) $line
        if {$line eq "$marker-$state($id,step)"} {
            step $id $pipe
            if {![info exists state($id,folder)]} return
            continue
        }
        if {[string match "ngspice * -> *" $line]} continue
        append state($id,output) $line \n
    }
    if {[eof $pipe]} {
        finish $id $pipe
    }
}

# An error line in ngspice's output, or the empty string
proc gorvik::spice::errorline {output} {
    foreach line [split $output \n] {
        if {[regexp -nocase {\m(error|fatal|aborted)\M|could not find|unknown (command|device|parameter)|no such vector|is not a vector|singular matrix|timestep too small|cannot be (found|open)} $line]} {
            return [string trim $line]
        }
    }
    return ""
}

proc gorvik::spice::step {id pipe} {
    variable state
    set folder $state($id,folder)
    set output $state($id,output)
    set state($id,output) {}
    set bad [errorline $output]
    if {$bad ne ""} {
        fail $id $pipe "ngspice reported an error in $folder at step $state($id,step): $bad"
        return
    }
    if {$state($id,ending)} return
    set here [pwd]
    cd $folder
    set code [catch {uplevel #0 [list {*}$state($id,driver) $state($id,step) $output]} commands]
    cd $here
    if {$code} {
        fail $id $pipe "in $folder: $commands"
        return
    }
    incr state($id,step)
    if {$commands eq "done"} {
        set state($id,ending) 1
        puts $state($id,log) "> quit"
        puts $pipe quit
        flush $pipe
        return
    }
    send $id $pipe $commands
}

proc gorvik::spice::fail {id pipe message} {
    variable state
    lappend state(errors) $message
    catch {puts $pipe quit; flush $pipe}
    set state($id,ending) 1
    set state($id,failed) 1
}

proc gorvik::spice::finish {id pipe} {
    variable state
    set folder $state($id,folder)
    fconfigure $pipe -blocking 1
    set code [catch {close $pipe} message]
    close $state($id,log)
    if {![info exists state($id,failed)]} {
        if {!$state($id,ending)} {
            lappend state(errors) "ngspice stopped before its job was done in $folder, see [file join $folder ngspice.log]: [string trim [errorline $state($id,output)]]"
        } elseif {$code} {
            lappend state(errors) "ngspice exited with an error in $folder: $message"
        } else {
            incr state(done)
            if {$state(progress) ne ""} {
                uplevel #0 [list {*}$state(progress) $folder $state(done) $state(total)]
            }
        }
    }
    array unset state $id,*
    incr state(running) -1
}

# One column of a data file that table read; names match in lower case
proc gorvik::spice::column {data path vector} {
    set key [string tolower $vector]
    if {![dict exists $data $key]} {
        error "ngspice data file $path has no column $vector"
    }
    dict get $data $key
}

# DATA
# Reads a file that wrdata wrote with wr_vecnames and wr_singlescale set: a
# header of vector names and rows of numbers. Returns a dict of name to list.
# A missing file, a row of another length and a word that is not a number are
# errors naming the file.
proc gorvik::spice::table {path} {
    set text [gorvik::readfile $path "ngspice data file"]
    set lines [lmap line [split $text \n] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "ngspice data file $path has no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set columns [lmap name $names {list}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != [llength $names]} {
            error "ngspice data file $path line $number has [llength $words] values for [llength $names] names"
        }
        set index 0
        foreach word $words {
            if {![string is double -strict $word] || $word != $word || abs($word) == Inf} {
                error "ngspice data file $path line $number: '$word' is not a number"
            }
            lset columns $index end+1 $word
            incr index
        }
    }
    set result {}
    foreach name $names column $columns {
        set key [string tolower $name]
        if {[dict exists $result $key]} {
            error "ngspice data file $path names $name twice"
        }
        dict set result $key $column
    }
    return $result
}

# ONE DECK IN ITS OWN FOLDER
# Runs `ngspice -b deck.cir` in a folder made afresh, with the project's
# .spiceinit. A non-zero exit is returned as the status, not raised, so a
# caller can read what a failed run printed.
proc gorvik::spice::batch {folder deck} {
    set folder [folder $folder $deck]
    set start [clock milliseconds]
    set saved [pwd]
    cd $folder
    set status 0
    set code [catch {exec ngspice -b deck.cir >& ngspice.log} message options]
    cd $saved
    if {$code} {
        if {[lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
            error "ngspice did not run in $folder: $message"
        }
        set status [lindex [dict get $options -errorcode] 2]
    }
    dict create folder $folder status $status seconds [expr {([clock milliseconds] - $start) * 1e-3}] \
        log [gorvik::readfile [file join $folder ngspice.log] "ngspice log"]
}
