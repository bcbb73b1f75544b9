# Characteristic equation of the single-VDIBA oscillator, its start-up boundary and running frequency

namespace eval ::apasizer::equation {
    variable pi [expr {acos(-1.0)}]
    variable required {c1 c2 r1 r2 gm}
    variable defaults {beta 1.0 ro 0.0 go 0.0 ca 0.0 cz 0.0 cw 0.0 tau 0.0 cm 0.0 gao 0.0 gzo 0.0 ga 0.0 coa 0.0}

    # fitted terms of the transistor circuit: zero when absent, and the delay and leaks are signed.
    # cw is signed too, because a source follower's fitted output can be inductive.
    variable fitted {tau cm gao gzo ga coa}
    variable signed {tau gao gzo cw ga coa}

    # boundary search: log-spaced scan, then bisection, both by count
    variable scan_points 181
    variable bisection_steps 100
    variable scan_range {r1 {1.0 1e9} gm {1e-9 1.0}}

    # an inductive fit's extra real root is ignored this far beyond the others
    variable far_root 10.0

    # growth side is read this far either side of a boundary
    variable side_step 0.01
}

# values

proc ::apasizer::equation::parse_value {text} {
    set suffixes {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$} \
            $text -> number suffix]} {
        error "garbled value '$text'"
    }
    set scale 1.0
    if {$suffix ne ""} {
        set scale [dict get $suffixes [string tolower $suffix]]
    }
    set value [expr {double($number) * $scale}]
    if {$value != $value || abs($value) > 1e300} {
        error "garbled value '$text'"
    }
    return $value
}

# Component values from --name value pairs, with the defaults filled in
proc ::apasizer::equation::read_options {arguments} {
    variable required
    variable defaults
    if {[llength $arguments] % 2} {
        error "option [lindex $arguments end] has no value"
    }
    set given [dict create]
    foreach {option text} $arguments {
        if {![regexp {^--([a-z0-9]+)$} $option -> name]
                || ($name ni $required && ![dict exists $defaults $name])} {
            error "unknown option '$option'"
        }
        if {[dict exists $given $name]} {
            error "option $option given twice"
        }
        dict set given $name [parse_value $text]
    }
    foreach name $required {
        if {![dict exists $given $name]} {
            error "missing value --$name"
        }
    }
    set values [dict merge $defaults $given]
    check_values $values
    return $values
}

proc ::apasizer::equation::check_values {values} {
    variable required
    variable defaults
    variable signed
    variable fitted
    foreach name [concat $required [dict keys $defaults]] {
        if {$name in $fitted && ![dict exists $values $name]} {
            continue
        }
        if {![dict exists $values $name]} {
            error "missing value $name"
        }
        set value [dict get $values $name]
        if {![string is double -strict $value] || $value != $value} {
            error "$name is not a number: '$value'"
        }
        if {$name in $required || $name eq "beta"} {
            if {!($value > 0)} {
                error "$name must be positive, not $value"
            }
        } elseif {$name ni $signed && !($value >= 0)} {
            error "$name must not be negative, not $value"
        }
    }
}

proc ::apasizer::equation::poly_add {p q} {
    set sum {}
    for {set k 0} {$k < max([llength $p], [llength $q])} {incr k} {
        set x [expr {$k < [llength $p] ? [lindex $p $k] : 0.0}]
        set y [expr {$k < [llength $q] ? [lindex $q $k] : 0.0}]
        lappend sum [expr {$x + $y}]
    }
    return $sum
}

