#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# startup.tcl     Start-up waveforms and lock figures at tt
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] records.tcl]
source [file join [file dirname [file normalize [info script]]] plots.tcl]

namespace eval startup {
    variable root      $::record::root
    variable config    signoff/bq_lo.toml
    variable corner    tt
    variable enable_ns 5.0
    variable window_ns 20.0
    variable columns   {core_i}

    # figure, unit, format
    variable figures {
        freq_mhz        MHz %.2f
        iq_phase_deg    deg %.2f
        quad_error_deg  deg %.3f
        phase_0_90_deg    deg %.2f
        phase_90_180_deg  deg %.2f
        phase_180_270_deg deg %.2f
        phase_270_0_deg   deg %.2f
        four_phase_error_deg deg %.3f
        lo_amplitude_mv mV  %.1f
        iq_imbalance_db dB  %.4f
        power_mw        mW  %.3f
        lock_pos_ns     ns  %.2f
        lock_neg_ns     ns  %.2f
        first_swing_pos {}  %d
        first_swing_neg {}  %d
        kick_follows    {}  %d
    }
}

# ---------------------------------------------------------------- waveform window
# Samples of the named columns from start to start + length (s), with time
# in ns from start, as whitespace-separated text for gnuplot. Reads the file
# with bench/bq_post.tcl's reader in a child interpreter.
proc startup::window {path columns start length} {
    set post [file join $::record::root bench bq_post.tcl]
    set reader [interp create]
    try {
        $reader eval [list source $post]
        set wave [$reader eval [list read_waveform $path [concat time $columns]]]
    } finally {
        interp delete $reader
    }
    set times [dict get $wave time]
    set end [expr {$start + $length}]
    if {[lindex $times 0] > $start || [lindex $times end] < $end} {
        error "$path: the run does not cover [expr {$start * 1e9}] to [expr {$end * 1e9}] ns"
    }

    set text "# time_ns $columns\n"
    set count 0
    set index 0
    foreach time $times {
        if {$time >= $start && $time <= $end} {
            set line [format %.4f [expr {($time - $start) * 1e9}]]
            foreach name $columns {
                append line [format " %.5f" [lindex [dict get $wave $name] $index]]
            }
            append text $line\n
            incr count
        }
        incr index
    }
    if {$count < 100} {
        error "$path: only $count samples in the window"
    }
    return $text
}

# Both kicks on one panel: core I's drains, which show the first swing
# following the kick, with the kick and both lock times marked. The LO
# outputs are left out to keep the PNG small.
proc startup::plot {work png figures} {
    variable enable_ns
    variable window_ns
    variable columns
    set start [expr {$enable_ns * 1e-9}]
    set length [expr {$window_ns * 1e-9}]
    set series {}
    set marks {{1 kick}}
    foreach sign {pos neg} title {positive negative} {
        set data [file join $work startup_$sign.plot]
        record::write_file $data [window [file join $work function_$sign.dat] $columns $start $length]
        lappend series [list $data 1 2 "core I drains, $title kick"]
        lappend marks [list [dict get $figures lock_${sign}_ns] "lock, $title"]
    }
    plot::stack $png "time after the enable edge (ns)" [list [list \
        -title "BQ500 start-up at tt, code 13 (extracted core)" \
        -ylabel "v(i_p) - v(i_n) (V)" -xrange [list 0 $window_ns] -yrange {-0.6 0.6} \
        -key {bottom right} -vmarks $marks -series $series]]
}

# The four LO outputs of both kicks, one panel each, from the enable edge.
# Eight dense traces make a PNG of about 100 kB, which stays under build/.
proc startup::outputs_plot {work png figures} {
    variable enable_ns
    variable window_ns
    variable corner
    set start [expr {$enable_ns * 1e-9}]
    set length [expr {$window_ns * 1e-9}]
    set outputs {lo0 lo90 lo180 lo270}
    set panels {}
    foreach sign {pos neg} title {positive negative} {
        set data [file join $work outputs_$sign.plot]
        record::write_file $data [window [file join $work function_$sign.dat] $outputs $start $length]
        set series {}
        set column 2
        foreach name $outputs {
            lappend series [list $data 1 $column $name]
            incr column
        }
        lappend panels [list -title "BQ500 LO outputs at $corner, $title kick" \
            -ylabel "differential (V)" -xrange [list 0 $window_ns] -yrange {-0.6 0.6} \
            -key {bottom right} -vmarks [list {1 kick} [list [dict get $figures lock_${sign}_ns] lock]] \
            -series $series]
    }
    plot::stack $png "time after the enable edge (ns)" $panels 200000
}

# Cell and view of each netlist that signoff wrote for the run.
proc startup::views {out} {
    set views {}
    foreach path [lsort [glob -nocomplain -directory [file join $out netlists] *.spice]] {
        set name [file tail $path]
        if {[regexp {^(\w+)\.schematic\.spice$} $name -> cell]} {
            lappend views $cell schematic
        } elseif {[regexp {^(\w+)\.spice$} $name -> cell]} {
            lappend views $cell "extracted from the layout"
        }
    }
    if {[llength $views] == 0} {
        error "[file join $out netlists]: no netlist of the run"
    }
    return $views
}

