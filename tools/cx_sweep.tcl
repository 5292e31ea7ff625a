#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# cx_sweep.tcl     Quadrature coupling capacitance sweep at tt
# ------------------------------------------------------------------------
# tools/core_sweep.tcl, tools/detune.tcl and tests/sweeps.test source this
# file for the sweep namespace, so the sweep itself only runs when the file
# is the main script.

package require Tcl 8.6

# ------------------------------------------------------------------------
# Shared sweep helpers
# ------------------------------------------------------------------------

namespace eval sweep {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable post  [file join $root bench bq_post.tcl]
    variable kit   [file join [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}] \
                       sky130A libs.tech combined]
    variable jobs  3
    variable cells {bq_core bq_trim bq_couple bq_bias bq_buf}

    # fet, res, cap, supply (V), temperature (C)
    variable corners {
        tt {tt nom  nom  1.8  27}
        ss {ss high high 1.7 -40}
        ff {ff low  low  1.9  85}
    }
    variable rescap {nom typical high high low low}

    variable queue  {}
    variable active 0
}

# ---------------------------------------------------------------- options
proc sweep::options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        if {![dict exists $defaults $name]} {
            error "unknown option $name, known: [dict keys $defaults]"
        }
        dict set options $name $value
    }
    return $options
}

proc sweep::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sweep::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- model header
proc sweep::header {corner} {
    variable corners
    return [header_of $corner [dict get $corners $corner]]
}

# Header of any fet, res and cap corner at any supply and temperature.
proc sweep::header_of {label condition} {
    variable kit
    variable rescap
    lassign $condition fet res cap vdd temperature
    set combination "res_[dict get $rescap $res]__cap_[dict get $rescap $cap]"

    set text "* $label, $vdd V, $temperature C\n"
    foreach name {MC_MM_SWITCH MC_PR_SWITCH} {
        append text ".param $name=0\n"
    }
    foreach name {corner_factor process_mc_factor mismatch_factor} {
        append text ".param $name=1\n"
    }
    foreach file [list parameters_fet_$fet parameters_res_$res parameters_cap_$cap \
            models_global models_fet models_bjt models_diodes models_resistors models_capacitors] {
        append text ".include [file join $kit continuous $file.spice]\n"
    }
    append text ".include [file join $kit corners $fet.spice]\n"
    append text ".include [file join $kit corners $fet specialized_cells.spice]\n"
    append text ".include [file join $kit rescap $combination.spice]\n"
    append text ".include [file join $kit rescap ${combination}__lin.spice]\n"
    append text ".option seed=1\n.temp $temperature\n.param vdd=$vdd\n"
    return $text
}

# MIM area capacitance (fF/um2) and edge growth (um) of a corner, with
# corner_factor = 1 as in the header.
proc sweep::mim {corner} {
    variable kit
    variable corners
    set cap [lindex [dict get $corners $corner] 2]
    set text [read_file [file join $kit continuous parameters_cap_$cap.spice]]
    foreach name {ca dw} {
        if {![regexp "sw_cap_mim_$name\\s*=\\s*\\{(\[^\}\]*)\\}" $text -> expression]} {
            error "no sw_cap_mim_$name in parameters_cap_$cap.spice"
        }
        set value($name) [expr [string map {corner_factor 1.0} $expression]]
    }
    return [list [expr {$value(ca) * 1e15}] [expr {$value(dw) * 1e6}]]
}

proc sweep::mim_ff {corner side} {
    lassign [mim $corner] area growth
    return [expr {$area * ($side + $growth) ** 2}]
}

# ---------------------------------------------------------------- snapshot
# The circuit and bench files are copied once per sweep, so edits made to
# the tree while the runs go on cannot mix two versions in one table.
proc sweep::snapshot {work} {
    variable root
    set source [file join $work source]
    file delete -force $source
    file mkdir $source
    foreach path [glob [file join $root circuit *.spice]] {
        file copy $path $source
    }
    foreach name {lo_bench.sp lo_drive.sp lo_code.sp mixer_load.sp function.sp} {
        file copy [file join $root bench $name] $source
    }
    return $source
}

proc sweep::function_settings {source} {
    set text [read_file [file join $source function.sp]]
    set settings {}
    foreach name {code enable_ns kick_ns kick_level} {
        if {![regexp -line "^\\.param\\s+$name\\s*=\\s*(\\S+)" $text -> value]} {
            error "bench/function.sp sets no $name"
        }
        dict set settings $name $value
    }
    return $settings
}

