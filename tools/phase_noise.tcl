#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# phase_noise.tcl     Phase-noise estimate of one core from .noise
# ------------------------------------------------------------------------
# tests/phase_noise.test sources this file, so the runs only start when it
# is the main script.

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] records.tcl]
source [file join [file dirname [file normalize [info script]]] cx_sweep.tcl]

namespace eval phase {
    variable root      $::record::root
    variable code      13
    variable stop_ns   80
    variable crossings 10
    variable offsets   {1e6 10e6}

    # .noise sweep: points per decade, first and last frequency (Hz)
    variable sweep     {50 1e5 1e11}

    # Outputs of the noise run: label, data file, what it is
    variable outputs {
        timing    timing.dat    "timing node difference v(s_p) - v(s_n)"
        switching switching.dat "incoming pair gate to source v(d_p) - v(s_n)"
    }

    # Devices whose own densities the noise run writes: label, vectors.
    # A load is four series segments, and its share is theirs together.
    variable devices {
        core.pair_p  onoise.m.xcore.xpair_p.msky130_fd_pr__nfet_01v8
        core.pair_n  onoise.m.xcore.xpair_n.msky130_fd_pr__nfet_01v8
        core.tail_p  onoise.m.xcore.xtail_p.msky130_fd_pr__nfet_01v8
        core.tail_n  onoise.m.xcore.xtail_n.msky130_fd_pr__nfet_01v8
        core.load_p  {onoise_r.xcore.xload_p1.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_p2.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_p3.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_p4.rsky130_fd_pr__res_generic_po}
        core.load_n  {onoise_r.xcore.xload_n1.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_n2.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_n3.rsky130_fd_pr__res_generic_po
                      onoise_r.xcore.xload_n4.rsky130_fd_pr__res_generic_po}
        bias.diode1  onoise.m.xbias.xdiode1.msky130_fd_pr__nfet_01v8
        bias.diode2  onoise.m.xbias.xdiode2.msky130_fd_pr__nfet_01v8
    }

    # Largest gap (V) between the held state's on drain and the ramp's
    variable drain_tolerance 0.03
}

# ------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------

# Noise densities written by wrdata: returns {frequencies columns}, with
# columns a dict of name to densities (V/sqrt(Hz)).
proc phase::read_spectrum {path required} {
    set lines [split [string trim [record::read_file $path]] \n]
    set header [lindex $lines 0]
    if {[llength $header] < 2 || [lindex $header 0] ne "frequency"} {
        error "$path: no header line starting with frequency"
    }
    set indices {}
    foreach name $required {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "$path: no column named $name"
        }
        lappend indices $index
    }

    set frequencies {}
    set columns [dict create]
    set previous 0.0
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[llength $line] != [llength $header]} {
            error "$path: line $number has [llength $line] fields, the header names [llength $header]"
        }
        foreach value $line {
            if {![record::number $value]} {
                error "$path: line $number: '$value' is not a finite number"
            }
        }
        set frequency [lindex $line 0]
        if {$frequency <= $previous} {
            error "$path: line $number: frequency $frequency does not increase"
        }
        set previous $frequency
        lappend frequencies $frequency
        foreach name $required index $indices {
            set density [lindex $line $index]
            if {$density < 0} {
                error "$path: line $number: negative density $density in $name"
            }
            dict lappend columns $name $density
        }
    }
    if {[llength $frequencies] < 20} {
        error "$path: [llength $frequencies] frequencies, at least 20 needed"
    }
    return [list $frequencies $columns]
}

proc phase::squares {densities} {
    return [lmap density $densities {expr {$density * $density}}]
}

# Power-law (or, where a value is zero, linear) interpolation in one interval
proc phase::between {f1 f2 s1 s2 f} {
    if {$s1 > 0 && $s2 > 0} {
        return [expr {$s1 * exp(log($s2 / $s1) * log($f / $f1) / log($f2 / $f1))}]
    }
    return [expr {$s1 + ($s2 - $s1) * ($f - $f1) / ($f2 - $f1)}]
}

