#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# phase_budget.tcl     Quadrature phase mismatch budget and coupling study
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] detune.tcl]

namespace eval budget {
    variable run_ns  300
    variable device  msky130_fd_pr__nfet_01v8

    # Parents of the perturbed copies and the instance that takes the copy
    variable parents {
        bq_core {bq_quad.spice xcore_q}
        bq_trim {bq_quad.spice xtrim_q}
        bq_buf  {bq_top.spice  xbuffer_90}
    }
    variable paths {
        bq_core xdut.xquad.xcore_q
        bq_trim xdut.xquad.xtrim_q
        bq_buf  xdut.xbuffer_90
    }

    # name, cell, instance pattern, kind, step (% or mV), devices of that
    # kind in both cores (for the share, 2n for twice the devices stepped),
    # and what the step stands for
    variable cases {
        load_p     bq_core  {^xload_p\d+$}          res    1   2n  "the segments of one load"
        load_n     bq_core  {^xload_n\d+$}          res    1   2n  "the segments of one load"
        timing     bq_core  {^xtime_\d+$}           mim    2   2n  "all timing units"
        kick       bq_core  {^xkick_[pn]$}          mim    5    4  "both kick units"
        bank       bq_trim  {^xcap_[pn][023]_\d+$}  mim    2   2n  "the units of bits 0, 2, 3"
        direct_p   bq_couple {^xdirect_p\d+$}       mim    5    1  "one coupling path"
        direct_n   bq_couple {^xdirect_n\d+$}       mim    5    1  "one coupling path"
        crossed_p  bq_couple {^xcrossed_p\d+$}      mim    5    1  "one coupling path"
        crossed_n  bq_couple {^xcrossed_n\d+$}      mim    5    1  "one coupling path"
        pair_p     bq_core  {^xpair_p$}             vth    2    2  "one pair device"
        pair_n     bq_core  {^xpair_n$}             vth    2    2  "one pair device"
        tail_p     bq_core  {^xtail_p$}             vth    2    2  "one tail device"
        tail_n     bq_core  {^xtail_n$}             vth    2    2  "one tail device"
        switch     bq_trim  {^xswitch[023]$}        vth   10    2  "the three on switches"
        buf_pair   bq_buf   {^xpair_p$}             vth    2    4  "one buffer pair device"
        buf_tail   bq_buf   {^xtail[123]$}          vth    2    2  "the three buffer tail units"
        buf_load   bq_buf   {^xload_p$}             res    1    4  "one buffer load"
    }
}

# ------------------------------------------------------------------------
# Kit matching constants
# ------------------------------------------------------------------------

