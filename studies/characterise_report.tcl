# Characterisation report and its plots, sourced by studies/characterise.tcl

namespace eval ::characterise {
    variable colours {tt #1f77b4 ss #d62728 ff #2ca02c sf #9467bd fs #ff7f0e}
    variable form_colours {kit #1f77b4 restored #d62728}
}

# text

proc ::characterise::bound_words {row} {
    set info [apasizer::characterise::figure_info [dict get $row figure]]
    set unit [dict get $info unit]
    set unit [expr {$unit eq "%" ? "%" : " $unit"}]
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[format %g [dict get $row min]] to [format %g [dict get $row max]]$unit"
    }
    if {[dict exists $row min]} {
        return "at least [format %g [dict get $row min]]$unit"
    }
    return "at most [format %g [dict get $row max]]$unit"
}

# Binding rows on one figure, as "name (bound)" words
proc ::characterise::row_words {rows figure} {
    set words {}
    dict for {name row} $rows {
        if {[dict get $row figure] ne $figure || [dict get $row stretch]
                || [dict exists $row statistic]
                || (![dict exists $row min] && ![dict exists $row max])} {
            continue
        }
        set text "$name, [bound_words $row]"
        if {[dict exists $row corners]} {
            append text ", at [join [dict get $row corners] {, }]"
        }
        if {[dict exists $row samples]} {
            append text ", mismatch samples"
        }
        lappend words $text
    }
    return [expr {$words eq "" ? "no binding row" : [join $words "; "]}]
}

proc ::characterise::where {entries name} {
    set entry [dict get $entries $name]
    set text "[dict get $entry process], [format %.2f [dict get $entry vdd]] V, [format %g [dict get $entry temp]] C"
    if {[dict exists $entry seed]} {
        set text "sample [dict get $entry seed] at [dict get $entry corner]"
    }
    return $text
}

# worst cases

# {figure sense ...} in report order, a figure with both senses twice
proc ::characterise::searches {} {
    set found {}
    foreach figure [apasizer::characterise::figure_names] {
        foreach sense [dict get [apasizer::characterise::figure_info $figure] senses] {
            lappend found $figure $sense
        }
    }
    return $found
}

proc ::characterise::worst_table {context results} {
    set points [dict get $context points]
    set rows [dict get $context rows]
    set corners [dict get $context corners]
    set lines [list "| Figure | Worst | Binding rows | As the kit runs | Restored |" "|---|---|---|---|---|"]
    foreach {figure sense} [searches] {
        set info [apasizer::characterise::figure_info $figure]
        set line "| [dict get $info title] ($figure) | $sense | [row_words $rows $figure] |"
        foreach form $apasizer::characterise::coefficients {
            set worst [apasizer::characterise::worst_entry [dict get $results point] $points $form $figure $sense]
            if {$worst eq ""} {
                append line " none |"
                continue
            }
            lassign $worst name value
            set cell "[apasizer::characterise::quantity $figure $value] at [where $points $name]"
            set covering [apasizer::characterise::covering $corners [dict get $points $name]]
            if {$covering ne ""} {
                append cell " (corner $covering)"
            }
            set held [apasizer::characterise::point_rows $rows $corners [dict get $points $name]]
            lassign [split $figure .] bench figure_name
            set missed [apasizer::characterise::missed_on [apasizer::characterise::misses \
                [dict create $figure_name $value] $held $bench] $held $figure]
            if {$missed ne ""} {
                append cell ", misses [join $missed {, }]"
            }
            append line " $cell |"
        }
        lappend lines $line
    }
    return $lines
}

# Worst points that no locked corner covers, as lines of a list
proc ::characterise::uncovered_lines {context results} {
    variable form_names
    set points [dict get $context points]
    set rows [dict get $context rows]
    set corners [dict get $context corners]
    set lines {}
    foreach {figure sense} [searches] {
        foreach form $apasizer::characterise::coefficients {
            set worst [apasizer::characterise::worst_entry [dict get $results point] $points $form $figure $sense]
            if {$worst eq ""} {
                continue
            }
            lassign $worst name value
            if {[apasizer::characterise::covering $corners [dict get $points $name]] ne ""} {
                continue
            }
            set held [apasizer::characterise::point_rows $rows $corners [dict get $points $name]]
            lassign [split $figure .] bench figure_name
            set missed [apasizer::characterise::missed_on [apasizer::characterise::misses \
                [dict create $figure_name $value] $held $bench] $held $figure]
            set verdict [expr {$missed eq "" ? "meets its rows" : "misses [join $missed {, }]"}]
            lappend lines "- [dict get [apasizer::characterise::figure_info $figure] title],\
                $sense [dict get $form_names $form]: [apasizer::characterise::quantity $figure $value] at\
                [where $points $name], which $verdict."
        }
    }
    return $lines
}

# Words for one entry's misses in one form; a failed run is named once, not by each row it leaves
proc ::characterise::miss_words {results name form benches held} {
    set words {}
    foreach bench $benches {
        if {![dict exists $results $name $form $bench status]
                || [dict get $results $name $form $bench status] ne "ok"} {
            lappend words "the $bench run failed"
            continue
        }
        foreach {row value bound} [apasizer::characterise::misses \
                [dict get $results $name $form $bench figures] $held $bench] {
            set figure [dict get $held $row figure]
            if {$value eq ""} {
                lappend words "$row (no [lindex [split $figure .] 1], $bound)"
            } else {
                lappend words "$row ([apasizer::characterise::quantity $figure $value], $bound)"
            }
        }
    }
    return $words
}

# Every point that misses a binding row, one line a point and form
proc ::characterise::miss_lines {context results} {
    variable form_names
    set points [dict get $context points]
    set rows [dict get $context rows]
    set corners [dict get $context corners]
    set lines {}
    dict for {name entry} $points {
        set held [apasizer::characterise::point_rows $rows $corners $entry]
        foreach form $apasizer::characterise::coefficients {
            set words [miss_words [dict get $results point] $name $form $apasizer::characterise::benches $held]
            if {$words eq ""} {
                continue
            }
            lappend lines "- [where $points $name], [dict get $form_names $form]: [join $words {, }]."
        }
    }
    return $lines
}

# mismatch

proc ::characterise::sample_figures {} {
    set found {}
    foreach figure [apasizer::characterise::figure_names] {
        if {[lindex [split $figure .] 0] in $::characterise::sample_benches} {
            lappend found $figure
        }
    }
    return $found
}

proc ::characterise::mismatch_table {context results corner} {
    set samples [dict get $context samples]
    set lines [list "| Figure | Form | Samples | Mean | Sigma | Worst sample |" "|---|---|---:|---:|---:|---|"]
    foreach figure [sample_figures] {
        set info [apasizer::characterise::figure_info $figure]
        foreach form $apasizer::characterise::coefficients {
            set stats [apasizer::characterise::sample_statistics [dict get $results sample] $samples \
                $corner $form $figure]
            set line "| [dict get $info title] ($figure) | $form | [dict get $stats count] |"
            if {![dict exists $stats mean]} {
                append line " none | none | none |"
                lappend lines $line
                continue
            }
            set worst {}
            foreach sense [dict get $info senses] {
                lassign [dict get $stats $sense] name value
                lappend worst "$sense [apasizer::characterise::quantity $figure $value] in\
                    [where $samples $name]"
            }
            append line " [apasizer::characterise::quantity $figure [dict get $stats mean]] |\
                [apasizer::characterise::quantity $figure [dict get $stats sigma]] | [join $worst {, }] |"
            lappend lines $line
        }
    }
    return $lines
}

proc ::characterise::mismatch_count_table {context results} {
    set samples [dict get $context samples]
    set rows [dict get $context rows]
    set lines [list "| Corner | Samples | Missing a row, as the kit runs | Restored |\
        Frequency sigma/mean, as the kit runs | Restored |" "|---|---:|---|---|---:|---:|"]
    foreach corner $apasizer::characterise::mismatch_corners {
        set count [dict size [dict filter $samples script {name entry} {
            expr {[dict get $entry corner] eq $corner}
        }]]
        set line "| $corner | $count |"
        foreach form $apasizer::characterise::coefficients {
            set missing [apasizer::characterise::missing_samples [dict get $results sample] $samples \
                $corner $form $::characterise::sample_benches $rows]
            set text [llength $missing]
            if {[llength $missing] > 0} {
                set seeds [lmap name $missing {dict get $samples $name seed}]
                append text " (seeds [join $seeds {, }])"
            }
            append line " $text |"
        }
        foreach form $apasizer::characterise::coefficients {
            set stats [apasizer::characterise::sample_statistics [dict get $results sample] $samples \
                $corner $form osc.f_mhz]
            if {[dict exists $stats mean]} {
                append line " [format %.2f [expr {100.0 * [dict get $stats sigma] / [dict get $stats mean]}]]% |"
            } else {
                append line " none |"
            }
        }
        lappend lines $line
    }
    return $lines
}

# Per sample, the rows missed, one line a sample and form
proc ::characterise::sample_miss_lines {context results} {
    variable form_names
    set samples [dict get $context samples]
    set rows [dict get $context rows]
    set lines {}
    dict for {name entry} $samples {
        set held [apasizer::characterise::sample_rows $rows $entry]
        foreach form $apasizer::characterise::coefficients {
            set words [miss_words [dict get $results sample] $name $form $::characterise::sample_benches $held]
            if {$words eq ""} {
                continue
            }
            lappend lines "- [where $samples $name], [dict get $form_names $form]: [join $words {, }]."
        }
    }
    return $lines
}

# plots

# About count round steps from low to high
proc ::characterise::ticks {low high {count 5}} {
    if {$high <= $low} {
        set high [expr {$low + 1.0}]
    }
    set raw [expr {($high - $low) / $count}]
    set power [expr {10.0 ** floor(log10($raw))}]
    foreach step {1 2 2.5 5 10} {
        if {$step * $power >= $raw} {
            break
        }
    }
    set step [expr {$step * $power}]
    set ticks {}
    for {set value [expr {ceil($low / $step - 1e-9) * $step}]} {$value <= $high + 1e-9 * $step} \
            {set value [expr {$value + $step}]} {
        lappend ticks [expr {abs($value) < 1e-12 * $step ? 0.0 : $value}]
    }
    return $ticks
}

# An SVG frame: axes, ticks and labels; returns {lines transform} where transform maps x y to px
proc ::characterise::frame {x_range y_range x_label y_label title {left 60} {top 30} {width 420} {height 240}} {
    lassign $x_range x_low x_high
    lassign $y_range y_low y_high
    set lines {}
    lappend lines "<text x=\"[expr {$left + $width / 2}]\" y=\"[expr {$top - 10}]\" text-anchor=\"middle\"\
        font-size=\"13\">$title</text>"
    lappend lines "<rect x=\"$left\" y=\"$top\" width=\"$width\" height=\"$height\" fill=\"none\" stroke=\"#000000\"/>"
    set transform [list $left $top $width $height $x_low $x_high $y_low $y_high]
    foreach value [ticks $x_low $x_high] {
        lassign [to_px $transform $value $y_low] x y
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"$x\" y2=\"[expr {$y + 4}]\" stroke=\"#000000\"/>"
        lappend lines "<text x=\"$x\" y=\"[expr {$y + 16}]\" text-anchor=\"middle\" font-size=\"11\">[format %g $value]</text>"
    }
    foreach value [ticks $y_low $y_high] {
        lassign [to_px $transform $x_low $value] x y
        lappend lines "<line x1=\"[expr {$x - 4}]\" y1=\"$y\" x2=\"$x\" y2=\"$y\" stroke=\"#000000\"/>"
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"[expr {$left + $width}]\" y2=\"$y\" stroke=\"#dddddd\"/>"
        lappend lines "<text x=\"[expr {$x - 6}]\" y=\"[expr {$y + 4}]\" text-anchor=\"end\" font-size=\"11\">[format %g $value]</text>"
    }
    lappend lines "<text x=\"[expr {$left + $width / 2}]\" y=\"[expr {$top + $height + 34}]\" text-anchor=\"middle\"\
        font-size=\"12\">$x_label</text>"
    set y_middle [expr {$top + $height / 2}]
    lappend lines "<text x=\"[expr {$left - 44}]\" y=\"$y_middle\" text-anchor=\"middle\" font-size=\"12\"\
        transform=\"rotate(-90 [expr {$left - 44}] $y_middle)\">$y_label</text>"
    return [list $lines $transform]
}

proc ::characterise::to_px {transform x y} {
    lassign $transform left top width height x_low x_high y_low y_high
    return [list [format %.1f [expr {$left + $width * ($x - $x_low) / ($x_high - $x_low)}]] \
        [format %.1f [expr {$top + $height * ($y_high - $y) / ($y_high - $y_low)}]]]
}

proc ::characterise::padded {values {share 0.08}} {
    set low [tcl::mathfunc::min {*}$values]
    set high [tcl::mathfunc::max {*}$values]
    set pad [expr {$high > $low ? $share * ($high - $low) : 0.5}]
    return [list [expr {$low - $pad}] [expr {$high + $pad}]]
}

proc ::characterise::svg {width height lines} {
    return [join [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$width\" height=\"$height\"\
        viewBox=\"0 0 $width $height\" font-family=\"sans-serif\">" \
        "<rect width=\"$width\" height=\"$height\" fill=\"#ffffff\"/>" {*}$lines "</svg>"] \n]
}

# frequency against temperature at 1.8 V, a line a process and form
proc ::characterise::frequency_plot {context results path} {
    variable colours
    set points [dict get $context points]
    set series {}
    set values {}
    foreach process $apasizer::characterise::processes {
        foreach form $apasizer::characterise::coefficients {
            set line {}
            foreach temp $apasizer::characterise::temperatures {
                set name [apasizer::characterise::point_name $process 1.80 $temp]
                if {[dict exists $results point $name $form osc figures f_mhz]} {
                    set value [dict get $results point $name $form osc figures f_mhz]
                    lappend line $temp $value
                    lappend values $value
                }
            }
            lappend series $process $form $line
        }
    }
    if {$values eq ""} {
        error "no frequency at 1.8 V to plot"
    }
    lassign [frame {-50 135} [padded $values] "Temperature (C)" "Frequency (MHz)" \
        "Frequency at 1.8 V, short form: solid as the kit runs, dashed restored"] lines transform
    foreach {process form line} $series {
        set pixels {}
        foreach {temp value} $line {
            lappend pixels [join [to_px $transform $temp $value] ,]
        }
        set dash [expr {$form eq "restored" ? " stroke-dasharray=\"6 4\"" : ""}]
        lappend lines "<polyline points=\"[join $pixels]\" fill=\"none\" stroke=\"[dict get $colours $process]\"\
            stroke-width=\"2\"$dash/>"
        foreach pixel $pixels {
            lassign [split $pixel ,] x y
            lappend lines "<circle cx=\"$x\" cy=\"$y\" r=\"3\" fill=\"[dict get $colours $process]\"/>"
        }
    }
    set y 40
    foreach process $apasizer::characterise::processes {
        lappend lines "<line x1=\"500\" y1=\"$y\" x2=\"525\" y2=\"$y\" stroke=\"[dict get $colours $process]\" stroke-width=\"2\"/>"
        lappend lines "<text x=\"532\" y=\"[expr {$y + 4}]\" font-size=\"12\">$process</text>"
        incr y 18
    }
    apasizer::ngspice::write_file $path "[svg 580 320 $lines]\n"
}

# OUT of one run from EN on, as the least and greatest value of each of columns time slices
proc ::characterise::startup_plot {folder title t_start path {columns 700}} {
    lassign [apasizer::bench::read_run $folder osc_wave.dat 3] times enable out supply
    set t_end [lindex $times end]
    set slices [lrepeat $columns {}]
    foreach time $times value $out {
        set index [expr {min($columns - 1, int($columns * $time / $t_end))}]
        lset slices $index end+1 $value
    }
    lassign [frame [list 0.0 [expr {1e6 * $t_end}]] [padded $out 0.05] "Time (us)" "OUT (V)" $title \
        60 30 600 240] lines transform
    set upper {}
    set lower {}
    for {set index 0} {$index < $columns} {incr index} {
        set slice [lindex $slices $index]
        if {$slice eq ""} {
            continue
        }
        set time [expr {1e6 * $t_end * ($index + 0.5) / $columns}]
        lappend upper [join [to_px $transform $time [tcl::mathfunc::max {*}$slice]] ,]
        lappend lower [join [to_px $transform $time [tcl::mathfunc::min {*}$slice]] ,]
    }
    lappend lines "<polygon points=\"[join [concat $upper [lreverse $lower]]]\" fill=\"#1f77b4\" stroke=\"#1f77b4\" stroke-width=\"0.5\"/>"
    foreach {time label} [list 0.5 "EN" [expr {0.5 + $t_start}] "start-up"] {
        lassign [to_px $transform $time [lindex [padded $out 0.05] 1]] x y
        lassign [to_px $transform $time [lindex [padded $out 0.05] 0]] - y_bottom
        lappend lines "<line x1=\"$x\" y1=\"$y\" x2=\"$x\" y2=\"$y_bottom\" stroke=\"#d62728\" stroke-dasharray=\"4 3\"/>"
        lappend lines "<text x=\"[expr {$x + 4}]\" y=\"[expr {$y + 14}]\" font-size=\"11\" fill=\"#d62728\">$label</text>"
    }
    apasizer::ngspice::write_file $path "[svg 700 320 $lines]\n"
}

# Histogram of the samples' frequency, a panel a corner and form: the forms lie apart at the cold
# corners, so each panel has bins of its own
proc ::characterise::histogram_plot {context results path} {
    variable form_colours
    variable form_names
    variable histogram_bins
    set samples [dict get $context samples]
    set lines {}
    set top 30
    foreach form $apasizer::characterise::coefficients {
        set left 60
        foreach corner $apasizer::characterise::mismatch_corners {
            set values {}
            dict for {name entry} $samples {
                if {[dict get $entry corner] eq $corner
                        && [dict exists $results sample $name $form osc figures f_mhz]} {
                    lappend values [dict get $results sample $name $form osc figures f_mhz]
                }
            }
            if {[llength $values] < 2} {
                error "fewer than two mismatch frequencies at $corner, $form"
            }
            lassign [padded $values 0.02] low high
            set width [expr {($high - $low) / $histogram_bins}]
            set bins [lrepeat $histogram_bins 0]
            foreach value $values {
                set index [expr {min($histogram_bins - 1, int(($value - $low) / $width))}]
                lset bins $index [expr {[lindex $bins $index] + 1}]
            }
            set most [tcl::mathfunc::max {*}$bins]
            lassign [frame [list $low $high] [list 0 [expr {$most * 1.15}]] "Frequency (MHz)" "Samples" \
                "$corner, [dict get $form_names $form]" $left $top 240 200] panel transform
            lappend lines {*}$panel
            set index 0
            foreach count $bins {
                set from [expr {$low + $index * $width}]
                lassign [to_px $transform $from $count] x y
                lassign [to_px $transform [expr {$from + $width}] 0] x_end y_base
                if {$count > 0} {
                    lappend lines "<rect x=\"$x\" y=\"$y\" width=\"[format %.1f [expr {$x_end - $x}]]\"\
                        height=\"[format %.1f [expr {$y_base - $y}]]\" fill=\"[dict get $form_colours $form]\"\
                        fill-opacity=\"0.6\" stroke=\"[dict get $form_colours $form]\"/>"
                }
                incr index
            }
            incr left 320
        }
        incr top 290
    }
    apasizer::ngspice::write_file $path "[svg 980 580 $lines]\n"
}

# report

proc ::characterise::write_report {context results} {
    variable report
    variable plots
    variable form_names
    set options [dict get $context options]
    set simulation [dict get $context simulation]
    set points [dict get $context points]
    set samples [dict get $context samples]
    set rows [dict get $context rows]

    set failed [concat \
        [apasizer::characterise::failures [dict get $results point] $points $apasizer::characterise::benches] \
        [apasizer::characterise::failures [dict get $results sample] $samples $::characterise::sample_benches]]

    set first "Generated by `[dict get $context command]` at commit [dict get $context commit], with\
        [dict get $context tree], by [apasizer::ngspice::version]. Do not edit."
    if {[dict get $simulation commit] ne [dict get $context commit]} {
        append first " The runs were simulated at commit [dict get $simulation commit] by\
            `[dict get $simulation command]`."
    }
    set form [dict get $options --form]
    set deck_words [expr {$form eq "short" ? "short decks (benches/*_short.sp, 2 ns steps)" :
        "full decks (benches/osc.sp, push.sp and ripple.sp)"}]
    set lines [list $first "" "# Characterisation" ""]
    set left_out [lmap bench $apasizer::characterise::benches {
        if {$bench in $::characterise::sample_benches} continue
        set bench
    }]
    set text "The schematic [relative [dict get $options --netlist]] was run with the bias cell\
        [relative [apasizer::size::bias_netlist]] at 45 points, the five process corners at 1.62, 1.80\
        and 1.98 V and at -40, 27 and 125 C, with typical passives. The osc, push and ripple benches\
        ran their $deck_words, the bias bench its one deck. The [join $::characterise::sample_benches {, }]\
        [expr {[llength $::characterise::sample_benches] == 1 ? "bench" : "benches"}] also ran\
        $apasizer::characterise::seeds fixed-seed mismatch samples (seeds 1 to\
        $apasizer::characterise::seeds) at each of the locked corners\
        [join $apasizer::characterise::mismatch_corners {, }], with the kit's mismatch switch on as the\
        sign-off sets it."
    if {$left_out ne ""} {
        append text " The [join $left_out {, }] [expr {[llength $left_out] == 1 ? "bench was" : "benches were"}]\
            left out at the samples (--sample-benches)."
    }
    lappend lines $text ""
    lappend lines "Every run went twice. As the kit runs, ngspice drops the tc1 and tc2 of every\
        res_xhigh_po body, as in every signed-off run. Restored, each res_xhigh_po instance is swapped\
        for the kit's subcircuit with those coefficients put back (lib/apasizer/restc.tcl), which is what\
        silicon does. Every deck carries the kit's ngspice settings (ngbehavior=hsa, ng_nomodcheck) and\
        one ngspice thread." ""
    set cpu [dict get $context cpu]
    if {[dict exists $simulation wall]} {
        lappend lines "The [dict get $context total] runs are in [relative [dict get $options --runs]]. The last\
            simulation started [dict get $simulation started], ran [dict get $simulation simulated] of them\
            with [dict get $simulation jobs] jobs in [format %.0f [dict get $simulation wall]] s\
            ([format %.1f [expr {[dict get $simulation wall] / 60.0}]] minutes), and the runs took\
            [format %.0f $cpu] s of one core in all." ""
    } else {
        lappend lines "The [dict get $context total] runs are in [relative [dict get $options --runs]];\
            their simulation did not finish. The runs that finished took [format %.0f $cpu] s of one core." ""
    }

    lappend lines "## Worst cases" ""
    lappend lines "The worst point of every figure over the 45 points, in each form, with the locked corner\
        that covers it where there is one. A figure bound from both sides is searched both ways, and a\
        run that gave no value of the figure is passed over here and listed among the points that miss. The\
        binding rows are those of signoff/vdiba_osc.limits.toml, and a row that names corners holds only\
        at points that a named corner covers." ""
    lappend lines {*}[worst_table $context $results] ""
    set uncovered [uncovered_lines $context $results]
    lappend lines "### Worst points outside the locked corners" ""
    if {$uncovered eq ""} {
        lappend lines "Every worst point lies on a locked corner." ""
    } else {
        lappend lines "These worst points lie on no locked corner:" "" {*}$uncovered ""
    }
    set misses [miss_lines $context $results]
    lappend lines "### Points that miss a binding row" ""
    if {$misses eq ""} {
        lappend lines "Every point meets every binding row in both forms." ""
    } else {
        lappend lines {*}$misses ""
    }

    lappend lines "## Mismatch" ""
    lappend lines "A sample is held to every binding row that holds at its corner, those for mismatch\
        samples among them. The table counts the samples that miss one or failed, and gives the\
        frequency's sigma over mean, which the stretch row freq_sigma bounds at\
        [format %g [expr {100 * [dict get $rows freq_sigma max]}]]% over [format %.0f [dict get $rows freq_sigma samples]]\
        samples at tt." ""
    lappend lines {*}[mismatch_count_table $context $results] ""
    set sample_misses [sample_miss_lines $context $results]
    if {$sample_misses ne ""} {
        lappend lines "The samples that miss:" "" {*}$sample_misses ""
    }
    foreach corner $apasizer::characterise::mismatch_corners {
        lappend lines "### $corner" "" {*}[mismatch_table $context $results $corner] ""
    }

    lappend lines "## Plots" ""
    file mkdir $plots
    set plot_errors {}
    if {[catch {frequency_plot $context $results [file join $plots frequency_1v80.svg]} message]} {
        lappend plot_errors "frequency against temperature: $message"
    }
    lappend lines "!\[Frequency against temperature at 1.8 V\](characterisation/frequency_1v80.svg)" ""
    set slowest [apasizer::characterise::worst_entry [dict get $results point] $points kit osc.t_start_us greatest]
    if {$slowest eq ""} {
        lappend plot_errors "start-up: no point gave a start-up time"
    } else {
        lassign $slowest name value
        set folder [apasizer::characterise::run_folder [dict get $options --runs] kit osc $name]
        set title "OUT at [where $points $name], as the kit runs: start-up [apasizer::characterise::quantity osc.t_start_us $value]"
        if {[catch {startup_plot $folder $title $value [file join $plots startup_slowest.svg]} message]} {
            lappend plot_errors "start-up: $message"
        }
        lappend lines "The slowest start-up of the points, as the kit runs, is at [where $points $name]. The plot\
            shows the least and greatest value of OUT in each of 700 time slices." ""
        lappend lines "!\[Start-up at the slowest point\](characterisation/startup_slowest.svg)" ""
    }
    if {[catch {histogram_plot $context $results [file join $plots frequency_mismatch.svg]} message]} {
        lappend plot_errors "histogram: $message"
    }
    lappend lines "!\[Frequency over the mismatch samples\](characterisation/frequency_mismatch.svg)" ""

    lappend lines "## Tables" ""
    lappend lines "A table for each figure and supply, a row a process and two columns a temperature. \"missed\"\
        marks a value that misses a binding row held at that point, \"none\" a run that finished without the\
        figure and \"failed\" a run that failed." ""
    foreach figure [apasizer::characterise::figure_names] {
        set info [apasizer::characterise::figure_info $figure]
        lappend lines "### [dict get $info title] ($figure, [dict get $info unit])" ""
        lappend lines "Binding rows: [row_words $rows $figure]." ""
        foreach vdd $apasizer::characterise::supplies {
            lappend lines "At $vdd V:" ""
            lappend lines {*}[apasizer::characterise::figure_table [dict get $results point] $points \
                [dict get $context corners] $rows $figure $vdd] ""
        }
    }

    set complete [expr {$failed eq "" && $plot_errors eq ""}]
    lappend lines "## Failed runs" ""
    if {$complete} {
        lappend lines "Every run finished and gave its figures."
    } else {
        lappend lines "The characterisation failed. These runs or plots leave a hole in the report:" ""
        foreach {name form bench reason} $failed {
            set entries [expr {[dict exists $points $name] ? $points : $samples}]
            lappend lines "- $bench at [where $entries $name], [dict get $form_names $form]: [relative $reason]"
        }
        foreach message $plot_errors {
            lappend lines "- plot of $message"
        }
    }
    apasizer::ngspice::write_file $report "[join $lines \n]\n"
    return [expr {!$complete}]
}
