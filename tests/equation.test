# equation core and the equation command
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
lappend auto_path [file join $root lib]
package require apasizer
source [file join $root tests helpers.tcl]

set pi [expr {acos(-1.0)}]
set paper {c1 4.7e-12 c2 4.7e-12 r1 4300.0 r2 56000.0 gm 598e-6}
set unequal {c1 1e-12 c2 6e-12 r1 9000.0 r2 60000.0 gm 300e-6}
set nonideal {beta 0.9 ro 1500.0 go 2e-6 ca 0.3e-12 cz 0.4e-12 cw 0.25e-12}
set ideal {beta 1.0 ro 0.0 go 0.0 ca 0.0 cz 0.0 cw 0.0}

proc circuit {args} {
    return [dict merge $::ideal {*}$args]
}

proc figure {figures name} {
    return [dict get $figures $name]
}

# (2) as printed in the paper, lowest power first
proc equation_2 {values} {
    dict with values {}
    return [list [expr {$gm * $r2 + 1}] \
        [expr {$r1 * $c1 + $r1 * $c2 + 2 * $r2 * $c2 - $gm * $r1 * $r2 * $c2}] \
        [expr {$r1 * $r2 * $c1 * $c2}] 0.0]
}

set paper_command {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u}

# the paper's example

test equation-paper {f0 = 12.815 MHz and R1* = 3556.9 ohm, growing above it} -body {
    set f [apasizer::equation::solve [circuit $paper]]
    list [format %.3f [figure $f f0_mhz]] [format %.1f [figure $f r1_boundary_ohm]] \
        [figure $f grows_above] [figure $f paper_co_agrees]
} -result {12.815 3556.9 1 0}

test equation-paper-hand {R1* against 2 R2 C2 / (gm R2 C2 - C1 - C2)} -body {
    dict with paper {}
    set hand [expr {2 * $r2 * $c2 / ($gm * $r2 * $c2 - $c1 - $c2)}]
    near [apasizer::equation::boundary [circuit $paper] r1] $hand 1e-9
} -result 1

test equation-paper-gm-hand {gm* against (C1 + C2) / (R2 C2) + 2 / R1 at the paper's values} -body {
    dict with paper {}
    set hand [expr {($c1 + $c2) / ($r2 * $c2) + 2 / $r1}]
    near [apasizer::equation::boundary [circuit $paper] gm] $hand 1e-9
} -result 1

# running frequency against the second-order closed form at the boundary
test equation-running-hand {f_running against w^2 = [1 + beta (C1 + C2)/C2]/(C1 C2 R2 R1') + beta (1 + beta)/(C1 C2 R1'^2)} -body {
    set results {}
    foreach values [list [circuit $paper] [circuit $unequal {beta 0.9 ro 1500.0}]] {
        dict with values {}
        set r1_total [expr {$r1 + $ro}]
        set w2 [expr {(1 + $beta * ($c1 + $c2) / $c2) / ($c1 * $c2 * $r2 * $r1_total)
                      + $beta * (1 + $beta) / ($c1 * $c2 * $r1_total ** 2)}]
        set hand [expr {sqrt($w2) / (2 * $pi) / 1e6}]
        lappend results [near [figure [apasizer::equation::solve $values] f_running_mhz] $hand 1e-9]
    }
    set results
} -result {1 1}

test equation-running-paper {paper's values run at 11.76 MHz, not (4)'s 12.815 MHz} -body {
    format %.2f [figure [apasizer::equation::solve [circuit $paper]] f_running_mhz]
} -result 11.76

# with the cubic, the pair on the axis at gm* has w^2 = a0/a2 = a1/a3
test equation-running-cubic {f_running at gm* equals sqrt(a0/a2) and sqrt(a1/a3)} -body {
    set values [circuit $unequal $nonideal]
    set f [apasizer::equation::solve $values]
    set gm_boundary [expr {[figure $f gm_boundary_us] * 1e-6}]
    lassign [apasizer::equation::coefficients [dict replace $values gm $gm_boundary]] a0 a1 a2 a3
    set running [expr {[figure $f f_running_mhz] * 1e6 * 2 * $pi}]
    list [expr {$a3 > 0}] [near $running [expr {sqrt($a0 / $a2)}] 1e-6] \
        [near $running [expr {sqrt($a1 / $a3)}] 1e-6]
} -result {1 1 1}