# Integral of 2 S(f) over one interval, S a power law between its ends
proc phase::averaged {f1 f2 s1 s2} {
    if {$s1 <= 0 || $s2 <= 0} {
        return [expr {($s1 + $s2) * ($f2 - $f1)}]
    }
    set exponent [expr {log($s2 / $s1) / log($f2 / $f1) + 1.0}]
    if {abs($exponent) < 1e-9} {
        return [expr {2.0 * $s1 * $f1 * log($f2 / $f1)}]
    }
    return [expr {2.0 * $s1 * $f1 / $exponent * (($f2 / $f1) ** $exponent - 1.0)}]
}

# Variance (V2) of the change of a noise voltage over a time tau, from its
# one-sided density S (V2/Hz): the integral of S(f) 4 sin2(pi f tau).
# Above 64/tau the weight is replaced by its mean of 2, because the sweep's
# points no longer resolve its ripple. Below, each interval is cut into
# steps of 1/(32 tau) on the power-law interpolation.
proc phase::increment_variance {frequencies psd tau} {
    if {$tau <= 0} {
        error "the interval must be positive, not $tau"
    }
    set pi [expr {acos(-1)}]
    set split [expr {64.0 / $tau}]
    set step [expr {1.0 / (32.0 * $tau)}]
    set total 0.0
    foreach f1 [lrange $frequencies 0 end-1] f2 [lrange $frequencies 1 end] \
            s1 [lrange $psd 0 end-1] s2 [lrange $psd 1 end] {
        if {$f1 >= $split} {
            set total [expr {$total + [averaged $f1 $f2 $s1 $s2]}]
            continue
        }
        set top $f2
        if {$f2 > $split} {
            set middle [between $f1 $f2 $s1 $s2 $split]
            set total [expr {$total + [averaged $split $f2 $middle $s2]}]
            set top $split
        }
        set count [expr {max(1, int(ceil(($top - $f1) / $step)))}]
        set width [expr {($top - $f1) / $count}]
        set previous [expr {$s1 * 4.0 * sin($pi * $f1 * $tau) ** 2}]
        for {set index 1} {$index <= $count} {incr index} {
            set f [expr {$f1 + $index * $width}]
            set value [expr {[between $f1 $f2 $s1 $s2 $f] * 4.0 * sin($pi * $f * $tau) ** 2}]
            set total [expr {$total + ($previous + $value) * $width / 2.0}]
            set previous $value
        }
    }
    return $total
}

# Time error (s) of one half period: the voltage error over the ramp slope
proc phase::half_period_jitter {variance slope} {
    if {$slope <= 0} {
        error "the ramp slope must be positive, not $slope"
    }
    return [expr {sqrt($variance) / $slope}]
}

# A period holds two ramps, taken as independent, so their variances add.
proc phase::period_jitter {half} {
    return [expr {sqrt(2.0) * $half}]
}

# Single-sideband phase noise (dBc/Hz) at an offset of a free-running
# oscillator whose period jitter comes from white noise:
# L = f0^3 sigma_T^2 / offset^2.
proc phase::phase_noise_dbc {f0 period offset} {
    if {$f0 <= 0 || $period <= 0 || $offset <= 0} {
        error "frequency, jitter and offset must be positive"
    }
    return [expr {10.0 * log10($f0 ** 3 * $period ** 2 / $offset ** 2)}]
}

