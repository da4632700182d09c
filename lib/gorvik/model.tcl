namespace eval gorvik::model {
    variable singular 1e-13              ;# a pivot this small against the largest entry is a singular matrix
    variable iterations 60               ;# QR steps an eigenvalue at most
    variable visible 0.5                 ;# share of the response at its own frequency that makes a pole visible
}

# COMPLEX NUMBERS
# A complex number is a list {re im}; integer parts divide as reals
proc gorvik::model::csum {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}

proc gorvik::model::cdifference {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}

proc gorvik::model::cproduct {a b} {
    lassign $a p q
    lassign $b r s
    list [expr {$p * $r - $q * $s}] [expr {$p * $s + $q * $r}]
}

proc gorvik::model::cquotient {a b} {
    lassign $a p q
    lassign $b r s
    set d [expr {double($r * $r + $s * $s)}]
    if {$d == 0} {
        error "division by a complex zero"
    }
    list [expr {($p * $r + $q * $s) / $d}] [expr {($q * $r - $p * $s) / $d}]
}

proc gorvik::model::cabs {a} {
    expr {hypot([lindex $a 0], [lindex $a 1])}
}

# Phase in degrees
proc gorvik::model::cphase {a} {
    expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}
}

# LINEAR SOLVE
# Solves A x = b for a square complex matrix (a list of rows of {re im})
# by elimination with partial pivoting. A pivot under the singular share of
# the largest entry refuses the matrix; tolerance 0 refuses only an exact
# zero, as inverse iteration needs.
proc gorvik::model::solve {matrix vector {tolerance {}}} {
    variable singular
    if {$tolerance eq ""} {
        set tolerance $singular
    }
    set n [llength $matrix]
    if {$n == 0 || [llength $vector] != $n} {
        error "the matrix has $n rows and the vector [llength $vector] entries"
    }
    set largest 0.0
    for {set i 0} {$i < $n} {incr i} {
        set row [lindex $matrix $i]
        if {[llength $row] != $n} {
            error "row $i of the matrix has [llength $row] entries, not $n"
        }
        for {set j 0} {$j < $n} {incr j} {
            lassign [lindex $row $j] re im
            if {[llength [lindex $row $j]] != 2 || ![string is double -strict $re] || ![string is double -strict $im]
                    || $re != $re || $im != $im || abs($re) == Inf || abs($im) == Inf} {
                error "entry ($i, $j) of the matrix is '[lindex $row $j]', not a complex number"
            }
            set a($i,$j) [list $re $im]
            set largest [expr {max($largest, hypot($re, $im))}]
        }
        lassign [lindex $vector $i] re im
        if {[llength [lindex $vector $i]] != 2 || ![string is double -strict $re] || ![string is double -strict $im]} {
            error "entry $i of the vector is '[lindex $vector $i]', not a complex number"
        }
        set b($i) [list $re $im]
    }
    if {$largest == 0} {
        error "the matrix is singular: every entry is zero"
    }
    for {set k 0} {$k < $n} {incr k} {
        set pivot $k
        set size [cabs $a($k,$k)]
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[cabs $a($i,$k)] > $size} {
                set size [cabs $a($i,$k)]
                set pivot $i
            }
        }
        if {$size == 0 || $size <= $tolerance * $largest} {
            error "the matrix is singular at column $k (pivot [format %.3g $size] against [format %.3g $largest])"
        }
        if {$pivot != $k} {
            for {set j $k} {$j < $n} {incr j} {
                set t $a($k,$j)
                set a($k,$j) $a($pivot,$j)
                set a($pivot,$j) $t
            }
            set t $b($k)
            set b($k) $b($pivot)
            set b($pivot) $t
        }
        for {set i [expr {$k + 1}]} {$i < $n} {incr i} {
            if {[lindex $a($i,$k) 0] == 0 && [lindex $a($i,$k) 1] == 0} continue
            set factor [cquotient $a($i,$k) $a($k,$k)]
            for {set j [expr {$k + 1}]} {$j < $n} {incr j} {
                set a($i,$j) [cdifference $a($i,$j) [cproduct $factor $a($k,$j)]]
            }
            set b($i) [cdifference $b($i) [cproduct $factor $b($k)]]
        }
    }
    for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
        set sum $b($i)
        for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
            set sum [cdifference $sum [cproduct $a($i,$j) $x($j)]]
        }
        set x($i) [cquotient $sum $a($i,$i)]
    }
    set result {}
    for {set i 0} {$i < $n} {incr i} {
        lappend result $x($i)
    }
    return $result
}

