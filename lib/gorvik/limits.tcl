namespace eval gorvik::limits {
    variable processes {tt ss ff sf fs}
}

# READ
# The limits file is read as the small part of TOML it uses: [[table]] and
# [table] headers, comments, and key = value with a string, a number, a
# boolean or a one-line array of these. Any other line is an error, so a
# garbled limit never passes unread. Returns a dict of top-level keys, with
# each [[table]] name holding a list of dicts.
proc gorvik::limits::read {path} {
    set text [gorvik::readfile $path "limits file"]
    set result {}
    set table ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set where "limits file $path line $number"
        if {[regexp {^\[\[\s*([A-Za-z_][\w.-]*)\s*\]\]$} $line -> name]} {
            dict lappend result $name {}
            set table [list $name array]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z_][\w.-]*)\s*\]$} $line -> name]} {
            if {[dict exists $result $name]} {
                error "$where: table \[$name\] given twice"
            }
            dict set result $name {}
            set table [list $name single]
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key rest]} {
            error "$where: unparsed line: $line"
        }
        set value [value $rest $where]
        if {$table eq ""} {
            if {[dict exists $result $key]} {
                error "$where: key $key given twice"
            }
            dict set result $key $value
            continue
        }
        lassign $table name kind
        if {$kind eq "single"} {
            if {[dict exists $result $name $key]} {
                error "$where: key $key given twice"
            }
            dict set result $name $key $value
        } else {
            set rows [dict get $result $name]
            set last [lindex $rows end]
            if {[dict exists $last $key]} {
                error "$where: key $key given twice"
            }
            dict set last $key $value
            dict set result $name [lreplace $rows end end $last]
        }
    }
    return $result
}

# One TOML value, with any comment after it
proc gorvik::limits::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> string]} {
        return $string
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> word]} {
        return [expr {$word eq "true"}]
    }
    if {[regexp {^([-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?)\s*(#.*)?$} $text -> number]} {
        return [expr {$number + 0}]
    }
    if {[regexp {^\[(.*)\]\s*(#.*)?$} $text -> inside]} {
        set items {}
        foreach item [split $inside ,] {
            if {[string trim $item] eq ""} continue
            set parsed [value $item $where]
            lappend items $parsed
        }
        return $items
    }
    error "$where: value '$text' is not a string, number, boolean or array"
}

# CORNERS
# Each corner as a dict of name, process, temp, vdd, res and cap, in the
# file's order. res and cap are "typ" where the file gives none.
proc gorvik::limits::corners {path} {
    variable processes
    set limits [read $path]
    if {![dict exists $limits corner] || ![llength [dict get $limits corner]]} {
        error "limits file $path has no \[\[corner\]\]"
    }
    set result {}
    set names {}
    foreach corner [dict get $limits corner] {
        foreach key {name process temp vdd} {
            if {![dict exists $corner $key]} {
                error "limits file $path: a corner has no $key: $corner"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "limits file $path: corner $name is given twice"
        }
        lappend names $name
        if {[dict get $corner process] ni $processes} {
            error "limits file $path: corner $name has process '[dict get $corner process]', known: [join $processes {, }]"
        }
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "limits file $path: corner $name has $key '[dict get $corner $key]', not a number"
            }
        }
        foreach key {res cap} {
            set level [expr {[dict exists $corner $key] ? [dict get $corner $key] : "typ"}]
            if {$level ni {typ low high}} {
                error "limits file $path: corner $name has $key '$level', known: typ, low, high"
            }
            dict set corner $key $level
        }
        if {([dict get $corner res] eq "typ") != ([dict get $corner cap] eq "typ")} {
            error "limits file $path: corner $name moves only one of res and cap"
        }
        lappend result [dict filter $corner key name process temp vdd res cap]
    }
    return $result
}
