package require tcltest 2.5
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require gorvik

cd $root
set cases [file join $root tests cases pending]
set scratch [file join $root build test pending.[pid]]
file mkdir $scratch

# Writes a report of the text given into the scratch folder; returns its path
proc written {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Runs bin/gorvik pending on a report and a list of tests/cases/pending;
# returns its exit code and what it printed
proc pending {report list} {
    global root cases
    set code [catch {exec tclsh [file join $root bin gorvik] pending -report [file join $cases $report] \
        -pending [file join $cases $list] 2>@1} output]
    list $code [unexited $output]
}

# What a command printed, without the line that exec adds on a non-zero exit
proc unexited {output} {
    regsub {\nchild process exited abnormally$} $output {}
}

proc refused {name title body message} {
    uplevel 1 [list test $name $title -body $body -returnCodes error -match glob -result $message]
}

# THE PATTERN
test pending-1.1 {* covers a slash} -body {
    list [gorvik::pending::covers gain* gain/schematic] [gorvik::pending::covers gain* gain_mismatch/schematic]
} -result {1 1}

test pending-1.2 {a pattern without * covers only its own name} -body {
    list [gorvik::pending::covers gain gain] [gorvik::pending::covers gain gain/schematic] \
        [gorvik::pending::covers gain/schematic gain]
} -result {1 0 0}

test pending-1.3 {brackets and ? stand for themselves} -body {
    list [gorvik::pending::covers {pm[tt_27]} {pm[tt_27]}] [gorvik::pending::covers {pm[tt_27]} pmt] \
        [gorvik::pending::covers pm? pm1] [gorvik::pending::covers pm? pm?]
} -result {1 0 0 1}

# THE CHECK ON ITS CASES
test pending-2.1 {a row that covers a failing and a passing item fails, naming both} -body {
    pending report.json wildcard.pending
} -match glob -result {1 {pending: row busdrv:spec:gain\* covers spec item gain/schematic, which passes
gorvik pending: 1 passing items are covered by rows of *}}

test pending-2.2 {exact rows on failing items pass, a row of another name is passed over} -body {
    pending report.json exact.pending
} -match glob -result {0 {pending: none of the 2 rows of busdrv in * covers a passing item}}

test pending-2.3 {a row on an item whose name holds brackets} -body {
    pending report.json brackets.pending
} -match glob -result {0 {pending: none of the 1 rows of busdrv in * covers a passing item}}

test pending-2.4 {a row without an item covers every item of its check} -body {
    lindex [pending report.json whole_check.pending] 0
} -result 1

# Both orders of a passing and a failing item under one row
foreach {number order} {1 {gain/schematic gain} 2 {gain gain/schematic}} {
    test pending-3.$number "a passing item is found with the items in the order $order" -body {
        set statuses [dict create gain fail gain/schematic pass]
        set items [dict create]
        foreach name $order {
            dict set items $name [dict get $statuses $name]
        }
        gorvik::pending::passing [gorvik::pending::rows {busdrv:spec:gain* the layout is missing} test] \
            [dict create name busdrv checks [dict create spec $items]]
    } -result {{busdrv:spec:gain* spec gain/schematic}}
}

# BAD INPUT
test pending-4.1 {a report without the spec section fails} -body {
    pending no_spec.json exact.pending
} -match glob -result {1 {gorvik pending: row busdrv:spec:gain names check spec, which the report of busdrv lacks}}

test pending-4.2 {a missing report fails} -body {
    pending absent.json exact.pending
} -match glob -result {1 {gorvik pending: signoff report */absent.json is missing or unreadable}}

test pending-4.3 {a garbled row fails with its line} -body {
    pending report.json garbled.pending
} -match glob -result {1 {gorvik pending: pending list */garbled.pending line 2: 'busdrv-spec-settle' is not NAME:CHECK or NAME:CHECK:ITEM}}

test pending-4.4 {a row without its reason fails} -body {
    pending report.json unreasoned.pending
} -match glob -result {1 {gorvik pending: pending list */unreasoned.pending line 1: busdrv:spec:gain needs its reason, in three words or more}}

test pending-4.5 {a report cut short fails} -body {
    pending truncated.json exact.pending
} -match glob -result {1 {gorvik pending: signoff report */truncated.json is not JSON: *}}

test pending-4.6 {a missing pending list fails} -body {
    pending report.json absent.pending
} -match glob -result {1 {gorvik pending: pending list */absent.pending is missing or unreadable}}

refused pending-4.7 {a key with an empty item} {
    gorvik::pending::rows {busdrv:spec: the layout is missing} test
} {test line 1: 'busdrv:spec:' is not NAME:CHECK or NAME:CHECK:ITEM}

refused pending-4.8 {a report whose check holds an item without a status} {
    gorvik::pending::report [written nostatus.json {{"name": "busdrv", "checks": {"spec": {"items": [{"name": "gain"}]}}}}]
} {signoff report * check spec holds an item without a name or status}

refused pending-4.9 {a report whose checks are a list} {
    gorvik::pending::report [written listed.json {{"name": "busdrv", "checks": [1, 2, 3]}}]
} {signoff report * has no name or no checks}

# THE PROJECT'S OWN LIST
# The report of the last signoff run in make test, which runs this file
# after signoff; a missing report fails
test pending-5.1 {no row of signoff/pending covers an item that passes in build/signoff/busdrv/report.json} -body {
    set code [catch {exec tclsh [file join $root bin gorvik] pending 2>@1} output]
    list $code [unexited $output]
} -match glob -result {0 {pending: none of the * rows of busdrv in */signoff/pending covers a passing item}}

file delete -force $scratch
cleanupTests
