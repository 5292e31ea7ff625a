#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# plots.tcl     gnuplot driver for the recorded tables
# ------------------------------------------------------------------------
# Sourced by the record scripts. Run as a script it remakes the plots
# named on the command line from the tables under runs/.

package require Tcl 8.6

namespace eval plot {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable work  [file join $root build plots]
    variable size  {640 400}
    variable font  "sans,9"
    variable limit 60000
    variable colors {#1f5fa8 #c0392b #2e8b57 #8e44ad #d68910}
}

# ---------------------------------------------------------------- tables
# Returns {header rows}, every cell a number or NaN for an empty cell.
proc plot::read_csv {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    set header [split [lindex $lines 0] ,]
    if {[llength $header] < 2} {
        error "$path: the header names fewer than two columns"
    }
    foreach name $header {
        if {$name eq "" || [string is double -strict $name]} {
            error "$path: no header line"
        }
    }

    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "$path: line $number has [llength $cells] cells, the header names [llength $header]"
        }
        set row {}
        foreach cell $cells {
            set cell [string trim $cell]
            if {$cell eq ""} {
                set cell NaN
            } elseif {![string is double -strict $cell]} {
                error "$path: line $number: '$cell' is not a number"
            }
            lappend row $cell
        }
        lappend rows $row
    }
    if {[llength $rows] < 2} {
        error "$path: fewer than two rows"
    }
    return [list $header $rows]
}

proc plot::column_index {header name path} {
    set index [lsearch -exact $header $name]
    if {$index < 0} {
        error "$path: no column named $name"
    }
    return $index
}

proc plot::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc plot::quote {text} {
    return "\"[string map {\\ \\\\ \" \\\"} $text]\""
}

# ---------------------------------------------------------------- script pieces
proc plot::preamble {png} {
    variable size
    variable font
    set text "set terminal pngcairo size [join $size ,] font [quote $font] linewidth 1.2 noenhanced\n"
    append text "set output [quote $png]\n"
    append text "set grid lc rgb \"#d0d0d0\"\n"
    append text "set key top right box opaque samplen 2 spacing 1.1\n"
    return $text
}

# Option list of one panel: title, axis labels and ranges, horizontal marks
# and vertical marks ({value title} pairs), a shaded band {low high title}
# and log scales.
proc plot::axes {options} {
    set text ""
    foreach {key command} {-title title -xlabel xlabel -ylabel ylabel -y2label y2label} {
        if {[dict exists $options $key]} {
            append text "set $command [quote [dict get $options $key]]\n"
        } else {
            append text "unset $command\n"
        }
    }
    foreach {key axis} {-xrange x -yrange y -y2range y2} {
        if {[dict exists $options $key]} {
            lassign [dict get $options $key] low high
            append text "set ${axis}range \[$low:$high\]\n"
        } else {
            append text "set ${axis}range \[*:*\]\n"
        }
    }
    if {[dict exists $options -y2label]} {
        append text "set ytics nomirror\nset y2tics\n"
    } else {
        append text "set ytics mirror\nunset y2tics\n"
    }
    set corner [expr {[dict exists $options -key] ? [dict get $options -key] : "top right"}]
    append text "set key $corner\nunset arrow\nunset label\n"
    if {[dict exists $options -vmarks]} {
        set tag 1
        foreach mark [dict get $options -vmarks] {
            lassign $mark value title
            append text "set arrow $tag from $value, graph 0 to $value, graph 1 nohead dt 3 lc rgb \"#606060\"\n"
            set height [expr {0.94 - 0.06 * (($tag - 1) % 3)}]
            append text "set label $tag [quote $title] at $value, graph $height offset 0.5,0 font \",8\"\n"
            incr tag
        }
    }
    foreach axis {x y} {
        if {[dict exists $options -log$axis] && [dict get $options -log$axis]} {
            append text "set logscale $axis\nset format $axis \"10^{%L}\"\n"
        } else {
            append text "unset logscale $axis\nset format $axis \"%g\"\n"
        }
    }
    return $text
}

