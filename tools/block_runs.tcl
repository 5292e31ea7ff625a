#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# block_runs.tcl     Bias and buffer block benches over corners
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] cx_sweep.tcl]

namespace eval blocks {
    # label, fet, res, cap, supply (V), temperature (C), buffer input swing (V)
    variable bias_runs {
        tt             {tt nom  nom  1.8  27}
        ss             {ss high high 1.7 -40}
        ff             {ff low  low  1.9  85}
        ff_85C_1.7V    {ff low  low  1.7  85}
        ff_-40C_1.9V   {ff low  low  1.9 -40}
        ss_85C_res_high {ss high high 1.7  85}
    }
    variable buffer_runs {
        tt              {tt nom  nom  1.8  27 0.45}
        ss              {ss high high 1.7 -40 0.45}
        ff              {ff low  low  1.9  85 0.45}
        ff_85C_1.7V     {ff low  low  1.7  85 0.45}
        ff_-40C_1.9V    {ff low  low  1.9 -40 0.45}
        ss_-40C_res_low {ss low  high 1.7 -40 0.45}
        ff_85C_res_high {ff high low  1.9  85 0.45}
        ss_85C_res_high {ss high high 1.7  85 0.45}
        ff_swing_0.40   {ff low  low  1.9  85 0.40}
        ff_swing_0.35   {ff low  low  1.9  85 0.35}
        ff_swing_0.30   {ff low  low  1.9  85 0.30}
        ss_swing_0.40   {ss high high 1.7 -40 0.40}
        ss_swing_0.35   {ss high high 1.7 -40 0.35}
        ss_swing_0.30   {ss high high 1.7 -40 0.30}
    }
    variable bias_figures   {vbn_settle_ns vbn_final_mv vbn_off_mv unit_current_ua bias_supply_ua}
    variable buffer_figures {buf_amp_mv buf_delay_ps buf_current_ua buf_input_ff buf_tail_mv buf_vbn_mv}
}

# Block deck with its kit line and supply replaced by a corner header and
# its relative includes pointed at the snapshot.
proc blocks::deck {folder source name label condition settings} {
    file mkdir $folder
    set header [file join $folder header.spice]
    sweep::write_file $header [sweep::header_of $label [lrange $condition 0 4]]

    set text [sweep::read_file [file join $source $name.sp]]
    set replaced 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^\.lib\s} $line]} {
            set line ".include $header"
            incr replaced
        } elseif {[regexp {^\.param\s+vdd\s*=} $line]} {
            set line "* vdd from the header"
            incr replaced
        } elseif {[regexp {^\.param\s+(\w+)\s*=} $line -> parameter] && [dict exists $settings $parameter]} {
            set line ".param $parameter=[dict get $settings $parameter]"
        }
        lappend lines [string map [list ../../circuit/ $source/] $line]
    }
    if {$replaced != 2} {
        error "$name.sp: expected one .lib and one .param vdd line, replaced $replaced"
    }
    set deck [file join $folder run.sp]
    sweep::write_file $deck [join $lines \n]
    return $deck
}

# Figures printed by the deck as name = value, all of them or an error.
proc blocks::figures {deck names} {
    set text [sweep::read_file [file join [file dirname $deck] run.log]]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "[file tail [file dirname $deck]]: no value for $name"
        }
        dict set figures $name $value
    }
    return $figures
}

proc blocks::main {arguments} {
    variable bias_runs
    variable buffer_runs
    variable bias_figures
    variable buffer_figures
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build blocks] \
        --results [file join $sweep::root runs bias_buffer]]]
    set work [dict get $options --work]
    set results [dict get $options --results]
    file mkdir $work $results

    # snapshot of the cells and block decks
    set source [file join $work source]
    file delete -force $source
    file mkdir $source
    foreach path [concat [glob [file join $sweep::root circuit *.spice]] \
            [file join $sweep::root bench blocks bias_settle.sp] \
            [file join $sweep::root bench blocks buf_load.sp]] {
        file copy $path $source
    }

    set decks {}
    set jobs {}
    dict for {label condition} $bias_runs {
        set deck [deck [file join $work bias_$label] $source bias_settle $label $condition {}]
        lappend decks $deck
        lappend jobs [list bias_settle $label $condition $deck $bias_figures]
    }
    dict for {label condition} $buffer_runs {
        set deck [deck [file join $work buffer_$label] $source buf_load $label $condition \
            [dict create swing [lindex $condition 5]]]
        lappend decks $deck
        lappend jobs [list buf_load $label $condition $deck $buffer_figures]
    }

    sweep::run_decks $decks

    set csv "bench,run,fet,res,cap,vdd,temperature,swing,figure,value\n"
    set text "BQ500 bias and buffer block runs\n================================\n\n"
    append text "bench/blocks/bias_settle.sp and bench/blocks/buf_load.sp on the schematic,\n"
    append text "one ngspice run a condition, made by tools/block_runs.tcl. Each deck's\n"
    append text ".lib line and vdd are replaced by a header of the condition's fet, res and\n"
    append text "cap corners, supply and temperature, as sign-off builds its header.\n"
    set failures 0
    set cpu 0.0
    set bench ""
    foreach job $jobs {
        lassign $job name label condition deck names
        lassign $condition fet res cap vdd temperature swing
        set cpu [expr {$cpu + [sweep::cpu_seconds $deck]}]
        if {$name ne $bench} {
            set bench $name
            append text "\n$name\n"
            append text [format "%-16s %-3s %-5s %-5s %4s %4s %5s" run fet res cap vdd C swing]
            foreach figure $names {
                append text [format " %15s" $figure]
            }
            append text \n
        }
        append text [format "%-16s %-3s %-5s %-5s %4s %4s %5s" $label $fet $res $cap $vdd $temperature $swing]
        if {[catch {figures $deck $names} figures]} {
            puts stderr $figures
            append text "  no figures, see run.log\n"
            incr failures
            continue
        }
        dict for {figure value} $figures {
            append text [format " %15.4g" $value]
            append csv "$name,$label,$fet,$res,$cap,$vdd,$temperature,$swing,$figure,$value\n"
        }
        append text \n
    }
    append text [format "\nngspice CPU time %.0f s over %d runs.\n" $cpu [llength $decks]]
    sweep::write_file [file join $results block_runs.csv] $csv
    sweep::write_file [file join $results summary.txt] $text
    puts -nonewline $text
    return [expr {$failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [blocks::main $argv]
}
