namespace eval gorvik::selector {
    variable forms {thesis unsplit split}
}

# ROOTS
# Root of a rising function of x on (low, high), by the Illinois method on
# log x, which keeps the root bracketed. The function may return -Inf where
# x is below its domain; such a point is bisected.
proc gorvik::selector::root {function low high} {
    set below [{*}$function $low]
    set above [{*}$function $high]
    if {!($below < 0) || !($above > 0)} {
        error "no root between [format %.4g $low] and [format %.4g $high]: [format %.4g $below] and [format %.4g $above]"
    }
    set a [expr {log($low)}]
    set b [expr {log($high)}]
    set side 0
    for {set step 0} {$step < 300 && $b - $a > 1e-13} {incr step} {
        if {$below == -Inf} {
            set c [expr {($a + $b) / 2.0}]
        } else {
            set c [expr {$a - $below * ($b - $a) / ($above - $below)}]
            if {!($c > $a && $c < $b)} {
                set c [expr {($a + $b) / 2.0}]
            }
        }
        set value [{*}$function [expr {exp($c)}]]
        if {$value < 0} {
            set a $c
            set below $value
            if {$side == -1} {
                set above [expr {$above / 2.0}]
            }
            set side -1
        } elseif {$value > 0} {
            set b $c
            set above $value
            if {$side == 1} {
                set below [expr {$below / 2.0}]
            }
            set side 1
        } else {
            return [expr {exp($c)}]
        }
    }
    expr {exp(($a + $b) / 2.0)}
}

# Level a of the stack whose lower device shares its gate with the diode at
# level lower and whose upper device shares its gate with the diode at level
# upper: f(upper) + f(lower - a) = f(lower) + f(a), 0 < a < lower
proc gorvik::selector::stack {upper lower} {
    set f gorvik::acm::f
    set shift [expr {[$f $lower] - [$f $upper]}]
    set low 0.0
    set high [expr {double($lower)}]
    set a [expr {$high / 2.0}]

    # Newton steps on u = ln(a / (lower - a)) inside the bracket, a
    # bisection where a step leaves it; the residual falls from +Inf at 0
    # to -Inf at lower
    for {set step 0} {$step < 200 && $high - $low > 1e-15 * $lower} {incr step} {
        if {[catch {expr {[$f [expr {$lower - $a}]] - [$f $a] - $shift}} residual]} {
            set residual [expr {$a < $lower / 2.0 ? Inf : -Inf}]
        }
        if {$residual > 0} {
            set low $a
        } else {
            set high $a
        }
        if {[catch {
                set rest [expr {$lower - $a}]
                set u [expr {log($a / $rest) + $residual * $lower / ($a * $rest * ([slope $rest] + [slope $a]))}]
                expr {$lower / (1.0 + exp(-$u))}
            } next] || !($next > $low && $next < $high)} {
            set next [expr {($low + $high) / 2.0}]
        }
        if {abs($next - $a) <= 1e-15 * $lower} {
            return $next
        }
        set a $next
    }
    return $a
}

# df/di: f = s + ln s with s = sqrt(1 + i) - 1
proc gorvik::selector::slope {i} {
    set root [expr {sqrt(1.0 + $i)}]
    expr {(1.0 + 1.0 / ($root - 1.0)) / (2.0 * $root)}
}

# RELATIONS
# Each form's output less its reference, rising in ip and in; -Inf where in
# lies below the form's domain
proc gorvik::selector::residual {form ib ip in} {
    set f gorvik::acm::f
    switch -- $form {
        thesis {
            expr {[$f $ip] + [$f $in] - [$f $ib] - [$f [expr {$in + $ib}]]}
        }
        unsplit {
            if {$in <= $ib} {
                return -Inf
            }
            expr {[$f $ip] + [$f [expr {$in - $ib}]] - [$f $in] - [$f $ib]}
        }
        split {
            expr {[stack $ip $in] + [stack $in $ip] - $ib}
        }
        default {
            error "unknown selector form '$form', known: [join $gorvik::selector::forms {, }]"
        }
    }
}