# Ramp noise density (2 pi f)^2 S at the low frequency over that at the
# high one, in dB: 0 where the ramp current noise is white.
proc phase::flicker_db {frequencies psd low high} {
    set values {}
    foreach frequency [list $low $high] {
        set index [lsearch -sorted -increasing -real -bisect $frequencies $frequency]
        if {$index < 0 || $index >= [llength $frequencies] - 1} {
            error "$frequency Hz is outside the noise sweep"
        }
        set s [between [lindex $frequencies $index] [lindex $frequencies $index+1] \
            [lindex $psd $index] [lindex $psd $index+1] $frequency]
        lappend values [expr {$frequency ** 2 * $s}]
    }
    lassign $values at_low at_high
    return [expr {10.0 * log10($at_low / $at_high)}]
}

# Integrated totals from `print noise2.all`: every one must be a finite
# number of at least zero. Returns the totals as a dict.
proc phase::noise_totals {text} {
    set totals [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(onoise_total\S*) = (\S+)$} [string trim $line] -> name value]} {
            if {![record::number $value]} {
                error "$name is '$value'"
            }
            if {$value < 0} {
                error "$name is negative ($value)"
            }
            dict set totals $name $value
        }
    }
    if {![dict exists $totals onoise_total]} {
        error "no onoise_total in the noise run's output"
    }
    return $totals
}

# The last printed value of each name (ngspice `print` lines)
proc phase::printed {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] && $name in $names} {
            if {![record::number $value]} {
                error "$name is '$value'"
            }
            dict set values $name $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "the noise run printed no $name"
        }
    }
    return $values
}

# ------------------------------------------------------------------------
# Ramp state from the transient
# ------------------------------------------------------------------------