# EIGENVALUES
# Of a real square matrix (a list of rows): balanced, reduced to Hessenberg
# form by elimination and solved by the shifted QR method (Numerical
# Recipes, balanc, elmhes and hqr). Returns {re im} pairs in the order found.
proc gorvik::model::eigenvalues {matrix} {
    variable iterations
    set n [llength $matrix]
    if {$n == 0} {
        error "the matrix is empty"
    }
    for {set i 1} {$i <= $n} {incr i} {
        set row [lindex $matrix $i-1]
        if {[llength $row] != $n} {
            error "row [expr {$i - 1}] of the matrix has [llength $row] entries, not $n"
        }
        for {set j 1} {$j <= $n} {incr j} {
            set value [lindex $row $j-1]
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "entry ([expr {$i - 1}], [expr {$j - 1}]) of the matrix is '$value', not a number"
            }
            set a($i,$j) [expr {double($value)}]
        }
    }

    # BALANCE
    set radix 2.0
    set done 0
    while {!$done} {
        set done 1
        for {set i 1} {$i <= $n} {incr i} {
            set r 0.0
            set c 0.0
            for {set j 1} {$j <= $n} {incr j} {
                if {$j != $i} {
                    set c [expr {$c + abs($a($j,$i))}]
                    set r [expr {$r + abs($a($i,$j))}]
                }
            }
            if {$c != 0 && $r != 0} {
                set g [expr {$r / $radix}]
                set f 1.0
                set s [expr {$c + $r}]
                while {$c < $g} {
                    set f [expr {$f * $radix}]
                    set c [expr {$c * $radix * $radix}]
                }
                set g [expr {$r * $radix}]
                while {$c > $g} {
                    set f [expr {$f / $radix}]
                    set c [expr {$c / ($radix * $radix)}]
                }
                if {($c + $r) / $f < 0.95 * $s} {
                    set done 0
                    set g [expr {1.0 / $f}]
                    for {set j 1} {$j <= $n} {incr j} {
                        set a($i,$j) [expr {$a($i,$j) * $g}]
                        set a($j,$i) [expr {$a($j,$i) * $f}]
                    }
                }
            }
        }
    }

    # HESSENBERG FORM
    for {set m 2} {$m < $n} {incr m} {
        set x 0.0
        set i $m
        for {set j $m} {$j <= $n} {incr j} {
            if {abs($a($j,[expr {$m - 1}])) > abs($x)} {
                set x $a($j,[expr {$m - 1}])
                set i $j
            }
        }
        if {$i != $m} {
            for {set j [expr {$m - 1}]} {$j <= $n} {incr j} {
                set t $a($i,$j)
                set a($i,$j) $a($m,$j)
                set a($m,$j) $t
            }
            for {set j 1} {$j <= $n} {incr j} {
                set t $a($j,$i)
                set a($j,$i) $a($j,$m)
                set a($j,$m) $t
            }
        }
        if {$x != 0} {
            for {set i [expr {$m + 1}]} {$i <= $n} {incr i} {
                set y $a($i,[expr {$m - 1}])
                if {$y != 0} {
                    set y [expr {$y / $x}]
                    set a($i,[expr {$m - 1}]) $y
                    for {set j $m} {$j <= $n} {incr j} {
                        set a($i,$j) [expr {$a($i,$j) - $y * $a($m,$j)}]
                    }
                    for {set j 1} {$j <= $n} {incr j} {
                        set a($j,$m) [expr {$a($j,$m) + $y * $a($j,$i)}]
                    }
                }
            }
        }
    }
    for {set i 3} {$i <= $n} {incr i} {
        for {set j 1} {$j <= $i - 2} {incr j} {
            set a($i,$j) 0.0
        }
    }

    # SHIFTED QR
    set norm 0.0
    for {set i 1} {$i <= $n} {incr i} {
        for {set j [expr {max($i - 1, 1)}]} {$j <= $n} {incr j} {
            set norm [expr {$norm + abs($a($i,$j))}]
        }
    }
    set nn $n
    set t 0.0
    while {$nn >= 1} {
        set its 0
        while 1 {
            for {set l $nn} {$l >= 2} {incr l -1} {
                set s [expr {abs($a([expr {$l - 1}],[expr {$l - 1}])) + abs($a($l,$l))}]
                if {$s == 0} {
                    set s $norm
                }
                if {abs($a($l,[expr {$l - 1}])) + $s == $s} {
                    set a($l,[expr {$l - 1}]) 0.0
                    break
                }
            }
            set x $a($nn,$nn)
            if {$l == $nn} {
                set wr($nn) [expr {$x + $t}]
                set wi($nn) 0.0
                incr nn -1
                break
            }
            set y $a([expr {$nn - 1}],[expr {$nn - 1}])
            set w [expr {$a($nn,[expr {$nn - 1}]) * $a([expr {$nn - 1}],$nn)}]
            if {$l == $nn - 1} {
                set p [expr {0.5 * ($y - $x)}]
                set q [expr {$p * $p + $w}]
                set z [expr {sqrt(abs($q))}]
                set x [expr {$x + $t}]
                if {$q >= 0} {
                    set z [expr {$p + ($p >= 0 ? $z : -$z)}]
                    set wr([expr {$nn - 1}]) [expr {$x + $z}]
                    set wr($nn) [expr {$z != 0 ? $x - $w / $z : $x + $z}]
                    set wi([expr {$nn - 1}]) 0.0
                    set wi($nn) 0.0
                } else {
                    set wr([expr {$nn - 1}]) [expr {$x + $p}]
                    set wr($nn) [expr {$x + $p}]
                    set wi([expr {$nn - 1}]) [expr {-$z}]
                    set wi($nn) $z
                }
                incr nn -2
                break
            }
            if {$its >= $iterations} {
                error "the QR method found no eigenvalue in $iterations steps"
            }
            if {$its == 10 || $its == 20 || $its == 40} {
                set t [expr {$t + $x}]
                for {set i 1} {$i <= $nn} {incr i} {
                    set a($i,$i) [expr {$a($i,$i) - $x}]
                }
                set s [expr {abs($a($nn,[expr {$nn - 1}])) + abs($a([expr {$nn - 1}],[expr {$nn - 2}]))}]
                set x [expr {0.75 * $s}]
                set y $x
                set w [expr {-0.4375 * $s * $s}]
            }
            incr its
            for {set m [expr {$nn - 2}]} {$m >= $l} {incr m -1} {
                set z $a($m,$m)
                set r [expr {$x - $z}]
                set s [expr {$y - $z}]
                set p [expr {($r * $s - $w) / $a([expr {$m + 1}],$m) + $a($m,[expr {$m + 1}])}]
                set q [expr {$a([expr {$m + 1}],[expr {$m + 1}]) - $z - $r - $s}]
                set r $a([expr {$m + 2}],[expr {$m + 1}])
                set s [expr {abs($p) + abs($q) + abs($r)}]
                set p [expr {$p / $s}]
                set q [expr {$q / $s}]
                set r [expr {$r / $s}]
                if {$m == $l} break
                set u [expr {abs($a($m,[expr {$m - 1}])) * (abs($q) + abs($r))}]
                set v [expr {abs($p) * (abs($a([expr {$m - 1}],[expr {$m - 1}])) + abs($z) + abs($a([expr {$m + 1}],[expr {$m + 1}])))}]
                if {$u + $v == $v} break
            }
            for {set i [expr {$m + 2}]} {$i <= $nn} {incr i} {
                set a($i,[expr {$i - 2}]) 0.0
                if {$i != $m + 2} {
                    set a($i,[expr {$i - 3}]) 0.0
                }
            }
            for {set k $m} {$k <= $nn - 1} {incr k} {
                if {$k != $m} {
                    set p $a($k,[expr {$k - 1}])
                    set q $a([expr {$k + 1}],[expr {$k - 1}])
                    set r 0.0
                    if {$k != $nn - 1} {
                        set r $a([expr {$k + 2}],[expr {$k - 1}])
                    }
                    set x [expr {abs($p) + abs($q) + abs($r)}]
                    if {$x != 0} {
                        set p [expr {$p / $x}]
                        set q [expr {$q / $x}]
                        set r [expr {$r / $x}]
                    }
                }
                set s [expr {sqrt($p * $p + $q * $q + $r * $r)}]
                if {$p < 0} {
                    set s [expr {-$s}]
                }
                if {$s != 0} {
                    if {$k == $m} {
                        if {$l != $m} {
                            set a($k,[expr {$k - 1}]) [expr {-$a($k,[expr {$k - 1}])}]
                        }
                    } else {
                        set a($k,[expr {$k - 1}]) [expr {-$s * $x}]
                    }
                    set p [expr {$p + $s}]
                    set x [expr {$p / $s}]
                    set y [expr {$q / $s}]
                    set z [expr {$r / $s}]
                    set q [expr {$q / $p}]
                    set r [expr {$r / $p}]
                    for {set j $k} {$j <= $nn} {incr j} {
                        set p [expr {$a($k,$j) + $q * $a([expr {$k + 1}],$j)}]
                        if {$k != $nn - 1} {
                            set p [expr {$p + $r * $a([expr {$k + 2}],$j)}]
                            set a([expr {$k + 2}],$j) [expr {$a([expr {$k + 2}],$j) - $p * $z}]
                        }
                        set a([expr {$k + 1}],$j) [expr {$a([expr {$k + 1}],$j) - $p * $y}]
                        set a($k,$j) [expr {$a($k,$j) - $p * $x}]
                    }
                    set last [expr {min($nn, $k + 3)}]
                    for {set i $l} {$i <= $last} {incr i} {
                        set p [expr {$x * $a($i,$k) + $y * $a($i,[expr {$k + 1}])}]
                        if {$k != $nn - 1} {
                            set p [expr {$p + $z * $a($i,[expr {$k + 2}])}]
                            set a($i,[expr {$k + 2}]) [expr {$a($i,[expr {$k + 2}]) - $p * $r}]
                        }
                        set a($i,[expr {$k + 1}]) [expr {$a($i,[expr {$k + 1}]) - $p * $q}]
                        set a($i,$k) [expr {$a($i,$k) - $p}]
                    }
                }
            }
        }
    }
    set result {}
    for {set i 1} {$i <= $n} {incr i} {
        lappend result [list $wr($i) $wi($i)]
    }
    return $result
}