proc sweep::fill {template fields} {
    variable root
    set map {}
    dict for {name value} $fields {
        lappend map @[string toupper $name]@ $value
    }
    set text [string map $map [read_file [file join $root bench blocks $template]]]
    if {[regexp {@[A-Z_]+@} $text field]} {
        error "$template: $field is not filled"
    }
    return $text
}

# Writes header, cell list and deck of a whole-circuit run at tt.
# Variants maps a cell name to the path of its variant netlist. Names that
# are not library cells are added to the list.
proc sweep::lo_run {folder source settings stop_ns variants {quad ""}} {
    variable cells
    file mkdir $folder
    write_file [file join $folder header.spice] [header tt]

    set text ""
    foreach cell $cells {
        set path [file join $source $cell.spice]
        if {[dict exists $variants $cell]} {
            set path [dict get $variants $cell]
        }
        append text ".include $path\n"
    }
    dict for {cell path} $variants {
        if {$cell ni $cells} {
            append text ".include $path\n"
        }
    }
    write_file [file join $folder cells.spice] $text

    if {$quad eq ""} {
        set quad [file join $source bq_quad.spice]
    }
    set deck [file join $folder run.sp]
    write_file $deck [fill lo_sweep.sp [dict merge $settings [dict create \
        header   [file join $folder header.spice] \
        cells    [file join $folder cells.spice] \
        quad     $quad \
        top      [file join $source bq_top.spice] \
        bench    $source \
        stop_ns  $stop_ns \
        wave     [file join $folder lo.dat]]]]
    return $deck
}

# ---------------------------------------------------------------- run pool
proc sweep::run_decks {decks} {
    variable jobs
    variable queue $decks
    variable active 0
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue deck]
            start $deck
        }
        vwait [namespace current]::active
    }
}

# ngspice reads .spiceinit from the run folder. The settings are those of
# the sign-off run folders. Leave out ngbehavior=hsa and the kit's nf and W
# convention is lost, which puts the LO about 2.4 % fast at tt.
proc sweep::start {deck} {
    variable root
    variable active
    set folder [file dirname $deck]
    write_file [file join $folder .spiceinit] [join {
        {set num_threads=1}
        {set ng_nomodcheck}
        {set norefvalue}
        {set numdgt=10}
        {set ngbehavior=hsa}
    } \n]\n
    set log [open [file join $folder run.log] w]
    set command [list /usr/bin/time -f "%U %S" -o [file join $folder cpu.txt] ngspice -b $deck]
    cd $folder
    set channel [open |[concat $command [list 2>@1]] r]
    cd $root
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $log $deck]
    incr active
    puts "started  [file tail $folder]"
}

proc sweep::collect {channel log deck} {
    variable active
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        puts stderr "[file tail [file dirname $deck]]: ngspice failed, see run.log"
    }
    close $log
    puts "finished [file tail [file dirname $deck]] ([format %.1f [cpu_seconds $deck]] s)"
    incr active -1
}

proc sweep::cpu_seconds {deck} {
    set path [file join [file dirname $deck] cpu.txt]
    if {![file exists $path]} {
        return 0.0
    }
    set fields [lindex [split [string trim [read_file $path]] \n] end]
    if {[llength $fields] != 2 || ![string is double -strict [lindex $fields 0]]} {
        return 0.0
    }
    return [expr [join $fields +]]
}

# ---------------------------------------------------------------- measurements
# Runs bq_post.tcl trimmed and returns locked (1 or 0) and the sweep
# figures, formatted, each empty where bq_post.tcl printed none.
# bq_post.tcl exits 0 on a stopped oscillator and only leaves its figures
# out, so locked needs every figure as well as a clean exit.
proc sweep::trimmed {wave} {
    variable post
    set status [catch {exec [info nameofexecutable] $post trimmed $wave 2>@1} output]
    regsub {\n?child process exited abnormally$} $output {} output
    write_file [file join [file dirname $wave] post.log] $output\n

    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} {
            dict set printed $name $value
        }
    }
    set figures [dict create locked [expr {$status == 0}]]
    foreach {name format} {freq_mhz %.3f iq_phase_deg %.3f quad_error_deg %.3f lo_amplitude_mv %.1f} {
        dict set figures $name ""
        if {[dict exists $printed $name]} {
            dict set figures $name [format $format [dict get $printed $name]]
        } else {
            dict set figures locked 0
        }
    }
    return $figures
}