# Plot elements of the marks and band, drawn under the series.
proc plot::decorations {options} {
    set elements {}
    if {[dict exists $options -band]} {
        lassign [dict get $options -band] low high title
        lappend elements "$low with filledcurves y=$high fc rgb \"#f3dcb0\" fs solid 0.8 noborder title [quote $title]"
    }
    if {[dict exists $options -marks]} {
        foreach mark [dict get $options -marks] {
            lassign $mark value title
            lappend elements "$value with lines dt 2 lw 1.5 lc rgb \"#606060\" title [quote $title]"
        }
    }
    return $elements
}

# One element per series {data xcol ycol title ?axis?}, columns counted from 1.
proc plot::series_elements {series} {
    variable colors
    set elements {}
    set index 0
    foreach item $series {
        lassign $item data x y title axis
        if {$axis eq ""} {
            set axis y1
        }
        set color [lindex $colors [expr {$index % [llength $colors]}]]
        lappend elements "[quote $data] using $x:$y axes x1$axis with lines lw 1.6 lc rgb \"$color\" title [quote $title]"
        incr index
    }
    return $elements
}

# The size limit holds the committed plots small. A plot that stays under
# build/ may pass a larger one.
proc plot::run {script png {limit ""}} {
    if {$limit eq ""} {
        set limit $::plot::limit
    }
    file delete -force $png
    file mkdir [file dirname $png]
    if {[catch {exec gnuplot $script 2>@1} message]} {
        error "gnuplot failed on $script: $message"
    }
    if {![file isfile $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
    if {[file size $png] > $limit} {
        error "$png is [file size $png] bytes, over $limit"
    }
    return $png
}

# ------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------

# X-y line plot of several columns of one CSV table against one column.
#   plot::lines PNG CSV -x COLUMN -series {{COLUMN TITLE ?y1|y2?} ...}
#       ?-title T? ?-xlabel L? ?-ylabel L? ?-y2label L? ?-xrange {lo hi}?
#       ?-yrange {lo hi}? ?-y2range {lo hi}? ?-marks {{VALUE TITLE} ...}?
#       ?-vmarks {{VALUE TITLE} ...}? ?-band {LOW HIGH TITLE}?
#       ?-key {bottom left}? ?-logx 1? ?-logy 1? ?-points 1?
# Empty cells are left out of their line. Returns the PNG path.
proc plot::lines {png csv args} {
    variable work
    set options [dict create {*}$args]
    foreach key {-x -series} {
        if {![dict exists $options $key]} {
            error "plot::lines needs $key"
        }
    }
    lassign [read_csv $csv] header rows

    set name [file rootname [file tail $png]]
    set data [file join $work $name.dat]
    set columns [list [column_index $header [dict get $options -x] $csv]]
    set series {}
    set position 2
    foreach item [dict get $options -series] {
        lassign $item column title axis
        lappend columns [column_index $header $column $csv]
        lappend series [list $data 1 $position $title $axis]
        incr position
    }
    set text ""
    foreach row $rows {
        set line {}
        foreach index $columns {
            lappend line [lindex $row $index]
        }
        append text [join $line " "]\n
    }
    write_file $data $text

    set script [preamble $png]
    append script [axes $options]
    set elements [concat [decorations $options] [series_elements $series]]
    if {[dict exists $options -points] && [dict get $options -points]} {
        set elements [lmap element $elements {
            regsub {with lines lw 1.6} $element {with linespoints lw 1.6 pt 7 ps 0.5}
        }]
    }
    append script "plot [join $elements ", \\\n     "]\n"
    set path [file join $work $name.gp]
    write_file $path $script
    return [run $path $png]
}

# Panels stacked one above the other with a shared x axis. Each panel is an
# option list as for plot::lines, with -series {{DATA XCOL YCOL TITLE} ...}
# naming whitespace-separated data files and their columns (from 1).
proc plot::stack {png xlabel panels {limit ""}} {
    variable work
    variable size
    set count [llength $panels]
    set script [preamble $png]
    append script "set multiplot layout $count,1\n"
    set height [expr {1.0 / $count}]
    set index 0
    foreach panel $panels {
        set options [dict create {*}$panel]
        if {$index == $count - 1} {
            dict set options -xlabel $xlabel
        }
        append script [axes $options]
        append script "set lmargin 10\nset rmargin 3\n"
        set elements [concat [decorations $options] [series_elements [dict get $options -series]]]
        append script "plot [join $elements ", \\\n     "]\n"
        incr index
    }
    append script "unset multiplot\n"
    set path [file join $work [file rootname [file tail $png]].gp]
    write_file $path $script
    return [run $path $png $limit]
}

# ------------------------------------------------------------------------
# Recorded plots
# ------------------------------------------------------------------------

namespace eval plot::recorded {}

# Frequency at each trim code at three corners against the LO target.
# Quadrature-mode frequency of the model (dashed) and the transistors
# (solid) against the coupling capacitance at tt, ss and ff, and the tt
# phase of both in a panel below.
proc plot::recorded::model_cx {} {
    set root $::plot::root
    set csv [file join $root runs model cx_sweep.csv]
    set png [file join $root doc plots model_cx.png]
    lassign [plot::read_csv $csv] header rows
    set names {cx_ff schematic_ss_mhz model_ss_mhz schematic_tt_mhz model_tt_mhz
        schematic_ff_mhz model_ff_mhz schematic_tt_deg model_tt_deg}
    set indices [lmap name $names {plot::column_index $header $name $csv}]
    set data [file join $::plot::work model_cx.dat]
    set text ""
    foreach row $rows {
        append text [join [lmap index $indices {lindex $row $index}] " "]\n
    }
    plot::write_file $data $text

    set script [plot::preamble $png]
    append script "set multiplot layout 2,1\nset lmargin 10\nset rmargin 3\n"
    append script "set title \"BQ500 quadrature-mode frequency, code 13, cores and banks, schematic solid, model dashed\"\n"
    append script "set ylabel \"frequency (MHz)\"\nset xrange \[0:200\]\nset key top left box opaque\n"
    set elements {}
    foreach {column title color} {2 ss "#1f5fa8" 4 tt "#c03030" 6 ff "#2e8b57"} {
        lappend elements "[plot::quote $data] using 1:$column with linespoints lw 1.6 pt 7 ps 0.6 lc rgb \"$color\" title \"$title\""
        lappend elements "[plot::quote $data] using 1:[expr {$column + 1}] with linespoints lw 1.6 dt 2 pt 6 ps 0.6 lc rgb \"$color\" notitle"
    }
    append script "plot [join $elements ", \\\n     "]\n"
    append script "unset title\nset ylabel \"tt I to Q phase (deg)\"\nset yrange \[80:100\]\n"
    append script "set xlabel \"coupling capacitance per path (fF)\"\nset key bottom right box opaque\n"
    append script "plot [plot::quote $data] using 1:8 with linespoints lw 1.6 pt 7 ps 0.6 lc rgb \"#c03030\" title \"schematic\", \\\n"
    append script "     [plot::quote $data] using 1:9 with linespoints lw 1.6 dt 2 pt 6 ps 0.6 lc rgb \"#c03030\" title \"model\"\n"
    append script "unset multiplot\n"
    set path [file join $::plot::work model_cx.gp]
    plot::write_file $path $script
    return [plot::run $path $png]
}

proc plot::recorded::freq_vs_code {} {
    set root $::plot::root
    set csv [file join $root runs trim_table codes.csv]
    set target 500.0
    set band 1.5
    set low [expr {$target * (1 - $band / 100.0)}]
    set high [expr {$target * (1 + $band / 100.0)}]
    plot::lines [file join $root doc plots freq_vs_code.png] $csv \
        -x code -points 1 \
        -series {{f_ss_mhz "ss, 1.7 V, -40 C"} {f_tt_mhz "tt, 1.8 V, 27 C"} {f_ff_mhz "ff, 1.9 V, 85 C"}} \
        -title "BQ500 LO frequency against trim code (schematic, drawn wire loads)" \
        -xlabel "trim code" -ylabel "LO frequency (MHz)" -xrange {0 31} \
        -marks [list [list $target "500 MHz target"]] \
        -band [list $low $high "target +/-1.5 %"]
}

proc plot::main {names} {
    if {[llength $names] == 0} {
        set names [lsort [info commands ::plot::recorded::*]]
        set names [lmap name $names {namespace tail $name}]
    }
    foreach name $names {
        if {[info commands ::plot::recorded::$name] eq ""} {
            error "no recorded plot named $name"
        }
        puts [recorded::$name]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {plot::main $argv} message]} {
        puts stderr "plots: $message"
        exit 1
    }
}