# Eigenvector of a real matrix at an eigenvalue by two steps of inverse
# iteration with the shift moved off the eigenvalue by a part in 1e9
proc gorvik::model::eigenvector {matrix value} {
    set n [llength $matrix]
    set shift [cproduct $value {1.000000001 0.0}]
    if {[cabs $value] == 0} {
        set shift {1e-12 0.0}
    }
    set shifted {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set entry [list [lindex $matrix $i $j] 0.0]
            if {$i == $j} {
                set entry [cdifference $entry $shift]
            }
            lappend row $entry
        }
        lappend shifted $row
    }
    set v [lrepeat $n {1.0 0.0}]
    for {set step 0} {$step < 2} {incr step} {
        set v [solve $shifted $v 0]
        set largest 0.0
        foreach entry $v {
            set largest [expr {max($largest, [cabs $entry])}]
        }
        set v [lmap entry $v {list [expr {[lindex $entry 0] / $largest}] [expr {[lindex $entry 1] / $largest}]}]
    }
    return $v
}

proc gorvik::model::transpose {matrix} {
    set n [llength $matrix]
    set result {}
    for {set j 0} {$j < $n} {incr j} {
        lappend result [lmap row $matrix {lindex $row $j}]
    }
    return $result
}

# NETWORK
# A small-signal network: its unknown nodes in order, the conductance and
# capacitance matrices G and C as dicts keyed {row column}, and its inputs,
# each a name to dicts of G and C columns keyed by row. A current leaving a
# node is positive. Ground is 0; an alias maps a name onto another node,
# onto 0 or onto an input.
proc gorvik::model::network {nodes inputs {aliases {}}} {
    if {![llength $nodes]} {
        error "a network needs at least one node"
    }
    if {[llength [lsort -unique $nodes]] != [llength $nodes]} {
        error "the nodes [join $nodes {, }] hold a name twice"
    }
    set columns {}
    foreach input $inputs {
        if {$input in $nodes} {
            error "input $input is also a node"
        }
        dict set columns $input [dict create g {} c {}]
    }
    dict create nodes $nodes g {} c {} inputs $columns aliases $aliases
}

# The node or input a name stands for: {node INDEX}, {input NAME} or {ground}
proc gorvik::model::where {network name} {
    set aliases [dict get $network aliases]
    set seen {}
    while {[dict exists $aliases $name]} {
        if {$name in $seen} {
            error "the aliases of $name form a loop"
        }
        lappend seen $name
        set name [dict get $aliases $name]
    }
    if {$name eq "0"} {
        return ground
    }
    set index [lsearch -exact [dict get $network nodes] $name]
    if {$index >= 0} {
        return [list node $index]
    }
    if {[dict exists $network inputs $name]} {
        return [list input $name]
    }
    error "the network has no node, input or alias $name"
}

# Adds value to the entry of matrix kind (g or c) at the row of node a and
# the column of node b; a column on an input goes to that input's column, a
# row on ground or an input is dropped
proc gorvik::model::entry {network kind a b value} {
    set row [where $network $a]
    if {[lindex $row 0] ne "node"} {
        return $network
    }
    set r [lindex $row 1]
    set column [where $network $b]
    switch -- [lindex $column 0] {
        ground {}
        node {
            set key [list $r [lindex $column 1]]
            set old [expr {[dict exists $network $kind $key] ? [dict get $network $kind $key] : 0.0}]
            dict set network $kind $key [expr {$old + $value}]
        }
        input {
            set name [lindex $column 1]
            set old [expr {[dict exists $network inputs $name $kind $r] ? [dict get $network inputs $name $kind $r] : 0.0}]
            dict set network inputs $name $kind $r [expr {$old - $value}]
        }
    }
    return $network
}

# A two-terminal admittance of kind g or c between a and b
proc gorvik::model::branch {network kind a b value} {
    foreach {row column sign} [list $a $a 1 $a $b -1 $b $b 1 $b $a -1] {
        set network [entry $network $kind $row $column [expr {$sign * $value}]]
    }
    return $network
}

# A current gm (v(c) - v(d)) that leaves node p and enters node q, of
# kind g, or of kind c for a current s C (v(c) - v(d))
proc gorvik::model::source {network kind p q c d value} {
    foreach {row column sign} [list $p $c 1 $p $d -1 $q $c -1 $q $d 1] {
        set network [entry $network $kind $row $column [expr {$sign * $value}]]
    }
    return $network
}