# coefficients

test equation-reduces-to-2 {ideal terms give (2) coefficient by coefficient} -body {
    set results {}
    foreach values [list $paper $unequal] {
        foreach mine [apasizer::equation::coefficients [circuit $values]] \
                paper_coefficient [equation_2 $values] {
            lappend results [expr {$paper_coefficient == 0 ? $mine == 0 : [near $mine $paper_coefficient 1e-12]}]
        }
    }
    set results
} -result {1 1 1 1 1 1 1 1}

# second method: the hand-expanded second-order form with beta, Ro and go (Ca = Cz = Cw = 0)
test equation-second-order-form {matrix against the hand-expanded form with beta, Ro and go} -body {
    set values [circuit $unequal {beta 0.9 ro 1500.0 go 2e-6}]
    dict with values {}
    set r1_total [expr {$r1 + $ro}]
    set hand [list \
        [expr {$beta * $gm * $r2 + $go * $r2 + 1}] \
        [expr {($c1 + $c2) * $r1_total + $c2 * $r2 * (1 + $beta)
               + $go * $r2 * $r1_total * ($c1 + $c2) - $gm * $c2 * $r2 * $r1_total}] \
        [expr {$c1 * $c2 * $r2 * $r1_total}]]
    set results {}
    foreach mine [lrange [apasizer::equation::coefficients $values] 0 2] expected $hand {
        lappend results [near $mine $expected 1e-12]
    }
    lappend results [lindex [apasizer::equation::coefficients $values] 3]
} -result {1 1 1 0.0}

test equation-cubic-needs-ro-and-cw {a3 is zero unless both Ro and Cw are} -body {
    list [lindex [apasizer::equation::coefficients [circuit $unequal {ro 1500.0}]] 3] \
        [lindex [apasizer::equation::coefficients [circuit $unequal {cw 0.25e-12}]] 3] \
        [expr {[lindex [apasizer::equation::coefficients [circuit $unequal $nonideal]] 3] > 0}]
} -result {0.0 0.0 1}

# the two sides of each boundary

test equation-r1-sides {R1 at 0.999 and 1.001 of R1* decays and grows} -body {
    set results {}
    foreach values [list [circuit $paper] [circuit $unequal $nonideal]] {
        set boundary [apasizer::equation::boundary $values r1]
        foreach factor {0.999 1.001} {
            set rate [apasizer::equation::growth_rate [dict replace $values r1 [expr {$factor * $boundary}]]]
            lappend results [expr {$rate > 0}]
        }
    }
    set results
} -result {0 1 0 1}

test equation-gm-sides {gm at 0.999 and 1.001 of gm* decays and grows} -body {
    set results {}
    foreach values [list [circuit $paper] [circuit $unequal $nonideal]] {
        set boundary [apasizer::equation::boundary $values gm]
        foreach factor {0.999 1.001} {
            set rate [apasizer::equation::growth_rate [dict replace $values gm [expr {$factor * $boundary}]]]
            lappend results [expr {$rate > 0}]
        }
    }
    set results
} -result {0 1 0 1}

test equation-growth-side-orders {growth above and growth below both read} -body {
    list [apasizer::equation::growth_side -2.0 1.0] [apasizer::equation::growth_side 1.0 -2.0]
} -result {1 0}

test equation-growth-side-undecided {same sign on both sides is an error} -body {
    apasizer::equation::growth_side -1.0 -2.0
} -returnCodes error -result {no growth side (real parts -1.0 below and -2.0 above)}

test equation-growth-side-zero {a zero real part decides nothing} -body {
    apasizer::equation::growth_side 0.0 1.0
} -returnCodes error -match glob -result {no growth side*}

test equation-no-boundary-here {a value that is no boundary has no growth side} -body {
    set values [circuit $paper]
    apasizer::equation::grows_above $values r1 [expr {0.5 * [apasizer::equation::boundary $values r1]}]
} -returnCodes error -match glob -result {r1 boundary at *: no growth side*}

