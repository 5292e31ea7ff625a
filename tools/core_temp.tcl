#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# core_temp.tcl     Core period over temperature and corner crossings
# ------------------------------------------------------------------------
# The one-core bench of tools/core_sweep.tcl (bench/blocks/core_sweep.sp)
# run at named crossings of fet, res, cap, supply and temperature, so the
# temperature factor of the core can be read at fixed timing capacitance.
#
#   tclsh tools/core_temp.tcl --work DIR --results DIR [--units {4 12 20}]
#
# Writes core_temp.csv (crossing, units, c_extra_ff, period_ps, swing) and
# summary.txt (fit per crossing, temperature factors, switching share).

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] core_sweep.tcl]

namespace eval ctemp {
    # label {fet res cap vdd temperature}
    variable crossings {
        tt       {tt nom  nom  1.8  27}
        ss_m40   {ss high high 1.7 -40}
        ss_27    {ss high high 1.7  27}
        ss_85    {ss high high 1.7  85}
        ff_m40   {ff low  low  1.9 -40}
        ff_27    {ff low  low  1.9  27}
        ff_85    {ff low  low  1.9  85}
        tt_m40   {tt nom  nom  1.8 -40}
        tt_85    {tt nom  nom  1.8  85}
    }
    variable units {4 12 20}
    variable fixed 12
}

proc ctemp::main {arguments} {
    variable crossings
    variable units
    variable fixed
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build sweeps core_temp] \
        --results [file join $sweep::root runs retune core_temp] \
        --units $units --fixed $fixed]]
    set work [dict get $options --work]
    set results [dict get $options --results]
    set units [dict get $options --units]
    set fixed [dict get $options --fixed]
    file mkdir $work $results

    dict for {label condition} $crossings {
        dict set sweep::corners $label $condition
    }
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    lassign [core::coupling_netlist $source] - coupling
    set decks {}
    dict for {label condition} $crossings {
        foreach count $units {
            lappend decks [core::run_deck [file join $work ${label}_$count] $source $settings \
                $label $count $coupling]
        }
    }
    sweep::run_decks $decks

    set csv "crossing,units,c_extra_ff,period_ps,swing_v\n"
    set period {}
    set fit {}
    dict for {label condition} $crossings {
        set unit_ff [sweep::mim_ff $label $core::unit_side]
        foreach count $units {
            set extra_ff [expr {$count * $unit_ff}]
            if {[catch {sweep::lo0_period [file join $work ${label}_$count lo.dat]} result]} {
                puts stderr "$label $count: $result"
                append csv [format "%s,%d,%.2f,,\n" $label $count $extra_ff]
                continue
            }
            lassign $result seconds swing
            set ps [expr {$seconds * 1e12}]
            dict set period $label $count $ps
            dict lappend fit $label [list $extra_ff $ps]
            append csv [format "%s,%d,%.2f,%.2f,%.4f\n" $label $count $extra_ff $ps $swing]
        }
    }
    sweep::write_file [file join $results core_temp.csv] $csv

    set text "crossing fit T = slope*C_extra + offset, built-in cells subtracted for the switching share\n"
    append text [format "%-8s %8s %9s %9s %9s\n" crossing slope offset T_fixed sw_share]
    dict for {label rows} $fit {
        if {[llength $rows] < 2} continue
        set xs {}; set ys {}
        foreach row $rows { lassign $row x y; lappend xs $x; lappend ys $y }
        lassign [sweep::line_fit $xs $ys] slope offset
        set cells_ff [lindex [core::built_ff $source $label] 0]
        set tf [expr {[dict exists $period $label $fixed] ? [dict get $period $label $fixed] : nan}]
        append text [format "%-8s %8.3f %9.1f %9.1f %9.3f\n" $label $slope $offset $tf \
            [expr {($offset - $slope * $cells_ff) / $tf}]]
    }
    append text "\ntemperature factor f(-40)/f(85) at $fixed extra units\n"
    foreach group {ss ff tt} {
        set cold ${group}_m40
        set hot ${group}_85
        if {$group eq "tt"} { set cold tt_m40 }
        foreach count $units {
            if {[dict exists $period $cold $count] && [dict exists $period $hot $count]} {
                append text [format "  %-3s units %2d  %.4f\n" $group $count \
                    [expr {[dict get $period $hot $count] / [dict get $period $cold $count]}]]
            }
        }
    }
    append text "\nextreme crossings at fixed units (ss_85 slowest, ff_m40 fastest)\n"
    foreach count $units {
        if {[dict exists $period ss_85 $count] && [dict exists $period ff_m40 $count]} {
            append text [format "  units %2d  spread %.4f\n" $count \
                [expr {[dict get $period ss_85 $count] / [dict get $period ff_m40 $count]}]]
        }
    }
    sweep::write_file [file join $results summary.txt] $text
    puts $csv
    puts $text
    return 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [ctemp::main $argv]
}