# A transistor in the ACM's terminal form: the drain current, positive
# into the drain, is gm v(g,b) - gms v(s,b) + gds v(d,b). A device with a
# charge matrix draws s C(j,k) v(k) into each terminal j from it, with its
# overlaps gate to drain and source and its junctions drain and source to
# bulk beside; a device without one has capacitors gate to source, drain
# and bulk, drain and source to bulk.
proc gorvik::model::transistor {network d g s b figures} {
    dict with figures {}
    set network [source $network g $d $s $g $b $gm]
    set network [source $network g $d $s $b $s $gms]
    set network [source $network g $d $s $d $b $gds]
    if {![dict exists $figures charge]} {
        foreach {x y name} [list $g $s cgs $g $d cgd $g $b cgb $d $b cdb $s $b csb] {
            set network [branch $network c $x $y [dict get $figures $name]]
        }
        return $network
    }
    set terminal [dict create g $g d $d s $s b $b]
    dict for {j row} $charge {
        dict for {k value} $row {
            set network [entry $network c [dict get $terminal $j] [dict get $terminal $k] $value]
        }
    }
    foreach {x y value} [list $g $d $overlap $g $s $overlap $d $b $cdb $s $b $csb] {
        set network [branch $network c $x $y $value]
    }
    return $network
}

# Dense G and C matrices of a network
proc gorvik::model::matrices {network} {
    set n [llength [dict get $network nodes]]
    set result {}
    foreach kind {g c} {
        set rows {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                lappend row [expr {[dict exists $network $kind [list $i $j]] ? [dict get $network $kind [list $i $j]] : 0.0}]
            }
            lappend rows $row
        }
        dict set result $kind $rows
    }
    return $result
}

# RESPONSE
# Node voltages at frequency f (Hz) for a dict of input name to amplitude
proc gorvik::model::response {network drive f} {
    set w [expr {2.0 * acos(-1) * $f}]
    set n [llength [dict get $network nodes]]
    lassign [dict values [matrices $network]] g c
    set matrix {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            lappend row [list [lindex $g $i $j] [expr {$w * [lindex $c $i $j]}]]
        }
        lappend matrix $row
    }
    set vector [lrepeat $n {0.0 0.0}]
    dict for {name amplitude} $drive {
        if {![dict exists $network inputs $name]} {
            error "the network has no input $name"
        }
        foreach kind {g c} scale [list 1.0 $w] {
            dict for {row value} [dict get $network inputs $name $kind] {
                set term [expr {$kind eq "g" ? [list [expr {$value * $amplitude}] 0.0] : [list 0.0 [expr {$scale * $value * $amplitude}]]}]
                lset vector $row [csum [lindex $vector $row] $term]
            }
        }
    }
    set x [solve $matrix $vector]
    set result {}
    foreach name [dict get $network nodes] value $x {
        dict set result $name $value
    }
    return $result
}

# One node's voltage at f for a drive
proc gorvik::model::transfer {network drive node f} {
    dict get [response $network $drive $f] $node
}

# POLES
# The natural frequencies of a network: the eigenvalues of -C^-1 G, each
# with the node that takes the largest share of it (the product of its
# right and left eigenvectors) and its residue in the transfer from drive to
# node. A node without capacitance leaves C singular and is refused.
# Returns dicts of pole (rad/s, {re im}), frequency (Hz), node, residue and
# weight, the share of the response at the pole's own frequency that its
# term carries, in the order found.
proc gorvik::model::poles {network drive output} {
    set nodes [dict get $network nodes]
    set n [llength $nodes]
    lassign [dict values [matrices $network]] g c
    set columns {}
    for {set j 0} {$j < $n} {incr j} {
        set unit [lrepeat $n {0.0 0.0}]
        lset unit $j {1.0 0.0}
        set complex [lmap row $c {lmap value $row {list $value 0.0}}]
        if {[catch {solve $complex $unit} column]} {
            error "the capacitance matrix is singular, so some node has no capacitance: $column"
        }
        lappend columns [lmap value $column {lindex $value 0}]
    }
    set inverse [transpose $columns]
    set m {}
    for {set i 0} {$i < $n} {incr i} {
        set row {}
        for {set j 0} {$j < $n} {incr j} {
            set sum 0.0
            for {set k 0} {$k < $n} {incr k} {
                set sum [expr {$sum - [lindex $inverse $i $k] * [lindex $g $k $j]}]
            }
            lappend row $sum
        }
        lappend m $row
    }

    # Input vector C^-1 b of the drive (its G part; the drive's C part
    # adds a direct term that does not move the poles) and the output row
    set b [lrepeat $n 0.0]
    dict for {name amplitude} $drive {
        dict for {row value} [dict get $network inputs $name g] {
            lset b $row [expr {[lindex $b $row] + $value * $amplitude}]
        }
    }
    set cb {}
    for {set i 0} {$i < $n} {incr i} {
        set sum 0.0
        for {set k 0} {$k < $n} {incr k} {
            set sum [expr {$sum + [lindex $inverse $i $k] * [lindex $b $k]}]
        }
        lappend cb $sum
    }
    set out [lsearch -exact $nodes $output]
    if {$out < 0} {
        error "the network has no node $output"
    }
    set mt [transpose $m]
    set result {}
    foreach value [eigenvalues $m] {
        set right [eigenvector $m $value]
        set left [eigenvector $mt $value]
        set shares {}
        set total 0.0
        foreach r $right l $left {
            set share [expr {[cabs $r] * [cabs $l]}]
            lappend shares $share
            set total [expr {$total + $share}]
        }
        set best 0
        for {set i 1} {$i < $n} {incr i} {
            if {[lindex $shares $i] > [lindex $shares $best]} {
                set best $i
            }
        }
        set wv {0.0 0.0}
        set wb {0.0 0.0}
        foreach r $right l $left x $cb {
            set wv [csum $wv [cproduct $l $r]]
            set wb [csum $wb [cproduct $l [list $x 0.0]]]
        }
        set residue [cquotient [cproduct [lindex $right $out] $wb] $wv]
        set omega [cabs $value]
        set frequency [expr {$omega / (2.0 * acos(-1))}]
        set weight 0.0
        if {$omega > 0} {
            set term [cabs [cquotient $residue [cdifference [list 0.0 $omega] $value]]]
            set whole [cabs [transfer $network $drive $output $frequency]]
            set weight [expr {$whole > 0 ? $term / $whole : 0.0}]
        }
        lappend result [dict create pole $value frequency $frequency node [lindex $nodes $best] \
            share [expr {$total > 0 ? [lindex $shares $best] / $total : 0.0}] residue $residue weight $weight]
    }
    return $result
}

