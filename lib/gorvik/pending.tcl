namespace eval gorvik::pending {}

# THE PENDING LIST
# Rows of "NAME:CHECK[:ITEM] reason", as signoff reads them: the key is the
# first word, the reason the rest of the line, and an item left out stands
# for every item of the check. A key without a check, or a row without a
# reason of three words, is refused with its line number.
proc gorvik::pending::rows {text what} {
    set result {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[regexp {^\s*(#|$)} $line]} {
            continue
        }
        set words [regexp -inline -all {\S+} $line]
        set key [lindex $words 0]
        set parts [split $key :]
        lassign $parts name check item
        if {[llength $parts] < 2 || [llength $parts] > 3 || $name eq "" || $check eq ""
                || ([llength $parts] == 3 && $item eq "")} {
            error "$what line $number: '$key' is not NAME:CHECK or NAME:CHECK:ITEM"
        }
        if {[llength $words] < 4} {
            error "$what line $number: $key needs its reason, in three words or more"
        }
        if {$item eq ""} {
            set item *
        }
        lappend result [dict create key $key name $name check $check item $item]
    }
    return $result
}

# Whether a pattern covers a whole name. Only * is special, and it matches
# anything, a slash included; item names hold brackets, so every other
# character stands for itself.
proc gorvik::pending::covers {pattern name} {
    set parts [lmap part [split $pattern *] {
        regsub -all {[\\\[\]?*]} $part {\\&}
    }]
    string match [join $parts *] $name
}

# THE REPORT
# signoff's report.json as a dict of the design's name and, for each check,
# its items as name to status. A report that can't be read, has no name or
# checks, or holds an item without a name or status is refused.
proc gorvik::pending::report {path} {
    package require json
    set text [gorvik::readfile $path "signoff report"]
    if {[catch {json::json2dict $text} report]} {
        error "signoff report $path is not JSON: $report"
    }
    if {[catch {dict size [dict get $report checks]}] || ![dict exists $report name]} {
        error "signoff report $path has no name or no checks"
    }
    set checks {}
    dict for {check result} [dict get $report checks] {
        if {[catch {dict get $result items} items]} {
            error "signoff report $path: check $check has no items"
        }
        set statuses {}
        foreach item $items {
            if {[catch {list [dict get $item name] [dict get $item status]} pair]} {
                error "signoff report $path: check $check holds an item without a name or status"
            }
            dict set statuses {*}$pair
        }
        dict set checks $check $statuses
    }
    dict create name [dict get $report name] checks $checks
}

# THE CHECK
# The rows of a design: those whose NAME covers its name. The others are
# the project's own rows, which signoff passes over too.
proc gorvik::pending::own {rows name} {
    lmap row $rows {expr {[covers [dict get $row name] $name] ? $row : [continue]}}
}

# Every passing item that a row of the report's design covers, as
# {key check item}. A row that names a check the report lacks is an error,
# because the report can't show what the row covers.
proc gorvik::pending::passing {rows report} {
    set result {}
    foreach row [own $rows [dict get $report name]] {
        set check [dict get $row check]
        if {![dict exists $report checks $check]} {
            error "row [dict get $row key] names check $check, which the report of [dict get $report name] lacks"
        }
        dict for {item status} [dict get $report checks $check] {
            if {$status eq "pass" && [covers [dict get $row item] $item]} {
                lappend result [list [dict get $row key] $check $item]
            }
        }
    }
    return $result
}

# COMMAND
# gorvik pending ?-report PATH? ?-pending PATH?: exits non-zero when a row of
# the list covers an item that passes in signoff's report
proc gorvik::cmd::pending args {
    set defaults [dict create report [file join $::gorvik::root build signoff busdrv report.json] \
        pending [file join $::gorvik::root signoff pending]]
    set options [gorvik::options $defaults $args {report pending}]
    set path [dict get $options pending]
    set rows [gorvik::pending::rows [gorvik::readfile $path "pending list"] "pending list $path"]
    set report [gorvik::pending::report [dict get $options report]]
    set found [gorvik::pending::passing $rows $report]
    foreach pair $found {
        lassign $pair key check item
        puts "pending: row $key covers $check item $item, which passes"
    }
    if {[llength $found]} {
        error "[llength $found] passing items are covered by rows of $path"
    }
    set count [llength [gorvik::pending::own $rows [dict get $report name]]]
    puts "pending: none of the $count rows of [dict get $report name] in $path covers a passing item"
}