# Period, ramp slope and node levels at the last rising zero crossings of
# the timing node difference, where pair_p is on and s_n falls. The slope
# is a least-squares line over 50 ps around each crossing.
proc phase::ramp_state {path count} {
    set names {timing drain_p drain_n source_p source_n}
    set reader [interp create]
    try {
        $reader eval [list source [file join $::record::root bench bq_post.tcl]]
        set wave [$reader eval [list read_waveform $path [concat time $names]]]
        set times [dict get $wave time]
        set timing [dict get $wave timing]
        set swing [$reader eval [list half_swing $times $timing [lindex $times 0] [lindex $times end]]]
        lassign [$reader eval [list find_crossings $times $timing [expr {0.2 * $swing}]]] rising
        if {[llength $rising] < $count + 1} {
            error "$path: [llength $rising] rising crossings of the timing node difference, [expr {$count + 1}] needed"
        }
        set rising [lrange $rising end-$count end]
        set state [dict create period [expr {([lindex $rising end] - [lindex $rising 0]) / $count}]]
        foreach name [lrange $names 1 end] {
            set sum 0.0
            foreach time $rising {
                set sum [expr {$sum + [$reader eval [list interpolate $times [dict get $wave $name] $time]]}]
            }
            dict set state $name [expr {$sum / [llength $rising]}]
        }
    } finally {
        interp delete $reader
    }

    set slopes {}
    foreach time $rising {
        set xs {}
        set ys {}
        foreach sample $times value $timing {
            if {abs($sample - $time) <= 25e-12} {
                lappend xs $sample
                lappend ys $value
            }
        }
        if {[llength $xs] < 3} {
            error "$path: fewer than three samples within 25 ps of the crossing at $time s"
        }
        lappend slopes [lindex [sweep::line_fit $xs $ys] 0]
    }
    dict set state slope [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    dict set state swing $swing

    if {[dict get $state drain_p] >= [dict get $state drain_n]} {
        error "$path: d_p is not the low drain at the rising crossings, so pair_p is not on"
    }
    return $state
}

# ------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------

proc phase::cells_file {folder source} {
    set text ""
    foreach cell {bq_core bq_trim bq_bias} {
        append text ".include [file join $source $cell.spice]\n"
    }
    set path [file join $folder cells.spice]
    record::write_file $path $text
    return $path
}

proc phase::run_deck {deck} {
    set sweep::jobs 1
    sweep::run_decks [list $deck]
    set log [record::read_file [file join [file dirname $deck] run.log]]
    if {[regexp -line {^.*(Error|error):.*$} $log line]} {
        error "[file dirname $deck]: ngspice reported '$line'"
    }
    return $log
}

proc phase::f0_from {path} {
    lassign [figures_table $path] header rows
    foreach row $rows {
        if {[lindex $row 0] eq "freq_mhz" && [record::number [lindex $row 1]]} {
            return [expr {[lindex $row 1] * 1e6}]
        }
    }
    error "$path: no freq_mhz, run make startup first"
}

proc phase::figures_table {path} {
    set lines [split [string trim [record::read_file $path]] \n]
    return [list [split [lindex $lines 0] ,] [lmap line [lrange $lines 1 end] {split $line ,}]]
}

proc phase::main {arguments} {
    variable root
    variable code
    variable stop_ns
    variable crossings
    variable offsets
    variable sweep
    variable outputs
    variable devices
    variable drain_tolerance
    set options [dict merge [dict create \
        --work [file join $root build phase_noise] \
        --results [file join $root runs phase_noise] \
        --figures [file join $root runs startup figures.csv]] $arguments]
    set work [dict get $options --work]
    set results [dict get $options --results]
    file mkdir $work

    set f0 [f0_from [dict get $options --figures]]
    set tau [expr {0.5 / $f0}]

    # ramp transient
    set source [sweep::snapshot $work]
    set settings [sweep::function_settings $source]
    set folder [file join $work ramp]
    file mkdir $folder
    record::write_file [file join $folder header.spice] [sweep::header tt]
    set cells [cells_file $folder $source]
    set wave [file join $folder ramp.dat]
    file delete -force $wave
    record::write_file [file join $folder run.sp] [sweep::fill core_ramp.sp [dict create \
        header [file join $folder header.spice] cells $cells code $code \
        enable_ns [dict get $settings enable_ns] kick_ns [dict get $settings kick_ns] \
        kick_level [dict get $settings kick_level] bench $source stop_ns $stop_ns wave $wave]]
    run_deck [file join $folder run.sp]
    set state [ramp_state $wave $crossings]

    # noise run
    set noise [file join $work noise]
    file mkdir $noise
    set vectors [list onoise_spectrum]
    foreach group [dict values $devices] {
        lappend vectors {*}$group
    }
    foreach {label file about} $outputs {
        file delete -force [file join $noise $file]
    }
    lassign $sweep points start stop
    record::write_file [file join $noise run.sp] [sweep::fill core_noise.sp [dict create \
        header [file join $folder header.spice] cells $cells code $code \
        kick_level [dict get $settings kick_level] \
        source_p [format %.5f [dict get $state source_p]] \
        source_n [format %.5f [dict get $state source_n]] \
        drain_n [format %.5f [dict get $state drain_n]] \
        drain_p [format %.5f [dict get $state drain_p]] \
        points $points start_hz $start stop_hz $stop devices $vectors \
        timing [file join $noise timing.dat] switching [file join $noise switching.dat]]]
    set log [run_deck [file join $noise run.sp]]

    # held state against the ramp
    set held [printed $log {drain_on_v source_hold_ua sink_hold_ua drain_hold_ua}]
    set gap [expr {[dict get $held drain_on_v] - [dict get $state drain_p]}]
    if {abs($gap) > $drain_tolerance} {
        error [format "the held state's on drain is %.3f V, the ramp's %.3f V" \
            [dict get $held drain_on_v] [dict get $state drain_p]]
    }
    set totals [noise_totals $log]
    foreach vector [concat [dict get $devices core.load_p] [dict get $devices core.load_n]] {
        set name [string map {onoise_r. onoise_total_r.} $vector]
        if {![dict exists $totals $name] || [dict get $totals $name] <= 0} {
            error "the load resistors make no noise ($name)"
        }
    }

    # estimates
    set figures {}
    foreach {label file about} $outputs {
        lassign [read_spectrum [file join $noise $file] $vectors] frequencies columns
        set psd [squares [dict get $columns onoise_spectrum]]
        set variance [increment_variance $frequencies $psd $tau]
        set half [half_period_jitter $variance [dict get $state slope]]
        set period [period_jitter $half]
        set row [dict create about $about variance $variance half $half period $period \
            flicker [flicker_db $frequencies $psd 1e6 100e6]]
        foreach offset $offsets {
            dict set row L$offset [phase_noise_dbc $f0 $period $offset]
        }
        set shares {}
        set named 0.0
        foreach {device group} $devices {
            set share 0.0
            foreach vector $group {
                set share [expr {$share + [increment_variance $frequencies [squares [dict get $columns $vector]] $tau] / $variance}]
            }
            lappend shares $device $share
            set named [expr {$named + $share}]
        }
        if {$named > 1.02} {
            error "$label: the named devices make [format %.1f [expr {100 * $named}]] % of the total, more than all"
        }
        dict set row shares $shares
        dict set row rest [expr {1.0 - $named}]
        dict set figures $label $row
    }

    set text [summary $f0 $state $held $figures]
    record::write_file [file join $results summary.txt] $text
    record::write_file [file join $results estimate.csv] [csv $figures]
    puts -nonewline $text
}

# ------------------------------------------------------------------------
# Records
# ------------------------------------------------------------------------

proc phase::csv {figures} {
    variable offsets
    set text "output,sigma_v_mv,sigma_half_ps,sigma_period_ps"
    foreach offset $offsets {
        append text ",l_[expr {int($offset / 1e6)}]mhz_dbc_hz"
    }
    append text \n
    dict for {label row} $figures {
        append text [format "%s,%.4f,%.4f,%.4f" $label [expr {1e3 * sqrt([dict get $row variance])}] \
            [expr {1e12 * [dict get $row half]}] [expr {1e12 * [dict get $row period]}]]
        foreach offset $offsets {
            append text [format ",%.1f" [dict get $row L$offset]]
        }
        append text \n
    }
    return $text
}

proc phase::summary {f0 state held figures} {
    variable code
    variable crossings
    variable offsets
    variable sweep
    lassign $sweep points start stop
    set tau [expr {0.5 / $f0}]

    set text [record::banner runs/phase_noise "Phase-noise estimate of one core from .noise"]
    append text "make phase_noise on [record::today] (tools/phase_noise.tcl). This is an\n"
    append text "ESTIMATE: ngspice has no periodic noise analysis and its devices make\n"
    append text "no noise in a transient, so the figure below rests on a held state and\n"
    append text "the assumptions listed in section 5. Every run is on the schematic of\n"
    append text "one core (circuit/bq_core.spice with its drawn wire loads), its bank\n"
    append text "(circuit/bq_trim.spice) at code $code and bq_bias fed by a 200 uA\n"
    append text "reference, at tt (1.8 V, 27 C), with no buffers, no coupling and no\n"
    append text "second core. Decks: bench/blocks/core_ramp.sp (transient) and\n"
    append text "bench/blocks/core_noise.sp (.noise), filled into build/phase_noise.\n\n"

    append text "1. Ramp state (transient, enable at 5 ns, kick at 6 ns, 80 ns)\n\n"
    append text "   The last $crossings rising zero crossings of v(s_p) - v(s_n), where pair_p\n"
    append text "   is on and s_n ramps down, give the levels that the noise run holds.\n\n"
    append text [format "   %-34s %10s %10s\n" quantity ramp held]
    append text [format "   %-34s %10.4f %10.4f\n" "on drain d_p (V)" [dict get $state drain_p] [dict get $held drain_on_v]]
    append text [format "   %-34s %10.4f %10s\n" "off drain d_n (V)" [dict get $state drain_n] held]
    append text [format "   %-34s %10.4f %10s\n" "on source s_p (V)" [dict get $state source_p] held]
    append text [format "   %-34s %10.4f %10s\n" "ramping source s_n (V)" [dict get $state source_n] held]
    append text [format "   %-34s %10.2f\n" "current held out of s_p (uA)" [dict get $held source_hold_ua]]
    append text [format "   %-34s %10.2f\n" "current held into s_n (uA)" [dict get $held sink_hold_ua]]
    append text [format "   %-34s %10.2f\n" "current held into d_n (uA)" [dict get $held drain_hold_ua]]
    append text [format "   %-34s %10.4f\n" "ramp slope at the crossing (V/ns)" [expr {1e-9 * [dict get $state slope]}]]
    append text [format "   %-34s %10.4f\n" "timing difference half swing (V)" [dict get $state swing]]
    append text [format "   %-34s %10.2f\n" "frequency of this lone core (MHz)" [expr {1e-6 / [dict get $state period]}]]
    append text "   s_p, s_n and d_n are held through 1 kH chokes from bench sources, so\n"
    append text "   the operating point is the ramp's while every node moves freely at\n"
    append text "   the noise frequencies. The chokes on s_p and s_n stand in for the\n"
    append text "   timing capacitor's ramp current, so pair_p carries both tail\n"
    append text "   currents and pair_n is off, as mid-ramp. d_p is not held, and its\n"
    append text "   level checks the state. Holding the drains through resistors\n"
    append text "   instead would shunt the load resistors' noise.\n\n"

    append text "2. Noise run\n\n"
    append text [format "   .noise from %g Hz to %g Hz, %d points per decade, sparse solver.\n" $start $stop $points]
    append text "   The bench resistors (reference, enable, kick and trim drives) are\n"
    append text "   noiseless, and the 200 uA reference is an ideal source, so only the\n"
    append text "   IP's devices make noise. Every integrated device total printed by\n"
    append text "   the run is finite and at least zero, and the load resistors\n"
    append text "   (res_generic_po) make noise.\n\n"

    append text "3. Estimate\n\n"
    append text [format "   f0 = %.2f MHz, from runs/startup (make startup, function bench at tt,\n" [expr {$f0 * 1e-6}]]
    append text [format "   code %d, extracted core with its coupling). Ramp time tau = 1/(2 f0)\n" $code]
    append text [format "   = %.1f ps. The slope is the lone core's, from section 1.\n\n" [expr {$tau * 1e12}]]
    append text [format "   %-10s %10s %12s %12s" output "sigma_v mV" "half ps rms" "period ps rms"]
    foreach offset $offsets {
        append text [format " %13s" "L([expr {int($offset / 1e6)}] MHz)"]
    }
    append text "\n"
    dict for {label row} $figures {
        append text [format "   %-10s %10.4f %12.4f %12.4f" $label [expr {1e3 * sqrt([dict get $row variance])}] \
            [expr {1e12 * [dict get $row half]}] [expr {1e12 * [dict get $row period]}]]
        foreach offset $offsets {
            append text [format " %13s" [format "%.1f dBc/Hz" [dict get $row L$offset]]]
        }
        append text "\n"
    }
    append text "\n"
    dict for {label row} $figures {
        append text "   $label: [dict get $row about]\n"
    }
    append text "   sigma_v is the rms change of the output's noise over tau, the\n"
    append text "   integral of S(f) 4 sin^2(pi f tau) over the sweep, S the one-sided\n"
    append text "   density. The half-period jitter is sigma_v over the ramp slope, the\n"
    append text "   period jitter sqrt(2) times that, and L = f0^3 sigma_T^2 / df^2.\n"
    append text "   The switching row adds the on drain's noise, which moves the\n"
    append text "   incoming pair's gate, to the timing row's ramp noise, and is the\n"
    append text "   figure to quote. The timing row is the ramp alone.\n\n"

    append text "4. Where the noise comes from (share of sigma_v^2)\n\n"
    append text [format "   %-14s" device]
    dict for {label row} $figures {
        append text [format " %10s" $label]
    }
    append text "\n"
    foreach device [dict keys [dict get [lindex [dict values $figures] 0] shares]] {
        append text [format "   %-14s" $device]
        dict for {label row} $figures {
            append text [format " %9.1f%%" [expr {100 * [dict get $row shares $device]}]]
        }
        append text "\n"
    }
    append text [format "   %-14s" "bank and rest"]
    dict for {label row} $figures {
        append text [format " %9.1f%%" [expr {100 * [dict get $row rest]}]]
    }
    append text "\n"
    append text "\n   The density (2 pi f)^2 S at 1 MHz against its level at 100 MHz is\n  "
    set rise 0.0
    set parts {}
    dict for {label row} $figures {
        lappend parts [format "%+.1f dB (%s)" [dict get $row flicker] $label]
        set rise [expr {max($rise, [dict get $row flicker])}]
    }
    append text " [join $parts " and "]"
    if {$rise < 3.0} {
        append text ",\n   so the noise shows no flicker rise down to the 1 MHz offset.\n\n"
    } else {
        append text ",\n   so flicker noise already rises at the 1 MHz offset and the white\n"
        append text "   relation underestimates L there.\n\n"
    }

    append text "5. Assumptions\n\n"
    set index 1
    foreach line {
        "The noise of the mid-ramp state stands for the whole ramp. The state of the switching instant itself, where the loop gain passes one, cannot be held."
        "The two ramps of a period are taken as independent. An error in the switching threshold also sets where the next ramp starts, because the timing capacitor keeps its voltage through the switching, so it shifts every later edge. For the threshold part of the noise this would raise L by up to 3 dB."
        "The relation L = f0^3 sigma_T^2 / df^2 holds for white noise only. Flicker noise, which turns L into a 1/df^3 slope close to the carrier, is left out."
        "f0 and tau come from the whole LO, the slope from one lone core, whose own frequency is lower (section 1)."
        "The second core, the coupling capacitors, the buffers and the reference are left out. Noise that the other core's drains couple into the timing nodes is not counted."
        "The chokes are bench elements only. The held state is checked by the on drain's level against the ramp's."
    } {
        set words [split $line " "]
        set lines {}
        set current ""
        foreach word $words {
            if {[string length "$current $word"] > 66} {
                lappend lines $current
                set current $word
            } else {
                set current [string trim "$current $word"]
            }
        }
        lappend lines $current
        append text [format "   %d. %s\n" $index [lindex $lines 0]]
        foreach more [lrange $lines 1 end] {
            append text "      $more\n"
        }
        incr index
    }

    append text "\n6. Relations used\n\n"
    append text "   Jitter from a noise voltage crossing a ramp: A. A. Abidi and\n"
    append text "   R. G. Meyer, Noise in Relaxation Oscillators (IEEE Journal of\n"
    append text "   Solid-State Circuits, 1983), the section on the emitter-coupled\n"
    append text "   multivibrator. Period jitter to phase noise for white noise,\n"
    append text "   L = f0^2 c / df^2 with c = sigma_T^2 f0: A. Hajimiri, S. Limotyrakis\n"
    append text "   and T. H. Lee, Jitter and Phase Noise in Ring Oscillators (IEEE\n"
    append text "   Journal of Solid-State Circuits, 1999), the section relating timing\n"
    append text "   jitter to phase noise, and A. Demir,\n"
    append text "   A. Mehrotra and J. Roychowdhury, Phase Noise in Oscillators: A\n"
    append text "   Unifying Theory and Numerical Methods for Characterization (IEEE\n"
    append text "   Transactions on Circuits and Systems I, 2000), the Lorentzian\n"
    append text "   spectrum far from the carrier.\n"
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {phase::main $argv} message]} {
        puts stderr "phase_noise: $message"
        exit 1
    }
}