# Poles in rising frequency; a complex pair keeps one entry, the one of
# positive imaginary part
proc gorvik::model::ordered {poles} {
    set kept [lmap pole $poles {expr {[lindex [dict get $pole pole] 1] < 0 ? [continue] : $pole}}]
    lsort -command {apply {{a b} {
        expr {[dict get $a frequency] < [dict get $b frequency] ? -1 : [dict get $a frequency] > [dict get $b frequency] ? 1 : 0}
    }}} $kept
}

# The ordered poles whose weight reaches the visible share: a pole with a
# zero close by (a doublet) carries little of the response and is left out
proc gorvik::model::visible {poles} {
    variable visible
    lmap pole [ordered $poles] {expr {[dict get $pole weight] >= $visible ? $pole : [continue]}}
}

# The visible pole nearest a frequency on a log scale
proc gorvik::model::nearest {poles frequency} {
    set pick {}
    foreach pole $poles {
        set distance [expr {abs(log([dict get $pole frequency] / $frequency))}]
        if {![llength $pick] || $distance < [lindex $pick 0]} {
            set pick [list $distance $pole]
        }
    }
    if {![llength $pick]} {
        error "no pole to pick the nearest of"
    }
    lindex $pick 1
}

# DEVICE CAPACITANCES
# The intrinsic charge matrix C(j,k) = dQj/dVk over g, d, s and b. In
# saturation it is the kit's own, BSIM4's matrix a finger from the table's
# charge step, taken between the step's levels in log level at the device's
# forward level (held at the first and last level outside them). The kit's
# C-V model puts far more charge under the gate in weak and moderate
# inversion than the ACM's levels imply, so the ACM does not set it. Out of
# saturation the ACM's own change from its saturated matrix to the one at
# the device's reverse level is added, which keeps every row and column
# summing to zero. The bulk's row and column close the sums. The reciprocal
# figures beside it are the gate's row (Cgs, Cgd and Cgb), the first two
# with the table's gate-drain overlap, and the table's drain junction a
# finger on drain and source alike. A table without the capacitance or
# charge step is refused.
proc gorvik::model::capacitances {table device corner n if ir} {
    set entry [gorvik::acm::entry $table [dict get $device device] [dict get $device length] [dict get $device width] $corner]
    foreach name {cgd cdb charge} {
        if {![dict exists $entry $name]} {
            error "the ACM table has no $name for [dict get $device device] L=[dict get $device length] W=[dict get $device width] at $corner; rebuild it with gorvik extract"
        }
    }
    set fingers [expr {[dict get $device fingers] * [gorvik::size::parallel $device]}]
    set count [expr {$fingers * [dict get $device chain]}]
    set cox [expr {$count * $::gorvik::size::cox * [dict get $device width] * [dict get $device length] * 1e-12}]
    set kit [kit [dict get $table charges] [dict get $entry charge] $if]
    set qs [expr {sqrt(1.0 + $if) - 1.0}]
    set own [charges $n $qs [expr {sqrt(1.0 + $ir) - 1.0}]]
    set saturated [charges $n $qs 0.0]
    set charge {}
    foreach j {g d s} {
        foreach k {g d s} {
            dict set charge $j $k [expr {$count * [dict get $kit $j $k] + $cox * ([dict get $own $j $k] - [dict get $saturated $j $k])}]
        }
    }
    set charge [closed $charge]
    set overlap [expr {$count * [dict get $entry cgd]}]
    set junction [expr {$fingers * [dict get $entry cdb]}]
    dict create cgs [expr {-[dict get $charge g s] + $overlap}] cgd [expr {-[dict get $charge g d] + $overlap}] \
        cgb [expr {-[dict get $charge g b]}] cdb $junction csb $junction overlap $overlap charge $charge
}

# The kit's matrix a finger at a forward level, from the table's rows at the
# charge step's levels (cgg cgd cgs cdg cdd cds csg csd css)
proc gorvik::model::kit {levels rows if} {
    if {[llength $levels] != [llength $rows] || [llength $levels] < 2} {
        error "the table's charge step has [llength $rows] rows for [llength $levels] levels"
    }
    set x [expr {log(min(max($if, [lindex $levels 0]), [lindex $levels end]))}]
    set i 1
    while {$i < [llength $levels] - 1 && $x > log([lindex $levels $i])} {
        incr i
    }
    set x0 [expr {log([lindex $levels $i-1])}]
    set t [expr {($x - $x0) / (log([lindex $levels $i]) - $x0)}]
    set result {}
    foreach name {gg gd gs dg dd ds sg sd ss} low [lindex $rows $i-1] high [lindex $rows $i] {
        if {![string is double -strict $low] || ![string is double -strict $high]} {
            error "the table's charge step holds '$low' and '$high' for c$name, not numbers"
        }
        dict set result [string index $name 0] [string index $name 1] [expr {$low + $t * ($high - $low)}]
    }
    return $result
}

# A matrix over g, d and s closed by the bulk's row and column, so that
# every row and column sums to zero
proc gorvik::model::closed {matrix} {
    foreach j {g d s} {
        dict set matrix $j b [expr {-[dict get $matrix $j g] - [dict get $matrix $j d] - [dict get $matrix $j s]}]
    }
    foreach k {g d s b} {
        dict set matrix b $k [expr {-[dict get $matrix g $k] - [dict get $matrix d $k] - [dict get $matrix s $k]}]
    }
    return $matrix
}

