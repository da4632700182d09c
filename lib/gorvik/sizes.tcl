namespace eval gorvik::sizes {
    namespace export read check

    # Smallest drawable value of each parameter, from the kit's device rules
    variable rules {
        pair_unit {w {real 0.42} l {real 0.15} fingers {even 2}}
        mim_unit  {w {real 2.0 30.0} l {real 2.0 30.0}}
    }
}

# READ A SIZES FILE
# The file is a Tcl dict of cell name to parameter dict, with # comment lines.
# It is parsed as data and never evaluated, so a stray command cannot run.
proc gorvik::sizes::read {path} {
    set body [gorvik::uncomment [gorvik::readfile $path "sizes file"]]
    if {[catch {dict size $body}] || ![string is list $body]} {
        error "sizes file $path is not a dict of cell names to parameter dicts"
    }
    dict for {cell parameters} $body {
        if {[catch {dict size $parameters}]} {
            error "sizes file $path: entry $cell is not a parameter dict"
        }
    }
    return $body
}

# CHECK ONE CELL
# Returns the cell's parameter dict, or raises an error that names the file,
# the cell and the parameter.
proc gorvik::sizes::check {sizes cell {source sizes}} {
    variable rules
    if {![dict exists $rules $cell]} {
        error "$source: no size rules for cell $cell"
    }
    if {![dict exists $sizes $cell]} {
        error "$source: cell $cell has no entry"
    }
    set given [dict get $sizes $cell]
    dict for {name rule} [dict get $rules $cell] {
        if {![dict exists $given $name]} {
            error "$source: $cell has no value for $name"
        }
        set value [dict get $given $name]
        lassign $rule kind least most
        switch -- $kind {
            real {
                if {![string is double -strict $value] || ![expr {$value == $value}]} {
                    error "$source: $cell $name = '$value' is not a number"
                }
            }
            even {
                if {![string is entier -strict $value]} {
                    error "$source: $cell $name = '$value' is not a whole number"
                }
                if {$value % 2 != 0} {
                    error "$source: $cell $name = $value is odd, so the unit would not end in source regions"
                }
            }
        }
        if {$value <= 0} {
            error "$source: $cell $name = $value must be positive"
        }
        if {$value < $least} {
            error "$source: $cell $name = $value is below the kit minimum $least"
        }
        if {$most ne "" && $value > $most} {
            error "$source: $cell $name = $value is above the kit maximum $most"
        }
    }
    foreach name [dict keys $given] {
        if {![dict exists [dict get $rules $cell] $name]} {
            error "$source: $cell has an unknown parameter $name"
        }
    }
    return $given
}
