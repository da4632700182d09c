namespace eval gorvik {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable kit sky130A
}
namespace eval gorvik::cmd {}

# The commands of bin/gorvik are the procs in gorvik::cmd
proc gorvik::commands {} {
    lmap name [info procs ::gorvik::cmd::*] {namespace tail $name}
}

# OPTIONS
# Parses "-name value" pairs against a dict of defaults; an unknown or
# valueless option is an error, and so is a needed option left empty.
proc gorvik::options {defaults arguments {needed {}}} {
    if {[llength $arguments] % 2 != 0} {
        error "options come in pairs: $arguments"
    }
    set result $defaults
    foreach {name value} $arguments {
        set key [string range $name 1 end]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option $name, known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }]"
        }
        dict set result $key $value
    }
    foreach key $needed {
        if {[dict get $result $key] eq ""} {
            error "-$key is needed"
        }
    }
    return $result
}

# Returns a file's text; what names the file in the error when it can't be read
proc gorvik::readfile {path what} {
    if {![file readable $path]} {
        error "$what $path is missing or unreadable"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A data file's text without its # comment lines
proc gorvik::uncomment {text} {
    join [lmap line [split $text \n] {
        if {[regexp {^\s*#} $line]} continue
        set line
    }] \n
}

# Writes files through scratch files beside them, renamed only when all are
# written, so a failed write leaves the earlier files as they were
proc gorvik::writefiles {paths texts} {
    set scratches {}
    foreach path $paths text $texts {
        set path [file normalize $path]
        file mkdir [file dirname $path]
        set scratch $path.[pid]
        set channel [open $scratch w]
        puts $channel $text
        close $channel
        lappend scratches $scratch $path
    }
    foreach {scratch path} $scratches {
        file rename -force $scratch $path
    }
}

proc gorvik::writefile {path text} {
    writefiles [list $path] [list $text]
}

foreach part {sizes leaf acm limits spice mim extract acmcheck cascode selector cells size classab quiescent bench opcheck model figures predict pending} {
    source [file join [file dirname [info script]] $part.tcl]
}

package provide gorvik 0.1
