#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# core_sweep.tcl     Core period against extra timing capacitance
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] cx_sweep.tcl]

namespace eval core {
    variable corners   {tt ss ff}
    variable units     {0 4 8 16 24 32}
    variable unit_side 2.75
    variable design_ps 2000.0

    # Runs stop this many slow-corner periods (ps, base and step per unit)
    # after the kick, so that more than 20 settled cycles remain everywhere.
    variable run_cycles    35
    variable period_guess  {2000.0 160.0}
}

# Timing units alternate their top plate between s_p and s_n, as in bq_core.
proc core::extra_netlist {units side} {
    set text ""
    for {set index 0} {$index < $units} {incr index} {
        set nodes [expr {$index % 2 ? "s_n s_p" : "s_p s_n"}]
        append text [format "xextra_%d %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n" $index $nodes $side $side]
    }
    return [expr {$text eq "" ? "* none" : [string trimright $text]}]
}

# Each drain carries one coupling path of bq_couple to ground, so the drain
# load follows bq_couple's cell count and size.
proc core::coupling_netlist {source} {
    set text [sweep::read_file [file join $source bq_couple.spice]]
    set lines [regexp -all -inline -line {^xdirect_p\d+\s+\S+\s+\S+\s+(.*)$} $text]
    if {[llength $lines] == 0} {
        error "bq_couple.spice has no xdirect_p cells"
    }
    set netlist ""
    set index 0
    foreach {line cell} $lines {
        foreach drain {d_p d_n} {
            append netlist "xcouple_${drain}$index $drain 0 $cell\n"
        }
        incr index
    }
    return [list [expr {[llength $lines] / 2}] [string trimright $netlist]]
}

# Differential capacitance (fF) of the MIM cells inside bq_core: timing
# cells between s_p and s_n count whole, kick cells to a quiet node count half.
proc core::built_ff {source corner} {
    set text [sweep::read_file [file join $source bq_core.spice]]
    set total 0.0
    set counts {xtime 0 xkick 0}
    lassign [sweep::mim $corner] area growth
    foreach {line kind w l} [regexp -all -inline -line \
            {^(xtime|xkick)_\S+\s.*sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)} $text] {
        set weight [expr {$kind eq "xtime" ? 1.0 : 0.5}]
        set total [expr {$total + $weight * $area * ($w + $growth) * ($l + $growth)}]
        dict incr counts $kind
    }
    return [list $total [dict get $counts xtime] [dict get $counts xkick]]
}

proc core::mixer_load {source} {
    set text [sweep::read_file [file join $source mixer_load.sp]]
    set first [string first ".subckt mixer_load" $text]
    set last [string first ".ends" $text $first]
    if {$first < 0 || $last < 0} {
        error "mixer_load.sp has no mixer_load subcircuit"
    }
    return [string range $text $first [expr {[string first \n $text $last] - 1}]]
}

proc core::stop_ns {settings units} {
    variable run_cycles
    variable period_guess
    lassign $period_guess base step
    set period_ns [expr {($base + $step * $units) * 1e-3}]
    return [expr {int(ceil([dict get $settings kick_ns] + $run_cycles * $period_ns))}]
}

proc core::run_deck {folder source settings corner units coupling} {
    variable unit_side
    file mkdir $folder
    sweep::write_file [file join $folder header.spice] [sweep::header $corner]

    set text ""
    foreach cell {bq_core bq_bias bq_buf} {
        append text ".include [file join $source $cell.spice]\n"
    }
    append text [mixer_load $source]\n
    sweep::write_file [file join $folder cells.spice] $text

    set deck [file join $folder run.sp]
    sweep::write_file $deck [sweep::fill core_sweep.sp [dict create \
        header     [file join $folder header.spice] \
        cells      [file join $folder cells.spice] \
        enable_ns  [dict get $settings enable_ns] \
        kick_ns    [dict get $settings kick_ns] \
        kick_level [dict get $settings kick_level] \
        extra      [extra_netlist $units $unit_side] \
        coupling   $coupling \
        stop_ns    [stop_ns $settings $units] \
        wave       [file join $folder lo.dat]]]
    return $deck
}