proc budget::constants {} {
    set text [sweep::read_file [file join $sweep::kit continuous models_global.spice]]
    set names {
        vth  sw_mm_vth0_sky130_fd_pr__nfet_01v8
        res  sw_mm_sky130_fd_pr__res_generic_po
        mim  sw_mm_cmim
    }
    set result {}
    foreach {kind name} $names {
        if {![regexp -line "^\\+\\s*$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "models_global.spice has no $name"
        }
        dict set result $kind $value
    }
    return $result
}

# One-sigma mismatch of a device as the kit draws it: percent of R for
# res_generic_po, percent of C for cap_mim_m3_1 and mV of threshold for
# nfet_01v8, with the size factors of the nfet_01v8 delvto expression.
proc budget::sigma {kind parameters} {
    set constant [dict get [constants] $kind]
    set w [dict get $parameters w]
    set l [dict get $parameters l]
    switch $kind {
        res {
            return [expr {100.0 * $constant / sqrt($w * $l)}]
        }
        mim {
            set growth [lindex [sweep::mim tt] 1]
            return [expr {100.0 * $constant / (($w + $growth) * ($l + $growth))**0.5}]
        }
        vth {
            set factor [expr {(0.008 * 8 / $l + 0.992) * (0.035 * 7 / $w + 0.965) \
                * (0.001 * 56 / ($w * $l) + 0.999)}]
            return [expr {1e3 * $constant / sqrt($w * $l) * $factor}]
        }
    }
    error "unknown kind $kind"
}

# ------------------------------------------------------------------------
# Netlist copies
# ------------------------------------------------------------------------

proc budget::parameters {line} {
    set result {}
    foreach name {w l} {
        if {[regexp "\\s$name=(\\S+)" $line -> value]} {
            dict set result $name $value
        }
    }
    return $result
}

# Copy of a cell with the matching resistors or MIM units scaled by the
# given percentage, renamed NAME_detuned unless it is bq_couple. Returns
# the text and the sizes of the first matched device.
proc budget::sized_copy {text cell pattern kind percent} {
    set scale [expr {1.0 + $percent / 100.0}]
    set growth [lindex [sweep::mim tt] 1]
    set result ""
    set changed 0
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)} $line -> name] && [regexp $pattern $name]} {
            if {$changed == 0} {
                set sizes [parameters $line]
            }
            incr changed
            switch $kind {
                res {
                    regexp {\sl=(\S+)} $line -> length
                    regsub {\sl=\S+} $line " l=[format %.6g [expr {$length * $scale}]]" line
                }
                mim {
                    regexp {\sw=(\S+)} $line -> width
                    set width [expr {($width + $growth) * $scale - $growth}]
                    regsub {\sw=\S+} $line " w=[format %.6g $width]" line
                }
            }
        }
        append result $line\n
    }
    if {$changed == 0} {
        error "$cell: no instance matches $pattern"
    }
    if {$cell ne "bq_couple"} {
        regsub -all -line "^(\\.subckt|\\.ends)\\s+$cell\\M" $result "\\1 ${cell}_detuned" result
    }
    return [list $result $changed $sizes]
}

proc budget::matched {text pattern} {
    set names {}
    set sizes {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)} $line -> name] && [regexp $pattern $name]} {
            if {[llength $names] == 0} {
                set sizes [parameters $line]
            }
            lappend names $name
        }
    }
    return [list $names $sizes]
}

proc budget::repoint {source cell} {
    variable parents
    lassign [dict get $parents $cell] file instance
    set text [sweep::read_file [file join $source $file]]
    set count [regsub -line "^($instance\\s.*\\s)$cell\\s*$" $text "\\1${cell}_detuned" text]
    if {$count != 1} {
        error "$file has no $instance instance of $cell"
    }
    return $text
}