# boundary search

test equation-change-rising {one change from false to true} -body {
    near [apasizer::equation::find_change {apply {{x} {expr {$x > 50.0}}}} 1.0 1e6] 50.0 1e-12
} -result 1

test equation-change-falling {one change from true to false} -body {
    near [apasizer::equation::find_change {apply {{x} {expr {$x < 50.0}}}} 1.0 1e6] 50.0 1e-12
} -result 1

test equation-change-twice {two changes are an error, not the first or the last} -body {
    apasizer::equation::find_change {apply {{x} {expr {$x > 10.0 && $x < 1000.0}}}} 1.0 1e6
} -returnCodes error -result {2 changes of state from 1.0 to 1e6, so there is no single boundary}

test equation-change-none {no change is an error} -body {
    apasizer::equation::find_change {apply {{x} {expr {1}}}} 1.0 1e6
} -returnCodes error -result {no change of state from 1.0 to 1e6}

test equation-no-r1-boundary {gm R2 C2 under C1 + C2 has no R1 boundary} -body {
    apasizer::equation::solve [circuit $paper {gm 20e-6}]
} -returnCodes error -result {r1 boundary: no change of state from 1.0 to 1e9}

# stability

test equation-stable-negative-coefficient {a negative coefficient is unstable whatever H is} -body {
    list [apasizer::equation::is_stable {1.0 2.0 3.0 0.0}] \
        [apasizer::equation::is_stable {1.0 2.0 -3.0 0.0}] \
        [apasizer::equation::is_stable {1.0 -2.0 -3.0 1.0}] \
        [apasizer::equation::is_stable {6.0 2.0 3.0 1.0}] \
        [apasizer::equation::is_stable {6.0 2.0 3.0 -1.0}]
} -result {1 0 0 0 0}

# A negative a3 from an inductive cw puts a real root in the right half plane. It is ignored only
# when it lies at least far_root times the pair's size out, which for the pair -1 +- 2j is 10 sqrt(5).
proc with_real_root {root {pair {5.0 2.0 1.0}}} {
    apasizer::equation::poly_mul $pair [list $root -1.0]
}

test equation-stable-far-root {a far real root is ignored, a near one is not} -body {
    set size [expr {sqrt(5.0)}]
    list [apasizer::equation::is_stable [with_real_root 100.0]] \
        [apasizer::equation::is_stable [with_real_root 5.0]] \
        [apasizer::equation::is_stable [with_real_root [expr {10.01 * $size}]]] \
        [apasizer::equation::is_stable [with_real_root [expr {9.99 * $size}]]]
} -result {1 0 1 0}

test equation-stable-far-root-coefficients {the cubics have a3 below zero and a0 above} -body {
    lassign [with_real_root 100.0] a0 a1 a2 a3
    list $a0 $a1 $a2 $a3
} -result {500.0 195.0 98.0 -1.0}

test equation-stable-far-root-pair {beside a far root the pair decides, on the axis unstable} -body {
    list [apasizer::equation::is_stable [with_real_root 100.0 {4.01 -0.2 1.0}]] \
        [apasizer::equation::is_stable [with_real_root 100.0 {4.0 0.0 1.0}]] \
        [apasizer::equation::is_stable [with_real_root 100.0 {4.0001 0.02 1.0}]]
} -result {0 0 1}

test equation-stable-far-root-sign {a negative a0 with a negative a3 keeps the coefficient rule} -body {
    apasizer::equation::is_stable [apasizer::equation::poly_mul [with_real_root 100.0] {-1.0}]
} -result 0

# roots

proc sorted_roots {coefficients} {
    lsort -real -index 0 [lsort -real -index 1 [apasizer::equation::roots $coefficients]]
}

proc rounded {roots} {
    lmap found $roots {lmap part $found {format %.9g $part}}
}