# Period (s) and half swing (V) of column lo0 over the last cycles, with the
# crossing search and validity rules of bq_post.tcl, loaded in a child
# interpreter so that its globals stay apart.
proc sweep::lo0_period {wave} {
    variable post
    set measure [interp create]
    try {
        $measure eval [list source $post]
        return [$measure eval [list apply {{path} {
            set wave [read_waveform $path {time lo0}]
            set run [analyze_run $wave lo0]
            check_running $run lo0
            list [dict get $run period] [dict get $run swing lo0]
        }} $wave]]
    } finally {
        interp delete $measure
    }
}

# Least-squares line through x and y, returned as {slope offset worst}, with
# worst the largest distance of a point from the line.
proc sweep::line_fit {xs ys} {
    set count [llength $xs]
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach x $xs y $ys {
        set sx  [expr {$sx + $x}]
        set sy  [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set slope  [expr {($count * $sxy - $sx * $sy) / ($count * $sxx - $sx * $sx)}]
    set offset [expr {($sy - $slope * $sx) / $count}]
    set worst 0.0
    foreach x $xs y $ys {
        set worst [expr {max($worst, abs($y - $slope * $x - $offset))}]
    }
    return [list $slope $offset $worst]
}

# ------------------------------------------------------------------------
# Coupling sweep
# ------------------------------------------------------------------------

namespace eval cx {
    variable values     {0 25 50 100 150 200}
    variable unit_ff    16.8
    variable grid       0.005
    variable run_ns     300
    variable order_band {80 100}
}

# Cell count and side (um) of one path, on the manufacturing grid.
proc cx::cells {cx_ff} {
    variable unit_ff
    variable grid
    if {$cx_ff <= 0} {
        return {0 0}
    }
    set count [expr {max(1, int(ceil($cx_ff / $unit_ff - 1e-9)))}]
    lassign [sweep::mim tt] area growth
    set side [expr {sqrt(double($cx_ff) / $count / $area) - $growth}]
    set side [expr {round($side / $grid) * $grid}]
    return [list $count [format %.3f $side]]
}

proc cx::couple_netlist {cx_ff} {
    lassign [cells $cx_ff] count side
    set text "* ------------------------------------------------------------------------\n"
    append text "* bq_couple.spice     Coupling variant, $cx_ff fF per path\n"
    append text "* ------------------------------------------------------------------------\n\n"
    append text ".subckt bq_couple i_p i_n q_p q_n si_p si_n sq_p sq_n\n"
    if {$count == 0} {
        append text "* cores uncoupled\n"
    }
    foreach {path pairs} {direct {p {i_p sq_p} n {i_n sq_n}} crossed {p {q_p si_n} n {q_n si_p}}} {
        foreach {side_name nodes} $pairs {
            for {set index 0} {$index < $count} {incr index} {
                append text [format "x%s_%s%d %s %s sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n" \
                    $path $side_name $index {*}$nodes $side $side]
            }
        }
    }
    append text ".ends bq_couple\n"
    return $text
}

proc cx::plot {work table png} {
    set data [file join $work cx_sweep.plot.dat]
    set text ""
    foreach row $table {
        dict with row {
            set phase $iq_phase_deg
            if {$phase eq ""} {
                set phase NaN
            }
            append text "$cx_ff $freq_mhz $phase\n"
        }
    }
    sweep::write_file $data $text

    set script [file join $work cx_sweep.gp]
    sweep::write_file $script [string map [list @DATA@ $data @PNG@ $png] {
set terminal pngcairo size 560,380 font "sans,9"
set output "@PNG@"
set title "BQ500 coupling sweep, tt, schematic"
set xlabel "coupling capacitance per path (fF)"
set ylabel "LO frequency (MHz)"
set y2label "I to Q phase (deg)"
set ytics nomirror
set y2tics
set y2range [0:120]
set grid
set key bottom right
plot "@DATA@" using 1:2 axes x1y1 with linespoints pt 7 title "frequency", \
     "@DATA@" using 1:3 axes x1y2 with linespoints pt 5 title "phase"
}]
    exec gnuplot $script
}

proc cx::main {arguments} {
    variable values
    variable run_ns
    variable order_band
    set options [sweep::options $arguments [list \
        --work [file join $sweep::root build sweeps cx_sweep] \
        --results [file join $sweep::root runs cx_sweep]]]
    set work [dict get $options --work]
    set results [dict get $options --results]
    file mkdir $work $results

    # netlists and decks
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    set stop_ns [expr {[dict get $settings enable_ns] + $run_ns}]
    set decks {}
    foreach cx_ff $values {
        set folder [file join $work cx_$cx_ff]
        file mkdir $folder
        set couple [file join $folder bq_couple.spice]
        sweep::write_file $couple [couple_netlist $cx_ff]
        lappend decks [sweep::lo_run $folder $source $settings $stop_ns [dict create bq_couple $couple]]
    }

    sweep::run_decks $decks

    # measurements
    set table {}
    set cpu 0.0
    foreach cx_ff $values deck $decks {
        set wave [file join [file dirname $deck] lo.dat]
        lassign [cells $cx_ff] count side
        set built [expr {$count * ($count ? [sweep::mim_ff tt $side] : 0.0)}]
        set row [dict create cx_ff $cx_ff cells $count side $side built_ff $built \
            freq_mhz "" iq_phase_deg "" quad_error_deg "" lo_amplitude_mv "" locked 0 \
            cpu_s [sweep::cpu_seconds $deck]]
        set cpu [expr {$cpu + [dict get $row cpu_s]}]

        if {$cx_ff == 0} {
            # Uncoupled cores have no defined phase, so only core I is measured.
            if {[catch {sweep::lo0_period $wave} result]} {
                puts stderr "cx 0: $result"
            } else {
                lassign $result period swing
                dict set row freq_mhz [format %.3f [expr {1e-6 / $period}]]
                dict set row lo_amplitude_mv [format %.1f [expr {1e3 * $swing}]]
            }
        } else {
            set row [dict merge $row [sweep::trimmed $wave]]
        }
        lappend table $row
    }

    # table
    set csv "cx_ff,freq_mhz,iq_phase_deg,quad_error_deg,lo_amplitude_mv,locked\n"
    foreach row $table {
        dict with row {
            append csv "$cx_ff,$freq_mhz,$iq_phase_deg,$quad_error_deg,$lo_amplitude_mv,$locked\n"
        }
    }
    sweep::write_file [file join $results cx_sweep.csv] $csv
    puts -nonewline $csv

    # summary
    lassign $order_band low high
    set text "BQ500 coupling sweep\n====================\n\n"
    append text "Whole circuit at tt (1.8 V, 27 C) on the schematic, code [dict get $settings code],\n"
    append text "positive kick, $run_ns ns from the enable edge. Figures are from\n"
    append text "bench/bq_post.tcl trimmed over the last 20 cycles. At 0 fF the cores are\n"
    append text "not coupled, so the row gives the frequency and amplitude of core I (lo0),\n"
    append text "the phase is left empty and locked is 0. Each path is built from equal\n"
    append text "MIM cells.\n\n"
    append text [format "%6s %6s %8s %9s %9s %9s %8s %7s %7s %7s\n" \
        cx_ff cells side_um built_ff freq_mhz phase_deg qerr_deg amp_mv locked cpu_s]
    set threshold ""
    foreach row $table {
        dict with row {
            append text [format "%6s %6s %8s %9.2f %9s %9s %8s %7s %7s %7.1f\n" \
                $cx_ff $cells $side $built_ff $freq_mhz $iq_phase_deg $quad_error_deg \
                $lo_amplitude_mv $locked $cpu_s]
            set in_order [expr {$locked && $iq_phase_deg ne "" && $iq_phase_deg >= $low && $iq_phase_deg <= $high}]
            if {$in_order && $threshold eq ""} {
                set threshold $cx_ff
            } elseif {!$in_order && $cx_ff > 0} {
                set threshold ""
            }
        }
    }
    append text "\n"
    if {$threshold eq ""} {
        append text "No coupling value up to [lindex $values end] fF locks with I leading Q\n"
        append text "by $low to $high deg.\n"
    } else {
        append text "Every run from $threshold fF up locks with I leading Q by $low to $high deg.\n"
        if {$threshold == [lindex $values 1]} {
            append text "The locking threshold therefore lies below $threshold fF.\n"
        }
    }
    append text [format "ngspice CPU time %.0f s over %d runs.\n" $cpu [llength $table]]
    sweep::write_file [file join $results summary.txt] $text
    puts -nonewline \n$text

    plot $work $table [file join $results cx_sweep.png]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cx::main $argv
}