# The coupling cell with count unit cells on each path, its other lines
# (wire loads among them) as they are
proc budget::couple_netlist {text count} {
    set result ""
    set done {}
    foreach line [split [string trimright $text \n] \n] {
        if {![regexp {^x(direct|crossed)_([pn])\d+\s+(.*)$} $line -> path side rest]} {
            append result $line\n
            continue
        }
        if {"$path$side" in $done} continue
        lappend done $path$side
        for {set index 0} {$index < $count} {incr index} {
            append result "x${path}_$side$index $rest\n"
        }
    }
    if {[llength $done] != 4} {
        error "bq_couple has [llength $done] coupling paths, 4 expected"
    }
    return $result
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

# Writes one whole-circuit run at tt and returns its deck. Edits is a dict
# of cell name to netlist text, top an optional bq_top text, and alters a
# list of ngspice alter lines run before the transient.
proc budget::deck {folder source settings edits {quad ""} {top ""} {alters {}}} {
    variable run_ns
    file mkdir $folder
    set variants {}
    dict for {cell text} $edits {
        set path [file join $folder $cell.spice]
        sweep::write_file $path $text
        dict set variants $cell $path
    }
    if {$quad ne ""} {
        set quad_path [file join $folder bq_quad.spice]
        sweep::write_file $quad_path $quad
        set quad $quad_path
    }
    set stop_ns [expr {[dict get $settings enable_ns] + $run_ns}]
    set deck [sweep::lo_run $folder $source $settings $stop_ns $variants $quad]

    set text [sweep::read_file $deck]
    if {$top ne ""} {
        set top_path [file join $folder bq_top.spice]
        sweep::write_file $top_path $top
        set text [string map [list [file join $source bq_top.spice] $top_path] $text]
    }
    if {[llength $alters] > 0} {
        set count [regsub -line {^tran } $text "[join $alters \n]\ntran " text]
        if {$count != 1} {
            error "$deck: no tran line to put the alter lines before"
        }
    }
    sweep::write_file $deck $text
    return $deck
}

# One perturbed run of a case, returning its deck, the device count and
# the sizes of the first device
proc budget::case_deck {folder source settings cell pattern kind step} {
    variable device
    variable paths
    variable parents
    set text [sweep::read_file [file join $source $cell.spice]]
    set edits {}
    set quad ""
    set top ""
    set alters {}
    if {$kind eq "vth"} {
        lassign [matched $text $pattern] names sizes
        if {[llength $names] == 0} {
            error "$cell: no instance matches $pattern"
        }
        foreach name $names {
            lappend alters [format "alter @m.%s.%s.%s\[delvto\]=%.6g" \
                [dict get $paths $cell] $name $device [expr {$step * 1e-3}]]
        }
        set count [llength $names]
    } else {
        lassign [sized_copy $text $cell $pattern $kind $step] copy count sizes
        if {$cell eq "bq_couple"} {
            dict set edits bq_couple $copy
        } else {
            dict set edits ${cell}_detuned $copy
            set parent [repoint $source $cell]
            if {[lindex [dict get $parents $cell] 0] eq "bq_quad.spice"} {
                set quad $parent
            } else {
                set top $parent
            }
        }
    }
    return [list [deck $folder $source $settings $edits $quad $top $alters] $count $sizes]
}

# With reuse set, a run that left its waveform and CPU time is kept, so an
# interrupted budget only repeats the runs that did not finish.
proc budget::pending {decks reuse} {
    if {!$reuse} {
        return $decks
    }
    set result {}
    foreach deck $decks {
        set folder [file dirname $deck]
        if {![file exists [file join $folder lo.dat]] || [sweep::cpu_seconds $deck] == 0.0} {
            lappend result $deck
        }
    }
    return $result
}

proc budget::measure {deck} {
    set figures [sweep::trimmed [file join [file dirname $deck] lo.dat]]
    dict set figures cpu_s [sweep::cpu_seconds $deck]
    return $figures
}

# ------------------------------------------------------------------------
# Budget at the present circuit
# ------------------------------------------------------------------------

proc budget::run_budget {work results reuse} {
    variable cases
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]

    set decks [list [deck [file join $work nominal] $source $settings {}]]
    set plan {}
    foreach {name cell pattern kind step devices meaning} $cases {
        foreach sign {1 -1} {
            set folder [file join $work ${name}_[expr {$sign > 0 ? "up" : "down"}]]
            lassign [case_deck $folder $source $settings $cell $pattern $kind [expr {$sign * $step}]] \
                deck count sizes
            lappend decks $deck
            dict set plan $name [list $count $sizes]
        }
    }
    sweep::run_decks [pending $decks $reuse]

    set nominal [measure [lindex $decks 0]]
    dict set nominal code [dict get $settings code]
    set cpu [dict get $nominal cpu_s]
    set index 1
    set rows {}
    set total 0.0
    set valid [dict get $nominal locked]
    foreach {name cell pattern kind step devices meaning} $cases {
        set up [measure [lindex $decks $index]]
        set down [measure [lindex $decks [expr {$index + 1}]]]
        incr index 2
        set cpu [expr {$cpu + [dict get $up cpu_s] + [dict get $down cpu_s]}]
        lassign [dict get $plan $name] count sizes
        if {$devices eq "2n"} {
            set devices [expr {2 * $count}]
        }
        if {![dict get $up locked] || ![dict get $down locked]} {
            set valid 0
            lappend rows [list $name $kind $step "" "" "" "" $meaning]
            continue
        }
        set slope [expr {([dict get $up iq_phase_deg] - [dict get $down iq_phase_deg]) / (2.0 * $step)}]
        set frequency [expr {([dict get $up freq_mhz] - [dict get $down freq_mhz]) \
            / (2.0 * $step) / [dict get $nominal freq_mhz] * 100.0}]
        set deviation [sigma $kind $sizes]

        # The step moves count devices together. Each one is taken to carry
        # an equal part of the slope, and the other core's devices the same
        # part with the opposite sign. devices counts both cores.
        switch -glob -- $name {
            switch {
                # The three switches differ in size, so the largest sigma
                # (bit 0) bounds their share from above.
                set deviation [sigma vth {w 0.75 l 0.15}]
                set share [expr {abs($slope) * $deviation * sqrt(2.0)}]
            }
            direct_* - crossed_* {
                set share [expr {abs($slope) / $count * $deviation * sqrt($count)}]
            }
            default {
                set share [expr {abs($slope) / $count * $deviation * sqrt($devices)}]
            }
        }
        set total [expr {$total + $share ** 2}]
        lappend rows [list $name $kind $step [format %.4f $slope] [format %.4f $frequency] \
            [format %.4f $deviation] [format %.3f $share] $meaning $count]
    }
    return [list $nominal $rows [expr {sqrt($total)}] $cpu $valid [llength $decks]]
}