# Level of each sense diode at rest, where ip = in
proc gorvik::selector::rest {form ib} {
    gorvik::acm::positive "reference level" $ib
    switch -- $form {
        thesis {
            root [list apply {{ib q} {gorvik::selector::residual thesis $ib $q $q}} $ib] \
                [expr {1e-9 * $ib}] [expr {1e3 * $ib + 1e3}]
        }
        unsplit {
            expr {2.0 * $ib}
        }
        split {
            expr {double($ib)}
        }
        default {
            error "unknown selector form '$form', known: [join $gorvik::selector::forms {, }]"
        }
    }
}

# Level of the idle sense when the other carries the idle level plus extra
proc gorvik::selector::idle {form ib extra side} {
    set function [list apply {{form ib extra side x} {
        set busy [expr {$x + $extra}]
        if {$side eq "sink"} {
            gorvik::selector::residual $form $ib $x $busy
        } else {
            gorvik::selector::residual $form $ib $busy $x
        }
    }} $form $ib $extra $side]
    set high [expr {10.0 * ($ib + $extra) + 1.0}]
    while {!([{*}$function $high] > 0)} {
        set high [expr {10.0 * $high}]
        if {$high > 1e12} {
            error "the $form selector has no idle level at extra $extra"
        }
    }
    root $function [expr {1e-12 * $high}] $high
}

# Idle current of each output device when the output sinks and sources iout,
# for an output stage at quiescent current iq whose senses sit at the rest
# level of the form with reference level ib
proc gorvik::selector::predict {form ib iq iout} {
    gorvik::acm::positive "reference level" $ib
    gorvik::acm::positive "quiescent current" $iq
    if {![string is double -strict $iout] || $iout < 0 || $iout == Inf} {
        error "output current = '$iout' must be a number of zero or more"
    }
    set rest [rest $form $ib]
    set extra [expr {$iout / $iq * $rest}]
    set result [dict create rest $rest]
    foreach side {sink source} {
        set current [expr {[idle $form $ib $extra $side] / $rest * $iq}]
        dict set result $side $current
        dict set result ${side}_ratio [expr {$current / $iq}]
    }
    return $result
}

proc gorvik::cmd::selector args {
    set options [gorvik::options {ib {} iq {} iout {}} $args {ib iq iout}]
    set lines {}
    foreach form $gorvik::selector::forms {
        set figures [gorvik::selector::predict $form {*}[lmap key {ib iq iout} {dict get $options $key}]]
        lappend lines "${form}_rest_level = [format %.5g [dict get $figures rest]]"
        foreach side {sink source} {
            lappend lines "${form}_${side}_idle = [format %.5g [dict get $figures $side]]" \
                "${form}_${side}_ratio = [format %.4f [dict get $figures ${side}_ratio]]"
        }
    }
    puts [join $lines \n]
}

# CELL
# Sizes of the selector cell from the output targets: MN is sense fingers of
# the output nfet unit over one in its sense MSN, MP is mirror fingers over
# one in MD, and MI carries MD's current in sense/mirror fingers over one in
# its sense MSI, so both senses carry IQ/sense at rest. The split relation's
# rest level is its reference level, so the stacks' reference current is the
# sense current at rest.
proc gorvik::selector::sizes {targets} {
    set output [dict get $targets output]
    set quiescent [dict get $output quiescent]
    set sense [dict get $output sense]
    set mirror [dict get $output mirror]
    gorvik::acm::positive "quiescent current" $quiescent
    foreach {name value} [list "sense ratio" $sense "output mirror ratio" $mirror] {
        if {![string is entier -strict $value] || $value < 1} {
            error "$name = '$value' must be a whole number of 1 or more"
        }
    }
    if {$sense % $mirror} {
        error "sense ratio $sense is not a multiple of the output mirror ratio $mirror, so MI cannot be whole fingers"
    }
    set sensecurrent [expr {double($quiescent) / $sense}]
    dict create quiescent $quiescent sense $sense mirror $mirror \
        inverter [expr {$sense / $mirror}] \
        nfet [dict get $output nfet] pfet [dict get $output pfet] \
        unit [dict get $targets selector] \
        sensecurrent $sensecurrent reference [expr {$sensecurrent / [rest split 1.0]}]
}