proc ::apasizer::equation::poly_mul {p q} {
    set product [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    for {set i 0} {$i < [llength $p]} {incr i} {
        for {set j 0} {$j < [llength $q]} {incr j} {
            lset product [expr {$i + $j}] \
                [expr {[lindex $product [expr {$i + $j}]] + [lindex $p $i] * [lindex $q $j]}]
        }
    }
    return $product
}

# Nodal matrix of z, a and out as polynomials in s. The rows are the current sums at z, a and out,
# multiplied by R2, R1 and Ro. Scaling the out row by Ro keeps an ideal buffer (Ro = 0) finite, and
# the determinant then has a0 = 1 + go R2 + beta gm R2, which is (2)'s normalisation.
# The fitted transistor circuit adds four small terms: tau delays the OTA's gm (its mirror pole),
# cm is the capacitance from z to out (M5's gate-drain), gao is the current the out node draws per
# volt at a (through vmid and vg6) and gzo the current the z node draws per volt at out, both with
# the sign of a nodal admittance. Two more come with the amplitude regulator: ga, the conductance
# its coupling network puts on a, and coa, the capacitive part of the out node's current per volt
# at a.
proc ::apasizer::equation::nodal_matrix {values} {
    variable fitted
    check_values $values
    foreach name $fitted {
        if {![dict exists $values $name]} {
            dict set values $name 0.0
        }
    }
    # integers would divide as integers below
    set values [dict map {name value} $values {expr {double($value)}}]
    dict with values {}
    set z_row [list \
        [list [expr {1.0 + $go * $r2}] [expr {$r2 * ($c2 + $cz + $cm)}]] \
        [list [expr {-$r2 * $gm}] [expr {$r2 * ($gm * $tau - $c2)}]] \
        [list [expr {$r2 * $gzo}] [expr {-$r2 * $cm}]]]
    set a_row [list \
        [list 0.0 [expr {-$r1 * $c2}]] \
        [list [expr {1.0 + $r1 * $ga}] [expr {$r1 * ($c1 + $ca + $c2)}]] \
        {-1.0}]
    set out_row [list \
        [list [expr {double($beta)}] [expr {-$ro * $cm}]] \
        [list [expr {$ro * $gao - $ro / $r1}] [expr {$ro * $coa}]] \
        [list [expr {1.0 + $ro / $r1}] [expr {$ro * ($cw + $cm)}]]]
    return [list $z_row $a_row $out_row]
}

# Laplace expansion along the first row
proc ::apasizer::equation::determinant {matrix} {
    set size [llength $matrix]
    if {$size == 1} {
        return [lindex $matrix 0 0]
    }
    set result {0.0}
    for {set column 0} {$column < $size} {incr column} {
        set minor {}
        foreach row [lrange $matrix 1 end] {
            lappend minor [lreplace $row $column $column]
        }
        set term [poly_mul [lindex $matrix 0 $column] [determinant $minor]]
        if {$column % 2} {
            set term [poly_mul $term {-1.0}]
        }
        set result [poly_add $result $term]
    }
    return $result
}

# a0 a1 a2 a3 of the characteristic polynomial
proc ::apasizer::equation::coefficients {values} {
    set polynomial [determinant [nodal_matrix $values]]
    if {[llength $polynomial] > 4} {
        error "characteristic polynomial of degree [expr {[llength $polynomial] - 1}]"
    }
    return [lrange [concat $polynomial {0.0 0.0 0.0 0.0}] 0 3]
}

proc ::apasizer::equation::hurwitz {coefficients} {
    lassign $coefficients a0 a1 a2 a3
    return [expr {$a2 * $a1 - $a3 * $a0}]
}

# Routh-Hurwitz for degree 2 or 3: every coefficient up to the degree positive and a2 a1 - a3 a0 > 0.
# A negative a3 comes from an inductive fitted buffer output (cw below zero). When its extra real root
# lies more than ten times further out than the other two, where the fit no longer holds, only the
# other two are judged.
proc ::apasizer::equation::is_stable {coefficients} {
    variable far_root
    set degree [expr {[lindex $coefficients 3] == 0.0 ? 2 : 3}]
    if {$degree == 3 && [lindex $coefficients 3] < 0 && [lindex $coefficients 0] > 0} {
        set sorted [lsort -decreasing -command [namespace current]::by_size [roots $coefficients]]
        lassign [lindex $sorted 0] far_re far_im
        set near [expr {hypot([lindex $sorted 1 0], [lindex $sorted 1 1])}]
        if {$far_im == 0.0 && $far_re > $far_root * $near} {
            foreach root [lrange $sorted 1 end] {
                if {!([lindex $root 0] < 0)} {
                    return 0
                }
            }
            return 1
        }
    }
    foreach coefficient [lrange $coefficients 0 $degree] {
        if {!($coefficient > 0)} {
            return 0
        }
    }
    return [expr {[hurwitz $coefficients] > 0}]
}

proc ::apasizer::equation::by_size {first second} {
    set a [expr {hypot([lindex $first 0], [lindex $first 1])}]
    set b [expr {hypot([lindex $second 0], [lindex $second 1])}]
    return [expr {$a < $b ? -1 : ($a > $b ? 1 : 0)}]
}

# roots

proc ::apasizer::equation::quadratic_roots {b0 b1 b2} {
    set discriminant [expr {$b1 * $b1 - 4.0 * $b2 * $b0}]
    if {$discriminant < 0} {
        set re [expr {-$b1 / (2.0 * $b2)}]
        set im [expr {abs(sqrt(-$discriminant) / (2.0 * $b2))}]
        return [list [list $re $im] [list $re [expr {-$im}]]]
    }
    set q [expr {-0.5 * ($b1 + ($b1 < 0 ? -1.0 : 1.0) * sqrt($discriminant))}]
    if {$q == 0.0} {
        return {{0.0 0.0} {0.0 0.0}}
    }
    return [list [list [expr {$q / $b2}] 0.0] [list [expr {$b0 / $q}] 0.0]]
}

# Roots of a0 + a1 s + a2 s^2 + a3 s^3 as {re im} pairs. s is scaled by sqrt(a0/a2) first, because
# the coefficients span some forty decades. The cubic's real root comes from bisection inside the
# Cauchy bound, and the quadratic left over is deflated from the end that keeps it accurate.
proc ::apasizer::equation::roots {coefficients} {
    lassign $coefficients a0 a1 a2 a3
    if {$a2 == 0.0 || $a0 == 0.0} {
        error "roots: a0 and a2 must be non-zero ($coefficients)"
    }
    set scale [expr {sqrt(abs($a0 / $a2))}]
    set b0 $a0
    set b1 [expr {$a1 * $scale}]
    set b2 [expr {$a2 * $scale * $scale}]
    set b3 [expr {$a3 * $scale * $scale * $scale}]

    if {$b3 == 0.0} {
        set scaled [quadratic_roots $b0 $b1 $b2]
    } else {
        set c0 [expr {$b0 / $b3}]
        set c1 [expr {$b1 / $b3}]
        set c2 [expr {$b2 / $b3}]
        set bound [expr {1.0 + max(abs($c0), abs($c1), abs($c2))}]
        set low [expr {-$bound}]
        set high $bound
        for {set step 0} {$step < 200} {incr step} {
            set middle [expr {0.5 * ($low + $high)}]
            if {(($middle + $c2) * $middle + $c1) * $middle + $c0 < 0} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set real [expr {0.5 * ($low + $high)}]

        # x^3 + c2 x^2 + c1 x + c0 = (x - real)(x^2 + d1 x + d0)
        if {abs($real) > 1.0} {
            set d0 [expr {-$c0 / $real}]
            set d1 [expr {($d0 - $c1) / $real}]
        } else {
            set d1 [expr {$c2 + $real}]
            set d0 [expr {$c1 + $d1 * $real}]
        }
        set scaled [concat [list [list $real 0.0]] [quadratic_roots $d0 $d1 1.0]]
    }

    set result {}
    foreach root $scaled {
        lassign $root re im
        lappend result [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return $result
}

# Complex pair with the greatest real part, as {re im} with im > 0
proc ::apasizer::equation::dominant_pair {roots} {
    set best {}
    foreach root $roots {
        lassign $root re im
        if {$im > 0 && ($best eq "" || $re > [lindex $best 0])} {
            set best [list $re $im]
        }
    }
    if {$best eq ""} {
        error "no complex root pair in {$roots}"
    }
    return $best
}

# Real part of the dominant pair, in 1/s: positive when the oscillation grows
proc ::apasizer::equation::growth_rate {values} {
    return [lindex [dominant_pair [roots [coefficients $values]]] 0]
}

# boundaries

proc ::apasizer::equation::stable_with {values name x} {
    return [is_stable [coefficients [dict replace $values $name $x]]]
}

# The one x from low to high at which the predicate command (called with x appended) flips, from a
# log-spaced scan and then bisection. No flip or several flips is an error, never a guess.
proc ::apasizer::equation::find_change {predicate low high} {
    variable scan_points
    variable bisection_steps

    set brackets {}
    set previous {}
    for {set i 0} {$i < $scan_points} {incr i} {
        set x [expr {$low * pow($high / $low, double($i) / ($scan_points - 1))}]
        set state [{*}$predicate $x]
        if {$previous ne "" && $state != [lindex $previous 1]} {
            lappend brackets [list [lindex $previous 0] $x]
        }
        set previous [list $x $state]
    }
    if {[llength $brackets] == 0} {
        error "no change of state from $low to $high"
    }
    if {[llength $brackets] > 1} {
        error "[llength $brackets] changes of state from $low to $high, so there is no single boundary"
    }

    lassign [lindex $brackets 0] below above
    set state_below [{*}$predicate $below]
    for {set step 0} {$step < $bisection_steps} {incr step} {
        set middle [expr {sqrt($below * $above)}]
        if {[{*}$predicate $middle] == $state_below} {
            set below $middle
        } else {
            set above $middle
        }
    }
    return [expr {sqrt($below * $above)}]
}

# Value of name at which the circuit turns from stable to growing or back, every other value fixed
proc ::apasizer::equation::boundary {values name} {
    variable scan_range
    lassign [dict get $scan_range $name] low high
    if {[catch {find_change [list [namespace current]::stable_with $values $name] $low $high} \
            result]} {
        error "$name boundary: $result"
    }

    # a real root through s = 0 (a0 = 0) is a latch-up, not an oscillation boundary
    lassign [coefficients [dict replace $values $name $result]] a0 a1 a2
    if {!($a0 > 0 && $a2 > 0)} {
        error "the $name boundary at $result is not a root pair crossing the imaginary axis"
    }
    return $result
}

# 1 when the dominant pair grows above the boundary and decays below it, 0 for the reverse
proc ::apasizer::equation::growth_side {below above} {
    if {$below < 0 && $above > 0} {
        return 1
    }
    if {$below > 0 && $above < 0} {
        return 0
    }
    error "no growth side (real parts $below below and $above above)"
}

proc ::apasizer::equation::grows_above {values name boundary} {
    variable side_step
    set below [growth_rate [dict replace $values $name [expr {$boundary * (1.0 - $side_step)}]]]
    set above [growth_rate [dict replace $values $name [expr {$boundary * (1.0 + $side_step)}]]]
    if {[catch {growth_side $below $above} side]} {
        error "$name boundary at $boundary: $side"
    }
    return $side
}

# Frequency in Hz of the root pair on the imaginary axis at gm*
proc ::apasizer::equation::running_frequency {values gm_boundary} {
    variable pi
    lassign [dominant_pair [roots [coefficients [dict replace $values gm $gm_boundary]]]] re im
    if {abs($re) > 1e-6 * $im} {
        error "the root pair at gm* is off the imaginary axis ($re, $im)"
    }
    return [expr {$im / (2.0 * $pi)}]
}

# (4) of the paper
proc ::apasizer::equation::small_signal_frequency {values} {
    variable pi
    check_values $values
    dict with values {}
    return [expr {sqrt((1.0 + $gm * $r2) / ($r1 * $r2 * $c1 * $c2)) / (2.0 * $pi)}]
}

# every figure of the equation command, in print order
proc ::apasizer::equation::solve {values} {
    set figures [dict create]
    lassign [coefficients $values] a0 a1 a2 a3
    foreach name {a0 a1 a2 a3} {
        dict set figures $name [set $name]
    }
    dict set figures f0_mhz [expr {[small_signal_frequency $values] / 1e6}]

    set r1_boundary [boundary $values r1]
    set r1_grows_above [grows_above $values r1 $r1_boundary]
    dict set figures r1_boundary_ohm $r1_boundary
    dict set figures grows_above $r1_grows_above

    set gm_boundary [boundary $values gm]
    if {![grows_above $values gm $gm_boundary]} {
        error "the oscillation grows below gm* = $gm_boundary, so no gm starts it"
    }
    dict set figures gm_boundary_us [expr {$gm_boundary * 1e6}]
    dict set figures margin [expr {[dict get $values gm] / $gm_boundary}]
    dict set figures f_running_mhz [expr {[running_frequency $values $gm_boundary] / 1e6}]

    # (3) as printed asks for R1 at or below the boundary
    dict set figures paper_co_agrees [expr {$r1_grows_above ? 0 : 1}]
    return $figures
}