# THE ACM'S CHARGE MATRIX
# From the forward and reverse levels (qs, qd = sqrt(1 + i) - 1): the
# channel's charge q(x) follows q^2 + 2q, which falls linearly from source
# to drain, and the drain takes the share x/L of it (Ward and Dutton's
# partition). With d = qs + qd + 2, in units of Cox:
#   Cgs = 2 qs (qs + 2 qd + 3)/(3 d^2), Cgd with qs and qd swapped,
#   Ds = 4 qs (qs^2 + 3 qs qd + qd^2 + 5 qs + 5 qd + 5)/(15 d^3),
#   Dd = 2 qd (8 qs^2 + 9 qs qd + 3 qd^2 + 25 qs + 15 qd + 20)/(15 d^3),
# and C(j,k) over g, d, s:
#   gate    (n - 1)/n + (Cgs + Cgd)/n at g, -Cgd at d, -Cgs at s
#   drain   -(Ds + Dd) at g, n Dd at d, n Ds at s
#   source  Ds + Dd - Cgs - Cgd at g, n (Cgd - Dd) at d, n (Cgs - Ds) at s
# It is not symmetric: in saturation the drain's charge follows the gate
# and source while the gate's does not follow the drain, which delays a
# cascode from source to drain.
proc gorvik::model::charges {n qs qd} {
    set d [expr {$qs + $qd + 2.0}]
    set cgs [expr {2.0 * $qs * ($qs + 2.0 * $qd + 3.0) / (3.0 * $d * $d)}]
    set cgd [expr {2.0 * $qd * ($qd + 2.0 * $qs + 3.0) / (3.0 * $d * $d)}]
    set ds [expr {4.0 * $qs * ($qs * $qs + 3.0 * $qs * $qd + $qd * $qd + 5.0 * $qs + 5.0 * $qd + 5.0) / (15.0 * $d ** 3)}]
    set dd [expr {2.0 * $qd * (8.0 * $qs * $qs + 9.0 * $qs * $qd + 3.0 * $qd * $qd + 25.0 * $qs + 15.0 * $qd + 20.0) / (15.0 * $d ** 3)}]
    closed [dict create \
        g [dict create g [expr {($n - 1.0) / $n + ($cgs + $cgd) / $n}] d [expr {-$cgd}] s [expr {-$cgs}]] \
        d [dict create g [expr {-($ds + $dd)}] d [expr {$n * $dd}] s [expr {$n * $ds}]] \
        s [dict create g [expr {$ds + $dd - $cgs - $cgd}] d [expr {$n * ($cgd - $dd)}] s [expr {$n * ($cgs - $ds)}]]]
}