proc budget::write_budget {results stem nominal rows total cpu valid runs couple} {
    set units {res "%" mim "%" vth mV}
    set csv "case,kind,step,phase_per_unit_deg,freq_per_unit_pct,sigma_unit,share_deg\n"
    foreach row $rows {
        lassign $row name kind step slope frequency deviation share
        append csv "$name,$kind,$step,$slope,$frequency,$deviation,$share\n"
    }
    sweep::write_file [file join $results $stem.csv] $csv

    set text "BQ500 quadrature phase mismatch budget\n"
    append text "======================================\n\n"
    append text "Whole circuit at tt (1.8 V, 27 C) on the schematic, code [dict get $nominal code],\n"
    append text "positive kick, 300 ns from the enable edge, coupling as in $couple. Each case\n"
    append text "steps one group of core Q (or of the lo90 buffer) up and down and takes\n"
    append text "the central phase slope. Resistors and MIM units are resized in a copy\n"
    append text "of their cell (load length, unit width), and nfet_01v8 devices get a\n"
    append text "delvto step by alter before the transient, which is how the kit draws\n"
    append text "their mismatch. Figures are from bench/bq_post.tcl (tools/phase_budget.tcl).\n\n"
    append text [format "Nominal run: %s MHz, phase %s deg, amplitude %s mV.\n\n" \
        [dict get $nominal freq_mhz] [dict get $nominal iq_phase_deg] [dict get $nominal lo_amplitude_mv]]
    append text "The one-sigma mismatch of each device is the kit's, from the matching\n"
    append text "constants in libs.tech/combined/continuous/models_global.spice (the\n"
    append text "library that the sign-off header loads, section tt_mm of sky130.lib.spice)\n"
    append text "and the expressions of models_resistors.spice, models_capacitors.spice\n"
    append text "and models_fet.spice beside it:\n"
    dict for {kind value} [constants] {
        append text [format "  %-4s %s\n" $kind $value]
    }
    append text "A share is the phase sigma of every device of the group in both cores,\n"
    append text "each drawn alone, with the slope split equally over the devices that\n"
    append text "were stepped together (one coupling path for each path row).\n\n"
    append text [format "%-10s %5s %7s %12s %12s %10s %9s  %s\n" \
        case unit step deg/unit freq%/unit sigma share_deg "stepped"]
    foreach row $rows {
        lassign $row name kind step slope frequency deviation share meaning
        append text [format "%-10s %5s %7s %12s %12s %10s %9s  %s\n" \
            $name [dict get $units $kind] $step $slope $frequency $deviation $share $meaning]
    }
    append text [format "\nPredicted phase sigma, root sum of squares: %.3f deg.\n" $total]
    if {!$valid} {
        append text "A run did not lock, so its row is empty and the sum leaves it out.\n"
    }
    append text [format "ngspice CPU time %.0f s over %d runs.\n" $cpu $runs]
    sweep::write_file [file join $results $stem.txt] $text
    puts -nonewline $text
}