proc core::main {arguments} {
    variable corners
    variable units
    variable unit_side
    variable design_ps
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build sweeps core_sweep] \
        --results [file join $sweep::root runs core_sweep] \
        --corners $corners \
        --units $units]]
    set work [dict get $options --work]
    set results [dict get $options --results]
    set corners [dict get $options --corners]
    set units [dict get $options --units]
    file mkdir $work $results

    # netlists and decks
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    lassign [coupling_netlist $source] coupling_cells coupling
    set decks {}
    foreach corner $corners {
        foreach count $units {
            lappend decks [run_deck [file join $work ${corner}_$count] $source $settings \
                $corner $count $coupling]
        }
    }

    sweep::run_decks $decks

    # periods
    set csv "corner,units,c_extra_ff,period_ps\n"
    set cpu 0.0
    set failures {}
    set fit {}
    foreach corner $corners {
        set unit_ff [sweep::mim_ff $corner $unit_side]
        foreach count $units {
            set deck [file join $work ${corner}_$count run.sp]
            set cpu [expr {$cpu + [sweep::cpu_seconds $deck]}]
            set extra_ff [expr {$count * $unit_ff}]
            if {[catch {sweep::lo0_period [file join $work ${corner}_$count lo.dat]} result]} {
                puts stderr "$corner $count units: $result"
                lappend failures "$corner with $count units: $result"
                append csv [format "%s,%d,%.2f,\n" $corner $count $extra_ff]
                continue
            }
            set period_ps [expr {[lindex $result 0] * 1e12}]
            dict lappend fit $corner [list $count $extra_ff $period_ps]
            append csv [format "%s,%d,%.2f,%.2f\n" $corner $count $extra_ff $period_ps]
        }
    }
    sweep::write_file [file join $results core_sweep.csv] $csv
    puts -nonewline $csv

    # fits
    set text "BQ500 core period sweep\n=======================\n\n"
    append text "One bq_core with its tails on a bq_bias fed by 200 uA. Each drain carries\n"
    append text "two bq_buf inputs into mixer loads and $coupling_cells coupling cells to ground, and\n"
    append text "0 to [lindex $units end] extra timing units (2.75 x 2.75 um MIM) sit between s_p and s_n.\n"
    append text "Periods come from the differential drain voltage over the last 20 cycles\n"
    append text "(bench/bq_post.tcl crossing rules). The extra capacitance uses the MIM\n"
    append text "value of each corner. The line is T = slope * C_extra + offset.\n\n"
    append text "The offset holds both the capacitance already on the timing nodes and the\n"
    append text "switching time, so offset/slope overstates the built-in capacitance. The\n"
    lassign [built_ff $source tt] - timing_cells kick_cells
    append text "second share subtracts slope times the capacitance of the cells in bq_core\n"
    append text "($timing_cells timing cells and $kick_cells kick cells, taken differentially) to estimate\n"
    append text "the switching part alone. Both shares use the row nearest [format %.0f $design_ps] ps.\n\n"
    append text [format "%-6s %8s %8s %9s %9s %8s %8s %8s %6s %9s\n" \
        corner unit_ff slope offset_ps c_zero_ff worst_ps row_ps local share switching]
    append text [format "%-6s %8s %8s %9s %9s %8s %8s %8s %6s %9s\n" \
        "" "" ps/fF "" "" "" "" ps/fF "" share]
    set fitted 0
    foreach corner $corners {
        if {![dict exists $fit $corner] || [llength [dict get $fit $corner]] < 2} {
            continue
        }
        incr fitted
        set rows [dict get $fit $corner]
        set xs {}
        set ys {}
        set index 0
        set nearest 0
        foreach row $rows {
            lassign $row count extra_ff period_ps
            lappend xs $extra_ff
            lappend ys $period_ps
            if {abs($period_ps - $design_ps) < abs([lindex $ys $nearest] - $design_ps)} {
                set nearest $index
            }
            incr index
        }
        lassign [sweep::line_fit $xs $ys] slope offset worst

        # local slope from the neighbours of the design row
        set below [expr {max(0, $nearest - 1)}]
        set above [expr {min([llength $xs] - 1, $nearest + 1)}]
        set local [expr {([lindex $ys $above] - [lindex $ys $below]) / ([lindex $xs $above] - [lindex $xs $below])}]
        set nearest [lindex $ys $nearest]
        set unit_ff [sweep::mim_ff $corner $unit_side]
        set cells_ff [lindex [built_ff $source $corner] 0]
        append text [format "%-6s %8.2f %8.3f %9.1f %9.1f %8.1f %8.1f %8.3f %6.3f %9.3f\n" \
            $corner $unit_ff $slope $offset [expr {$offset / $slope}] $worst $nearest $local \
            [expr {$offset / $nearest}] [expr {($offset - $slope * $cells_ff) / $nearest}]]
    }
    append text "\nworst_ps is the largest distance of a point from the line, and local is\n"
    append text "the slope between the neighbours of the row nearest [format %.0f $design_ps] ps.\n"
    append text [format "ngspice CPU time %.0f s over %d runs.\n" $cpu [llength $decks]]
    if {[llength $failures] > 0} {
        append text "\nThese runs gave no period (bench/bq_post.tcl message) and are left out\n"
        append text "of the fit:\n"
        foreach failure $failures {
            append text "  $failure\n"
        }
    }
    sweep::write_file [file join $results summary.txt] $text
    puts -nonewline \n$text
    return [expr {$fitted < [llength $corners]}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [core::main $argv]
}