proc startup::table {figures views} {
    set text [format "%-22s %12s  %s\n" figure value unit]
    foreach {name unit format} $::startup::figures {
        append text [format "%-22s %12s  %s\n" $name [format $format [dict get $figures $name]] $unit]
    }
    append text "\n"
    foreach {cell view} $views {
        append text [format "%-22s %s\n" $cell $view]
    }
    return $text
}

# ---------------------------------------------------------------- record
proc startup::summary {figures status work} {
    variable config
    variable corner
    variable enable_ns
    variable window_ns
    variable columns
    set text [record::banner runs/startup "Start-up and lock of the LO at tt, both kicks"]
    append text "make startup on [record::today] (tools/startup.tcl) ran the function bench\n"
    append text "once with\n"
    append text "  signoff sim $config function --corner $corner --samples 0 --out build/startup\n"
    append text "after make layout. The bench reaches bq_quad, so both cores, both banks\n"
    append text "and the coupling are the drawn core extracted by Magic (capacitance\n"
    append text "only), with bq_bias and bq_buf from their schematics. It runs at code 13,\n"
    append text "enables the LO at [format %g $enable_ns] ns and kicks core I 1 ns later, once each way,\n"
    append text "300 ns each. Only tt was run, and no mismatch samples.\n\n"

    append text "1. Figures printed by bench/bq_post.tcl function\n\n"
    append text [format "   %-18s %12s  %s\n" figure value unit]
    foreach {name unit format} $::startup::figures {
        append text [format "   %-18s %12s  %s\n" $name [format $format [dict get $figures $name]] $unit]
    }
    append text "   The lock times count from the enable edge to the first lo0 cycle\n"
    append text "   after which every cycle is in order and within 5 deg of quadrature.\n"
    append text "   A first swing of 1 (-1) means core I's drains first part with d_p\n"
    append text "   high (low), which follows a positive (negative) kick.\n\n"

    append text "2. Row verdicts printed by signoff sim\n\n"
    append text "   signoff sim words each verdict \"on the schematic\", and its closing line\n"
    append text "   names bq_bias and bq_buf as the only schematic cells of this run.\n"
    set lines [record::verdicts [file join [file dirname $work] startup.log]]
    if {[llength $lines] == 0} {
        append text "   none printed\n"
    }
    foreach line $lines {
        append text "   $line\n"
    }
    append text "\n3. Figure\n\n"
    append text "   doc/plots/startup.png shows core I's differential drain voltage\n"
    append text "   (core_i, v(i_p) - v(i_n) inside bq_quad) for $window_ns ns from the enable\n"
    append text "   edge, for both kicks, from function_pos.dat and function_neg.dat of this\n"
    append text "   run, with the kick and both lock times marked. The LO outputs are not\n"
    append text "   drawn, and the waveforms are not kept.\n"
    if {$status != 0} {
        append text "\n   signoff sim exited non-zero: a row above missed (see build/startup.log).\n"
    }
    return $text
}

proc startup::main {arguments} {
    variable root
    variable config
    variable corner
    set options [dict merge [dict create \
        --config $config \
        --corner $corner \
        --out [file join $root build startup] \
        --results [file join $root runs startup] \
        --png [file join $root doc plots startup.png] \
        --outputs-png "" \
        --run 1] $arguments]
    set config [dict get $options --config]
    set corner [dict get $options --corner]
    set out [dict get $options --out]
    set results [dict get $options --results]
    set work [file join $out spec function $corner]

    set status 0
    if {[dict get $options --run]} {
        set label [file tail $out]
        set status [dict get [record::pool::run [file dirname $out] 1 [list [list $label \
            signoff sim $config function --corner $corner --samples 0 --out $out]]] $label]
    }

    set figures [record::read_figures [file join $work post.log]]
    foreach {name unit format} $::startup::figures {
        if {![dict exists $figures $name]} {
            error "[file join $work post.log]: no $name"
        }
    }

    puts "function bench at $corner, code 13, $config"
    puts -nonewline [table $figures [views $out]]
    if {[dict get $options --png] ne ""} {
        plot $work [dict get $options --png] $figures
    }
    if {[dict get $options --outputs-png] ne ""} {
        puts "start-up plot: [outputs_plot $work [dict get $options --outputs-png] $figures]"
    }
    if {$results ne ""} {
        record::write_file [file join $results summary.txt] [summary $figures $status $out]
        set csv "figure,value\n"
        foreach {name unit format} $::startup::figures {
            append csv "$name,[dict get $figures $name]\n"
        }
        record::write_file [file join $results figures.csv] $csv
    }
    if {$status != 0} {
        error "signoff sim exited $status, see [file dirname $out]/[file tail $out].log"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {startup::main $argv} message]} {
        puts stderr "startup: $message"
        exit 1
    }
}