# The selector's devices as instance, drain, gate, source, bulk and size:
# the pfet diodes M4 (IN's copy) and M3 (IP's copy), the unsplit stack M1
# over M2 or the split stacks M1A over M2A and M1B over M2B into so, and the
# nfet diode SEL. Every node name but the rails takes the suffix.
proc gorvik::selector::core {form unit {suffix ""}} {
    set sp [list pfet_01v8 {*}$unit 1]
    set sn [list nfet_01v8 {*}$unit 1]
    foreach node {dn dp xa xb so sel} {
        set $node $node$suffix
    }
    set devices [list m4$suffix $dn $dn vdd vdd $sp m3$suffix $dp $dp vdd vdd $sp]
    switch -- $form {
        split {
            lappend devices m1a$suffix $xa $dn vdd vdd $sp m2a$suffix $so $dp $xa vdd $sp \
                m1b$suffix $xb $dp vdd vdd $sp m2b$suffix $so $dn $xb vdd $sp
        }
        unsplit {
            lappend devices m1$suffix $xa $dn vdd vdd $sp m2$suffix $so $dp $xa vdd $sp
        }
        default {
            error "no selector circuit of form '$form', known: split, unsplit"
        }
    }
    lappend devices msel$suffix $sel $sel vss vss $sn
}

# MN and MP with their sources on vsso and vddo, the phase inverter MI and
# MD, the senses MSN and MSI, and the split selector
proc gorvik::selector::cell {sizes} {
    set n [list nfet_01v8 {*}[dict values [dict get $sizes nfet]]]
    set p [list pfet_01v8 {*}[dict values [dict get $sizes pfet]]]
    set lines [list \
        "* Generated by bin/gorvik cells (lib/gorvik/selector.tcl) from spec/busdrv.tcl; not edited by hand." \
        "* Split minimum-current selector with its senses and an output pair: sense [dict get $sizes sense], mirror [dict get $sizes mirror], reference [format %.4g [dict get $sizes reference]] A." \
        "" ".subckt selector vdd vss vddo vsso x y out so sel"]
    foreach {instance drain gate source bulk size} [list \
            mn out y vsso vss [list {*}$n [dict get $sizes sense]] \
            mp out g vddo vdd [list {*}$p [dict get $sizes mirror]] \
            mi g x vss vss [list {*}$n [dict get $sizes inverter]] \
            md g g vdd vdd [list {*}$p 1] \
            msn dn y vss vss [list {*}$n 1] \
            msi dp x vss vss [list {*}$n 1] \
            {*}[core split [dict values [dict get $sizes unit]]]] {
        lappend lines {*}[gorvik::cells::instances $instance $drain $gate $source $bulk {*}$size]
    }
    lappend lines ".ends"
    join $lines \n
}

# The prediction at a corner: the diodes' source-side level at rest is the
# reference level, and the idle current at full sink and full source follows
# from the split relation at that level
proc gorvik::selector::expect {table sizes corner full} {
    set ib [dict get [scale $table $sizes $corner] ib]
    dict merge [dict create ib $ib] [predict split $ib [dict get $sizes quiescent] $full]
}

# The source-side level ib of the selector's pfet diodes at the sense
# current at rest, and the current a unit of level stands for there
proc gorvik::selector::scale {table sizes corner} {
    lassign [dict values [dict get $sizes unit]] length width
    set entry [gorvik::acm::entry $table pfet_01v8 $length $width $corner]
    set current [dict get $sizes sensecurrent]
    set level [expr {$current / [gorvik::acm::specific $entry $length $width]}]
    set ib [gorvik::acm::sidelevel [dict get $entry n] [dict get $entry nb] $level \
        [gorvik::acm::phit [dict get $table corners $corner temp]]]
    dict create level $level ib $ib current [expr {$current / $ib}]
}

# The corner of a dict of corner to figure whose figure is least; equal
# figures keep the first
proc gorvik::selector::least {figures} {
    gorvik::size::least $figures least
}

# The stacks' level for given diode levels: the reference level at which
# the form's residual is zero
proc gorvik::selector::output {form ip in} {
    gorvik::acm::positive "level ip" $ip
    gorvik::acm::positive "level in" $in
    if {$form eq "split"} {
        return [expr {[stack $ip $in] + [stack $in $ip]}]
    }
    set function [list apply {{form ip in x} {
        expr {-[gorvik::selector::residual $form $x $ip $in]}
    }} $form $ip $in]
    set high [expr {$form eq "unsplit" ? $in * (1.0 - 1e-12) : 1e3 * ($ip + $in)}]
    root $function [expr {1e-12 * $high}] $high
}