# ------------------------------------------------------------------------
# Detuning sensitivity against coupling count
# ------------------------------------------------------------------------

proc budget::run_sweep {work counts} {
    variable device
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    set steps {0 load_up load_down tail_up tail_down}
    set decks {}
    set cell [sweep::read_file [file join $source bq_couple.spice]]
    foreach count $counts {
        set couple [couple_netlist $cell $count]
        foreach step $steps {
            set folder [file join $work n${count}_$step]
            set edits [dict create bq_couple $couple]
            set quad ""
            set alters {}
            switch -glob -- $step {
                load_* {
                    set percent [expr {$step eq "load_up" ? 1 : -1}]
                    dict set edits bq_core_detuned [detune::core_netlist $source $percent]
                    set quad [detune::quad_netlist $source]
                }
                tail_* {
                    set volts [expr {$step eq "tail_up" ? 0.002 : -0.002}]
                    foreach name {xtail_p xtail_n} {
                        lappend alters "alter @m.xdut.xquad.xcore_q.$name.$device\[delvto\]=$volts"
                    }
                }
            }
            lappend decks [deck $folder $source $settings $edits $quad "" $alters]
        }
    }
    sweep::run_decks $decks

    set rows {}
    foreach count $counts {
        set figures {}
        set cpu 0.0
        foreach step $steps {
            set decks [lassign $decks deck]
            set measured [measure $deck]
            set cpu [expr {$cpu + [dict get $measured cpu_s]}]
            dict set figures $step $measured
        }
        set nominal [dict get $figures 0]
        set row [dict create count $count cpu_s $cpu load_slope "" tail_slope "" \
            freq_mhz [dict get $nominal freq_mhz] phase [dict get $nominal iq_phase_deg] \
            amp [dict get $nominal lo_amplitude_mv]]
        foreach {name scale} {load 2.0 tail 4.0} {
            set up [dict get $figures ${name}_up]
            set down [dict get $figures ${name}_down]
            if {[dict get $up locked] && [dict get $down locked]} {
                dict set row ${name}_slope [format %.3f [expr {([dict get $up iq_phase_deg] \
                    - [dict get $down iq_phase_deg]) / $scale}]]
            }
        }
        lappend rows $row
    }
    return $rows
}

# ------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------

proc budget::main {arguments} {
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build sweeps phase_budget] \
        --results [file join $sweep::root runs coupling] \
        --mode budget \
        --name budget \
        --reuse 0 \
        --counts {9 12 15 18} \
        --jobs 3]]
    set sweep::jobs [dict get $options --jobs]
    set work [file normalize [dict get $options --work]]
    set results [file normalize [dict get $options --results]]
    file mkdir $work $results

    switch [dict get $options --mode] {
        budget {
            lassign [run_budget $work $results [dict get $options --reuse]] nominal rows total cpu valid runs
            write_budget $results [dict get $options --name] $nominal $rows $total $cpu $valid $runs \
                circuit/bq_couple.spice
            return [expr {!$valid}]
        }
        sweep {
            set rows [run_sweep $work [dict get $options --counts]]
            set csv "units,cx_ff,freq_mhz,iq_phase_deg,lo_amplitude_mv,load_deg_per_pct,tail_deg_per_mv,cpu_s\n"
            set unit [sweep::mim_ff tt 2.75]
            foreach row $rows {
                dict with row {
                    append csv [format "%s,%.1f,%s,%s,%s,%s,%s,%.0f\n" $count [expr {$count * $unit}] \
                        $freq_mhz $phase $amp $load_slope $tail_slope $cpu_s]
                }
            }
            sweep::write_file [file join $results sweep.csv] $csv
            puts -nonewline $csv
            return 0
        }
    }
    error "unknown mode [dict get $options --mode], known: budget sweep"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [budget::main $argv]
}