test equation-roots-cubic {(s + 1e12)(s^2 + 2e6 s + 1e12 + 4.9e15) over forty decades} -body {
    set sigma 1e6
    set omega 7e7
    set far 1e12
    set quadratic [list [expr {$sigma ** 2 + $omega ** 2}] [expr {2 * $sigma}] 1.0]
    set cubic [apasizer::equation::poly_mul [list $far 1.0] $quadratic]
    set results {}
    foreach found [sorted_roots $cubic] expected [list [list -$far 0] [list -$sigma -$omega] [list -$sigma $omega]] {
        lassign $found re im
        lassign $expected re_expected im_expected
        lappend results [expr {abs($re - $re_expected) <= 1e-9 * abs($re_expected)
                               && abs($im - $im_expected) <= 1e-9 * $omega}]
    }
    set results
} -result {1 1 1}

test equation-roots-quadratic {real and complex quadratic roots} -body {
    list [rounded [sorted_roots {6.0 5.0 1.0 0.0}]] [rounded [sorted_roots {5.0 2.0 1.0 0.0}]]
} -result {{{-3 0} {-2 0}} {{-1 -2} {-1 2}}}

test equation-dominant-pair-orders {greatest real part chosen in both orders} -body {
    set first {{-10.0 0.0} {-1.0 2.0} {-1.0 -2.0} {-0.5 3.0} {-0.5 -3.0}}
    set second {{-0.5 3.0} {-0.5 -3.0} {-1.0 2.0} {-1.0 -2.0} {-10.0 0.0}}
    list [apasizer::equation::dominant_pair $first] [apasizer::equation::dominant_pair $second]
} -result {{-0.5 3.0} {-0.5 3.0}}

test equation-dominant-pair-real-ignored {a real root with a greater real part is not the pair} -body {
    apasizer::equation::dominant_pair {{5.0 0.0} {-1.0 2.0} {-1.0 -2.0}}
} -result {-1.0 2.0}

test equation-dominant-pair-none {real roots only is an error} -body {
    apasizer::equation::dominant_pair {{-1.0 0.0} {-2.0 0.0}}
} -returnCodes error -match glob -result {no complex root pair*}

# values

test equation-suffixes {SPICE suffixes, meg against m, either case} -body {
    lmap text {4.7p 4.7P 56k 1meg 1MEG 1m 598u 2n 3f 1g 1e3 .5 -2} {
        format %.4g [apasizer::equation::parse_value $text]
    }
} -result {4.7e-12 4.7e-12 5.6e+04 1e+06 1e+06 0.001 0.000598 2e-09 3e-15 1e+09 1000 0.5 -2}

test equation-garbled-values {trailing units and garbage are refused} -body {
    lmap text {4.7pF 4.7x abc {} 1..2 k 1e 1megk} {
        catch {apasizer::equation::parse_value $text}
    }
} -result {1 1 1 1 1 1 1 1}

test equation-zero-nonideal-allowed {ro, go and the parasitics may be zero, not negative} -body {
    list [catch {apasizer::equation::read_options {--c1 1p --c2 1p --r1 1k --r2 1k --gm 1m --ro 0}}] \
        [catch {apasizer::equation::read_options {--c1 1p --c2 1p --r1 1k --r2 1k --gm 1m --ca -1f}}]
} -result {0 1}

set fitted {tau 1.1e-9 cm 40e-15 gao -40e-6 gzo 3.5e-6}
set fitted_command {--tau 1.1n --cm 40f --gao -40u --gzo 3.5u}

test equation-fitted-options {the four fitted terms parse, signed where they may be} -body {
    set values [apasizer::equation::read_options [concat $paper_command $fitted_command]]
    lmap name {tau cm gao gzo} {format %.3g [dict get $values $name]}
} -result {1.1e-09 4e-14 -4e-05 3.5e-06}

test equation-fitted-defaults {the four fitted terms default to zero} -body {
    set values [apasizer::equation::read_options $paper_command]
    lmap name {tau cm gao gzo} {dict get $values $name}
} -result {0.0 0.0 0.0 0.0}

test equation-negative-capacitance {cm, ca and cz refuse a negative value, cw takes one} -body {
    lmap option {--cm --ca --cz --cw} {
        set zero [catch {apasizer::equation::read_options [concat $paper_command $option 0]}]
        set negative [catch {apasizer::equation::read_options [concat $paper_command $option -1e-18]}]
        list $zero $negative
    }
} -result {{0 1} {0 1} {0 1} {0 0}}