# Reverse level of a device at forward level if and VDS, from (3.4)
proc gorvik::model::reverse {if vds phit} {
    if {$vds >= [gorvik::acm::vds $if [expr {$if * 1e-12}] $phit]} {
        return 0.0
    }
    set low [expr {$if * 1e-12}]
    set high $if
    for {set k 0} {$k < 200 && $high - $low > 1e-12 * $if} {incr k} {
        set middle [expr {($low + $high) / 2.0}]
        if {[gorvik::acm::vds $if $middle $phit] > $vds} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Small-signal figures of a device dict at a current, VDS and VSB: gm from
# the gate-side set, gms = nb gm, gds from the table at its own VDS, and the
# capacitances at its levels
proc gorvik::model::device {table device corner current vds {vsb 0.0}} {
    set figures [gorvik::size::figures $table $device $corner $current $vsb]
    set gds [gorvik::size::gds $table $figures $current $vds]
    set phit [dict get $figures phit]
    set level [dict get $figures level]
    set n [dict get $figures entry n]
    set caps [capacitances $table $device $corner $n $level [reverse $level $vds $phit]]
    dict merge [dict create gm [dict get $figures gm] gms [dict get $figures gms] gds $gds] $caps
}

# A device of the linear region by its source-side levels on the source-side
# specific current: gms and gmd of (3.4), gm = (gms - gmd)/nb, gds = gmd
proc gorvik::model::linear {table device corner specific if ir} {
    set entry [gorvik::acm::entry $table [dict get $device device] [dict get $device length] [dict get $device width] $corner]
    set phit [gorvik::acm::phit [dict get $table corners $corner temp]]
    set g [gorvik::acm::conductances $specific [dict get $entry nb] $if $ir $phit]
    set caps [capacitances $table $device $corner [dict get $entry n] $if $ir]
    dict merge [dict create gm [dict get $g gm] gms [dict get $g gms] gds [dict get $g gmd]] $caps
}

# OPERATING POINT OF THE MODEL
# Every device of the model at a corner and state, from the sizing's own
# prediction: the signal path from its operating-point table, the selector's
# stacks from the split relation at their diodes' levels (the device on the
# rail in the linear region, the far one saturated from its joint down to
# line S at MS's VGS), the off dummies as capacitance only, and the bias
# generators as the sizing sets them. Returns device name to figures.
proc gorvik::model::point {design corner state} {
    set table [dict get $design table]
    set targets [dict get $design targets]
    set checks [dict get $design checks]
    set devices [gorvik::size::devices $design]
    set operating [dict get $checks operating $corner $state]
    set vds9 [dict get $checks vds9 $corner]
    set vsd3 [dict get $checks vsd3 $corner]
    set vtail [dict get $operating M0 vds]
    set result {}
    foreach {name vsb} [list M0 0 M1 $vtail M2 $vtail M3 0 M4 0 M5 $vsd3 M6 $vsd3 M7 $vds9 M8 $vds9 M9 0 M10 0 \
            MS 0 MN 0 MP 0 MD 0 MI 0 MSN 0 MSI 0 SM3 0 SM4 0] {
        set op [dict get $operating $name]
        dict set result $name [device $table [dict get $devices $name] $corner [dict get $op id] [dict get $op vds] $vsb]
    }

    # Selector stacks: the device on the rail runs at its diode's level
    # forward and that less the stack's level in reverse; the far device is
    # saturated at the stack's level
    set sense [dict get $targets output sense]
    set per [dict get $checks scale $corner current]
    set figures [dict get $checks state $corner $state]
    set ln [expr {[dict get $figures in] / $sense / $per}]
    set lp [expr {[dict get $figures ip] / $sense / $per}]
    set phit [gorvik::acm::phit [dict get $table corners $corner temp]]
    set vdd [dict get $table corners $corner vdd]
    set vs [dict get $operating MS vgs]
    foreach {rail far upper lower} [list SM1A SM2A $lp $ln SM1B SM2B $ln $lp] {
        set a [gorvik::selector::stack $upper $lower]
        set ir [expr {max($lower - $a, 1e-9)}]
        dict set result $rail [linear $table [dict get $devices $rail] $corner $per $lower $ir]
        set joint [expr {$vdd - [gorvik::acm::vds $lower $ir $phit]}]
        dict set result $far [device $table [dict get $devices $far] $corner [expr {$a * $per}] [expr {$joint - $vs}]]
    }
    foreach name {MDP1 MDP2} {
        set caps [capacitances $table [dict get $devices $name] $corner 1.5 1e-6 1e-6]
        dict set result $name [dict merge [dict create gm 0.0 gms 0.0 gds 0.0] $caps]
    }

    # Bias generators and their feeds at the unit current. A chain that
    # shares one gate is one device of IS p/c. The generators' series
    # devices run as (3.7) puts them, at alpha ifs forward and ifs in
    # reverse; the units are saturated at the VDS the levels leave them.
    set current [dict get $design current]
    foreach polarity {n p} {
        set g [dict get $design generator $polarity]
        set unit [dict get $g unit]
        set figures [gorvik::size::figures $table $unit $corner $current]
        set ifs [dict get $figures ifs]
        set alpha [expr {1.0 + double([dict get $g chain]) / [dict get $g parallel]}]
        set drop($polarity) [gorvik::cascode::drop $ifs $alpha $phit]
        set vgs($polarity) [dict get [gorvik::size::figures $table $unit $corner $current $drop($polarity)] vgs]
        set gate($polarity) [expr {$drop($polarity) + $vgs($polarity)}]
        set series($polarity) [list [expr {$current / $ifs}] [expr {$alpha * $ifs}] $ifs]
    }
    foreach name {MB5N MB7N MB5P MB7P MA7P} {
        lassign $series([string tolower [string index $name end]]) specific forward reverse
        set device [dict get $devices $name]
        set scale [expr {double([dict get $device fingers] * [dict get $device parallel]) / [dict get $device chain]}]
        dict set result $name [linear $table $device $corner [expr {$specific * $scale}] $forward $reverse]
    }
    set below(n) [gorvik::size::below $table [dict get $devices M3N] $corner $current $gate(n)]
    set below(p) [gorvik::size::below $table [dict get $devices M3P] $corner $current $gate(p)]
    set diode(n) [dict get [gorvik::size::figures $table [dict get $devices M1N] $corner $current] vgs]
    set diode(p) [dict get [gorvik::size::figures $table [dict get $devices M1P] $corner $current] vgs]
    foreach {name vds vsb} [list MA5N $vgs(n) $drop(n) MA5P $vgs(p) $drop(p) M6P $vgs(p) $drop(p) \
            M1N $below(n) 0 M3N [expr {$diode(n) - $below(n)}] $below(n) \
            M1P $below(p) 0 M3P [expr {$diode(p) - $below(p)}] $below(p) \
            MS1A $below(p) 0 MS1B [expr {$vdd - $below(p) - $gate(n)}] $below(p) \
            MS2A $below(p) 0 MS2B [expr {$vdd - $below(p) - $diode(n)}] $below(p)] {
        dict set result $name [device $table [dict get $devices $name] $corner $current $vds $vsb]
    }
    return $result
}

# THE FULL MODEL
# Nodes of the folded cascode (TAIL, F1, F2, X, Y, SX, SY), the sense gates
# behind their filter (XF, YF), the output stage (G, OUT), the selector (DN,
# DP, XA, XB), line S (SO, NS, SI) and the bias
# network: M3 and M4's gate line VBP, both cascode generators (VCP, VCN),
# the tail's VBN and the feeds of VCN and VBN, with inputs INP, INN and VDD.
# IBIAS, the gate of every nfet feed, is held by its reference and sits at
# AC ground. A configuration is one of:
#   open       INN an input at AC ground unless driven
#   follower   INN joined to OUT
#   inverting  INN through the feedback resistors to OUT and to input IN
# and probe 1 breaks line S for the class AB loop (SO and SI apart, SI an
# input, SO loaded by a copy of SI's own admittance). The pfet feeds are
# devices of the model, so their gates' error in following VDD reaches VCN
# and VBN; the nfet feeds enter by the output resistance that
# gorvik::size::feeds gives them.
proc gorvik::model::full {design corner state configuration {probe 0}} {
    set conditions [dict get $design conditions]
    set devices [gorvik::size::devices $design]
    set point [point $design $corner $state]
    set nodes {tail f1 f2 x y xf yf sx sy g out dn dp xa xb so ns si vbp np1 vcp xp5 xp7 vg7p xp6 vcn xn5 xn7 vbn nn1 ns1 ns2}
    set inputs {inp vdd}
    set aliases {vss 0 vddo vdd vsso 0 vssi 0 return 0 ibias 0}
    switch -- $configuration {
        open {lappend inputs inn}
        follower {dict set aliases inn out}
        inverting {lappend nodes inn; lappend inputs in}
        default {error "no configuration '$configuration', known: open, follower, inverting"}
    }
    set nodes [lsearch -all -inline -not -exact $nodes si]
    if {$probe} {
        lappend inputs si
    } else {
        dict set aliases si so
    }
    set network [network $nodes $inputs $aliases]

    # Every transistor of the model at its own terminals
    set terminals {}
    dict for {name device} $devices {
        if {![dict exists $point $name]} continue
        dict set terminals $name [lmap key {drain gate source bulk} {dict get $device $key}]
    }
    dict for {name ends} $terminals {
        lassign $ends d g s b
        set network [transistor $network $d $g $s $b [dict get $point $name]]
    }

    # The nfet feeds of the pfet generators and of M3 and M4's gate line,
    # their gates on IBIAS, as their output resistances to VSS
    set feeds [gorvik::size::feeds $design]
    foreach node {vbp vcp vg7p} index {0 1 2} {
        set network [branch $network g $node 0 [expr {1.0 / [lindex $feeds $index 1]}]]
    }

    # Compensation, line S's network, the sense filter and the load
    set unit [dict get $design unitcap]
    set network [branch $network c g f1 [expr {[dict get $design cc1] * $unit}]]
    set network [branch $network c sy out [expr {[dict get $design cc2] * $unit}]]
    set network [branch $network g so ns [expr {1.0 / [dict get $design network resistance]}]]
    set network [branch $network c ns 0 [dict get $design network capacitance]]
    foreach {node filtered} {x xf y yf} {
        set network [branch $network g $node $filtered [expr {1.0 / [dict get $design filter resistance]}]]
        set network [branch $network c $filtered 0 [dict get $design filter capacitance]]
    }
    set network [branch $network g out 0 [expr {1.0 / [dict get $conditions resistance]}]]
    set network [branch $network c out 0 [dict get $conditions capacitance]]
    if {$configuration eq "inverting"} {
        set feedback $::gorvik::bench::feedback
        set network [branch $network g inn in [expr {1.0 / $feedback}]]
        set network [branch $network g inn out [expr {1.0 / $feedback}]]
    }

    # The probe's far side sees what SI presents: the diode MS and the gate
    # capacitance of M9 and M10
    if {$probe} {
        set ms [dict get $point MS]
        set network [branch $network g so 0 [expr {[dict get $ms gm] + [dict get $ms gds]}]]
        set c [expr {[dict get $ms cgs] + [dict get $ms cgb] + [dict get $ms cdb]}]
        foreach name {M9 M10} {
            set m [dict get $point $name]
            set c [expr {$c + [dict get $m cgs] + [dict get $m cgd] + [dict get $m cgb]}]
        }
        set network [branch $network c so 0 $c]
    }
    return $network
}

# THE FOUR-NODE MATRIX
# (A3.5) of Class AB CMOS Operational Amplifier for Low Supply Voltage
# (thesis), annex 3, over X, Y, G and OUT in the thesis's form: the pair
# drives X and Y with gmI = gm1/2, the cascodes pass CC1's current from G
# and CC2's from OUT into X and Y, and the class AB control adds gMF1 v(X) +
# gMF2 v(Y) to both through M9 and M10. restored 1 adds the node and load
# capacitances that the thesis drops; restored 0 is the thesis's own form,
# CC1 and CC2 alone. gMF1 and gMF2 are (A2.11) and (A2.12), written again
# from (A2.8) and (A2.9) because the copy of the thesis garbles them: each
# stack passes g_mg2 g_md1/(g_md1 + g_ms2) of its far gate and
# g_mg1 g_ms2/(g_md1 + g_ms2) of its rail gate.
proc gorvik::model::four {design corner state {restored 1}} {
    set conditions [dict get $design conditions]
    set checks [dict get $design checks]
    set point [point $design $corner $state]
    set network [network {x y g out} {inp inn vdd} {}]
    foreach name {M1 M3 M5 M7 M9 MN MP MD MI MSN MSI SM3 SM4 SM1A SM2A SM1B SM2B MS M8 M6} {
        set $name [dict get $point $name]
    }
    set gm1 [dict get $M1 gm]
    set unit [dict get $design unitcap]
    set cc1 [expr {[dict get $design cc1] * $unit}]
    set cc2 [expr {[dict get $design cc2] * $unit}]

    # Pair
    foreach {node sign} {x 1 y -1} {
        set network [source $network g $node 0 inp inn [expr {-$sign * $gm1 / 2.0}]]
    }

    # X and Y: the cascoded resistance
    set rx [dict get $checks rx $corner]
    foreach node {x y} {
        set network [branch $network g $node 0 [expr {1.0 / $rx}]]
    }

    # Class AB transconductances (A2.11), (A2.12) through the senses, the
    # diode at S and M9, M10
    set kp [expr {[dict get $MSI gm] / ([dict get $SM3 gm] + [dict get $SM3 gds])}]
    set kn [expr {[dict get $MSN gm] / ([dict get $SM4 gm] + [dict get $SM4 gds])}]
    lassign [classab $SM1A $SM2A $SM1B $SM2B] gmf1 gmf2
    set gs [expr {[dict get $MS gm] + [dict get $MS gds]}]
    set factor [expr {[dict get $M9 gm] / $gs}]
    foreach node {x y} {
        set network [source $network g $node 0 x 0 [expr {$factor * $gmf1 * $kp}]]
        set network [source $network g $node 0 y 0 [expr {$factor * $gmf2 * $kn}]]
    }

    # G: MI from X into the diode MD; OUT: MN from Y, MP from G, the load
    set network [source $network g g 0 x 0 [dict get $MI gm]]
    set network [branch $network g g 0 [expr {[dict get $MD gm] + [dict get $MD gds] + [dict get $MI gds]}]]
    set network [source $network g out 0 y 0 [dict get $MN gm]]
    set network [source $network g out 0 g 0 [dict get $MP gm]]
    set network [branch $network g out 0 [expr {1.0 / [dict get $conditions resistance] + [dict get $MN gds] + [dict get $MP gds]}]]

    # CC1 and CC2, each from its node to an AC ground (F1, SY) and passed
    # by the cascode into X or Y
    set network [branch $network c g 0 $cc1]
    set network [source $network c x 0 g 0 [expr {-$cc1}]]
    set network [branch $network c out 0 $cc2]
    set network [source $network c y 0 out 0 [expr {-$cc2}]]
    if {!$restored} {
        return $network
    }

    # The node capacitances
    foreach {node cascode lower output sensor} {x M5 M7 MI MSI y M6 M8 MN MSN} {
        set c 0.0
        foreach {device parts} [list [set $cascode] {cgd cdb} [set $lower] {cgd cdb} [set $output] {cgs cgd cgb} [set $sensor] {cgs cgd cgb}] {
            foreach part $parts {
                set c [expr {$c + [dict get $device $part]}]
            }
        }
        set network [branch $network c $node 0 $c]
    }
    set cg [expr {[dict get $MD cgs] + [dict get $MD cgb] + [dict get $MD cdb] + [dict get $MI cdb] + [dict get $MI cgd] \
        + [dict get $MP cgs] + [dict get $MP cgb]}]
    set network [branch $network c g 0 $cg]
    set network [branch $network c g out [dict get $MP cgd]]
    set network [branch $network c out 0 [expr {[dict get $conditions capacitance] + [dict get $MN cdb] + [dict get $MP cdb]}]]
    set network [branch $network c y out [dict get $MN cgd]]
    return $network
}

# (A2.11) and (A2.12): the selector's output current per volt of its two
# diode gates, P (the sense of MI's side) and N (MN's side). Stack A has its
# rail device on N and its far device on P, stack B the reverse.
proc gorvik::model::classab {rail1 far1 rail2 far2} {
    set g1 [expr {[dict get $rail1 gds] + [dict get $far1 gms]}]
    set g2 [expr {[dict get $rail2 gds] + [dict get $far2 gms]}]
    set gmf1 [expr {[dict get $far1 gm] * [dict get $rail1 gds] / $g1 + [dict get $rail2 gm] * [dict get $far2 gms] / $g2}]
    set gmf2 [expr {[dict get $rail1 gm] * [dict get $far1 gms] / $g1 + [dict get $far2 gm] * [dict get $rail2 gds] / $g2}]
    list $gmf1 $gmf2
}
