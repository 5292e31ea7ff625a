#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# detune.tcl     Quadrature error against core Q load detuning
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] cx_sweep.tcl]

namespace eval detune {
    variable steps   {0 1 -1}
    variable run_ns  300
    variable budget  1.6
}

# Copy of bq_core named bq_core_detuned, with both loads longer by the
# given percentage, every one of their four segments alike.
proc detune::core_netlist {source percent} {
    set text [sweep::read_file [file join $source bq_core.spice]]
    set scale [expr {1.0 + $percent / 100.0}]
    set result ""
    set changed 0
    foreach line [split $text \n] {
        if {[regexp {^(xload_\S+\s.*\sl=)(\S+)(.*)$} $line -> head length tail]} {
            set line "$head[format %.6g [expr {$length * $scale}]]$tail"
            incr changed
        }
        append result $line\n
    }
    if {$changed != 8} {
        error "bq_core.spice has $changed load segments, 8 expected"
    }
    set count [regsub -all -line {^(\.subckt|\.ends)\s+bq_core\M} $result {\1 bq_core_detuned} result]
    if {$count != 2} {
        error "bq_core.spice: subcircuit name not found"
    }
    return $result
}

proc detune::quad_netlist {source} {
    set text [sweep::read_file [file join $source bq_quad.spice]]
    set count [regsub -line {^(xcore_q\s.*\s)bq_core\s*$} $text {\1bq_core_detuned} text]
    if {$count != 1} {
        error "bq_quad.spice has no xcore_q instance of bq_core"
    }
    return $text
}

proc detune::main {arguments} {
    variable steps
    variable run_ns
    variable budget
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build sweeps detune] \
        --results "" \
        --cx ""]]
    set work [dict get $options --work]
    set cx_ff [dict get $options --cx]
    set results [dict get $options --results]
    if {$results eq ""} {
        set results [expr {$cx_ff eq "" ? [file join $sweep::root runs detune] : $work}]
    }
    file mkdir $work $results

    # netlists and decks
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    set stop_ns [expr {[dict get $settings enable_ns] + $run_ns}]
    set decks {}
    foreach percent $steps {
        set folder [file join $work detune_$percent]
        file mkdir $folder
        set variants {}
        if {$cx_ff ne ""} {
            dict set variants bq_couple [file join $folder bq_couple.spice]
            sweep::write_file [dict get $variants bq_couple] [cx::couple_netlist $cx_ff]
        }
        set quad ""
        if {$percent != 0} {
            dict set variants bq_core_detuned [file join $folder bq_core_detuned.spice]
            sweep::write_file [dict get $variants bq_core_detuned] [core_netlist $source $percent]
            set quad [file join $folder bq_quad.spice]
            sweep::write_file $quad [quad_netlist $source]
        }
        lappend decks [sweep::lo_run $folder $source $settings $stop_ns $variants $quad]
    }

    sweep::run_decks $decks

    # measurements
    set csv "detune_pct,freq_mhz,iq_phase_deg,quad_error_deg,lo_amplitude_mv,locked\n"
    set cpu 0.0
    foreach percent $steps deck $decks {
        set cpu [expr {$cpu + [sweep::cpu_seconds $deck]}]
        set figures [sweep::trimmed [file join [file dirname $deck] lo.dat]]
        dict set measured $percent $figures
        dict with figures {
            append csv "$percent,$freq_mhz,$iq_phase_deg,$quad_error_deg,$lo_amplitude_mv,$locked\n"
        }
    }
    sweep::write_file [file join $results detune.csv] $csv
    puts -nonewline $csv

    # sensitivity
    set coupling [expr {$cx_ff eq "" ? "circuit/bq_couple.spice" : "$cx_ff fF per path"}]
    set text "BQ500 detuning sensitivity\n==========================\n\n"
    append text "Whole circuit at tt (1.8 V, 27 C) on the schematic, code [dict get $settings code],\n"
    append text "positive kick, $run_ns ns from the enable edge, coupling as in $coupling.\n"
    append text "The detuning lengthens both load resistors of core Q, which raises its\n"
    append text "load resistance by that percentage. Figures are from bench/bq_post.tcl\n"
    append text "trimmed over the last 20 cycles.\n\n"
    append text [format "%10s %10s %10s %10s %8s %7s\n" detune_pct freq_mhz phase_deg qerr_deg amp_mv locked]
    foreach percent $steps {
        dict with measured $percent {
            append text [format "%10s %10s %10s %10s %8s %7s\n" $percent \
                $freq_mhz $iq_phase_deg $quad_error_deg $lo_amplitude_mv $locked]
        }
    }
    append text \n

    set valid 1
    foreach percent $steps {
        if {![dict get $measured $percent locked] || [dict get $measured $percent iq_phase_deg] eq ""} {
            set valid 0
        }
    }
    if {$valid} {
        set phase0 [dict get $measured 0 iq_phase_deg]
        set error0 [dict get $measured 0 quad_error_deg]
        append text [format "%10s %16s %16s\n" detune_pct dphase_deg/pct dqerr_deg/pct]
        foreach percent [lrange $steps 1 end] {
            set phase [dict get $measured $percent iq_phase_deg]
            set error [dict get $measured $percent quad_error_deg]
            append text [format "%10s %16.3f %16.3f\n" $percent \
                [expr {($phase - $phase0) / $percent}] [expr {($error - $error0) / abs($percent)}]]
        }
        set high [lindex $steps 1]
        set low [lindex $steps 2]
        set central [expr {([dict get $measured $high iq_phase_deg] - [dict get $measured $low iq_phase_deg]) / ($high - $low)}]
        append text [format "\nCentral phase slope %.3f deg/%%. The %.1f deg phase sigma budget\n" $central $budget]
        append text [format "allows a detuning sigma of %.2f %% between the cores.\n" [expr {$budget / abs($central)}]]
        puts [format "phase slope %.3f deg/%%" $central]
    } else {
        append text "A run did not lock, so no sensitivity is given.\n"
    }
    append text [format "ngspice CPU time %.0f s over %d runs.\n" $cpu [llength $decks]]
    sweep::write_file [file join $results summary.txt] $text
    puts -nonewline \n$text
    return [expr {!$valid}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [detune::main $argv]
}