test equation-negative-cm-dict {a values dict with a negative cm is refused too} -body {
    apasizer::equation::coefficients [circuit $unequal $nonideal {cm -1e-15}]
} -returnCodes error -result {cm must not be negative, not -1e-15}

test equation-garbled-fitted {a fitted term that is no number is refused} -body {
    apasizer::equation::coefficients [circuit $unequal $nonideal {gao abc}]
} -returnCodes error -result {gao is not a number: 'abc'}

test equation-fitted-absent {a dict without the fitted terms equals one with them at zero} -body {
    set zero {tau 0.0 cm 0.0 gao 0.0 gzo 0.0}
    set without [apasizer::equation::coefficients [circuit $unequal $nonideal]]
    set with [apasizer::equation::coefficients [circuit $unequal $nonideal $zero]]
    list [expr {$without eq $with}] [dict exists [circuit $unequal $nonideal] tau]
} -result {1 0}

test equation-fitted-applied {each fitted term on its own moves a1} -body {
    set plain [lindex [apasizer::equation::coefficients [circuit $unequal $nonideal]] 1]
    lmap {name value} $fitted {
        set a1 [lindex [apasizer::equation::coefficients [circuit $unequal $nonideal [list $name $value]]] 1]
        expr {abs($a1 - $plain) > 1e-3 * abs($plain)}
    }
} -result {1 1 1 1}

# The old rule judged every cubic with a3 < 0 unstable, so this circuit had no gm boundary. The
# figures are those of a numpy solve of the nodal equations on the imaginary axis.
test equation-negative-cw-boundary {a negative cw alone still gives one gm boundary and frequency} -body {
    set values [circuit $unequal $nonideal {cw -10e-15}]
    lassign [apasizer::equation::coefficients $values] a0 a1 a2 a3
    set f [apasizer::equation::solve $values]
    list [expr {$a3 < 0}] [format %.4g [figure $f gm_boundary_us]] [format %.4g [figure $f f_running_mhz]]
} -result {1 210.1 6.835}

# Tcl divides integers as integers, so a dict value such as ro 1500 must still be read as a double.
test equation-integer-values {integer values give the same coefficients as doubles} -body {
    set doubles [circuit $unequal $nonideal]
    set integers [dict replace $doubles r1 9000 r2 60000 ro 1500]
    set results {}
    foreach mine [apasizer::equation::coefficients $integers] \
            expected [apasizer::equation::coefficients $doubles] {
        lappend results [near $mine $expected 1e-12]
    }
    set results
} -result {1 1 1 1}

test equation-command-fitted {the command takes the fitted terms} -body {
    lindex [command equation {*}$paper_command {*}$fitted_command] 0
} -result 0

# the command's exit status

test equation-command-paper {the command prints every figure} -body {
    lassign [command equation {*}$paper_command] code output
    set names {}
    foreach line [split $output \n] {
        regexp {^(\w+) = \S+$} $line -> name
        lappend names $name
    }
    list $code $names
} -result {0 {a0 a1 a2 a3 f0_mhz r1_boundary_ohm grows_above gm_boundary_us margin f_running_mhz paper_co_agrees}}

test equation-command-refusals {every garbled input stops with status 2 and one line} -body {
    set cases {
        {--c1 4.7x --c2 4.7p --r1 4.3k --r2 56k --gm 598u}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k}
        {--c1 0 --c2 4.7p --r1 4.3k --r2 56k --gm 598u}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 -56k --gm 598u}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u --beta 0}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u --ro -1k}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u --foo 1}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm}
        {--c1 4.7p --c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u}
        {--c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 598u --cw}
    }
    lmap arguments $cases {
        lassign [command equation {*}$arguments] code output
        list $code [llength [split [string trim $output] \n]]
    }
} -result {{2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1} {2 1}}

test equation-command-unknown {no command or an unknown one stops with status 2} -body {
    list [lindex [command] 0] [lindex [command sizing] 0]
} -result {2 2}

test equation-command-no-boundary {a circuit with no boundary stops with status 1} -body {
    lindex [command equation --c1 4.7p --c2 4.7p --r1 4.3k --r2 56k --gm 20u] 0
} -result 1

cleanupTests
