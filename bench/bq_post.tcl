#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# bq_post.tcl     LO waveform measurements for the BQ500 benches
# ------------------------------------------------------------------------

package require Tcl 8.6

# ------------------------------------------------------------------------
# Measurement rules
# ------------------------------------------------------------------------

array set rule {
    cycles          20
    hysteresis      0.2
    min_hysteresis  0.010
    phase_tolerance 5.0
    min_amplitude   250.0
    segment_part    0.6
    segment_cycles  3
    first_swing     0.05
}

set signals {lo0 lo90 lo180 lo270}
set printed {}
set failures 0

# ------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------

proc report {name value} {
    puts [format "%s = %.6g" $name $value]
    lappend ::printed $name
}

proc complain {message} {
    puts stderr "bq_post: $message"
    incr ::failures
}

proc note {message} {
    puts stderr "bq_post: $message"
}

# A figure that the circuit did not earn (no lock, a stopped run) is left
# out and the exit status stays 0, so the sign-off judges the row as not
# measured. A non-zero status would void every figure of the run.
proc check_figures {expected} {
    foreach name $expected {
        if {$name ni $::printed} {
            note "no value for $name"
        }
    }
}

# Runs a measurement in the caller's frame. A bad input file counts as a
# failure, any other error only leaves its figures out.
proc attempt {label script} {
    set code [catch {uplevel 1 $script} message options]
    if {$code == 1} {
        if {[lrange [dict get $options -errorcode] 0 1] eq {BQ_POST INPUT}} {
            complain "$label: $message"
        } else {
            note "$label: $message"
        }
        return 0
    }
    return 1
}

# ------------------------------------------------------------------------
# Waveform files
# ------------------------------------------------------------------------

proc read_waveform {path required} {
    if {[catch {parse_waveform $path $required} result]} {
        return -code error -errorcode {BQ_POST INPUT} $result
    }
    return $result
}

proc parse_waveform {path required} {
    if {![file isfile $path]} {
        error "no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines [split [string trim $text] \n]
    set header [string tolower [string trim [lindex $lines 0]]]
    if {$header eq ""} {
        error "empty file"
    }
    if {[catch {llength $header}]} {
        error "unreadable header line"
    }
    foreach name $header {
        if {[string is double -strict $name]} {
            error "no header line, the first line holds numbers"
        }
    }

    set indices {}
    foreach name $required {
        set index [lsearch -exact $header $name]
        if {$index < 0} {
            error "no column named $name"
        }
        lappend indices $index
        set column($name) {}
    }

    set width [llength $header]
    set previous -Inf
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[regexp {[^0-9eE.+\-\s]} $line]} {
            error "line $number: field that is not a number"
        }
        if {[llength $line] != $width} {
            error "line $number: [llength $line] fields, the header names $width"
        }
        foreach value $line {
            if {![string is double -strict $value]} {
                error "line $number: field that is not a number ($value)"
            }
        }
        foreach name $required index $indices {
            lappend column($name) [lindex $line $index]
        }
        set time [lindex $column(time) end]
        if {$time <= $previous} {
            error "line $number: time $time does not increase"
        }
        set previous $time
    }

    if {[llength $column(time)] < 2} {
        error "fewer than two samples"
    }
    return [array get column]
}

# ------------------------------------------------------------------------
# Sample and crossing search
# ------------------------------------------------------------------------

proc first_not_before {times value} {
    set index [lsearch -sorted -increasing -real -bisect $times $value]
    if {$index < 0 || [lindex $times $index] < $value} {
        incr index
    }
    return $index
}

proc sample_range {times start end} {
    set first [first_not_before $times $start]
    set last [lsearch -sorted -increasing -real -bisect $times $end]
    if {$last < $first} {
        error "no samples between [nanoseconds $start] and [nanoseconds $end] ns"
    }
    return [list $first $last]
}

proc nanoseconds {time} {
    return [format %.3f [expr {$time * 1e9}]]
}

proc interpolate {times values time} {
    set index [lsearch -sorted -increasing -real -bisect $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# A rising crossing is armed once the signal is below -threshold and counts
# when it next exceeds +threshold; its time is the last zero crossing on the
# way up.  Falling crossings mirror this.  Returns {rising falling}.
proc find_crossings {times values threshold} {
    set rising {}
    set falling {}
    set upward {}
    set downward {}

    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    set state none
    if {$previous > $threshold} {
        set state high
    } elseif {$previous < -$threshold} {
        set state low
    }

    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previous < 0 && $value >= 0} {
            set upward [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $value)}]
        } elseif {$previous >= 0 && $value < 0} {
            set downward [expr {$previous_time + ($time - $previous_time) * $previous / ($previous - $value)}]
        }
        if {$value > $threshold && $state ne "high"} {
            if {$state eq "low"} {
                lappend rising $upward
            }
            set state high
        } elseif {$value < -$threshold && $state ne "low"} {
            if {$state eq "high"} {
                lappend falling $downward
            }
            set state low
        }
        set previous_time $time
        set previous $value
    }
    return [list $rising $falling]
}

proc half_swing {times values start end} {
    lassign [sample_range $times $start $end] first last
    set part [lrange $values $first $last]
    return [expr {([tcl::mathfunc::max {*}$part] - [tcl::mathfunc::min {*}$part]) / 2.0}]
}

proc time_average {times values start end} {
    lassign [sample_range $times $start $end] first last
    set previous_time $start
    set previous [interpolate $times $values $start]
    set area 0.0
    foreach time [concat [lrange $times $first $last] [list $end]] \
            value [concat [lrange $values $first $last] [list [interpolate $times $values $end]]] {
        set area [expr {$area + ($time - $previous_time) * ($value + $previous) / 2.0}]
        set previous_time $time
        set previous $value
    }
    return [expr {$area / ($end - $start)}]
}

# ------------------------------------------------------------------------
# Run analysis
# ------------------------------------------------------------------------

proc last_cycles {rising} {
    set cycles [expr {max(0, [llength $rising] - 1)}]
    if {$cycles < $::rule(cycles)} {
        error "lo0 shows $cycles full cycles, $::rule(cycles) needed"
    }
    return [list [lindex $rising end-$::rule(cycles)] [lindex $rising end]]
}

# The hysteresis depends on the swing over the last cycles, which depends on
# where the cycles are, so lo0 is first located with the minimum hysteresis.
proc analyze_run {wave names} {
    set times [dict get $wave time]
    lassign [find_crossings $times [dict get $wave lo0] $::rule(min_hysteresis)] rising
    lassign [last_cycles $rising] start end

    set run [dict create stop [lindex $times end]]
    foreach name $names {
        set values [dict get $wave $name]
        set swing [half_swing $times $values $start $end]
        set threshold [expr {max($::rule(min_hysteresis), $::rule(hysteresis) * $swing)}]
        dict set run crossings $name [find_crossings $times $values $threshold]
    }

    lassign [dict get $run crossings lo0] rising
    lassign [last_cycles $rising] start end
    dict set run start $start
    dict set run end $end
    dict set run period [expr {($end - $start) / $::rule(cycles)}]
    foreach name $names {
        dict set run swing $name [half_swing $times [dict get $wave $name] $start $end]
    }
    return $run
}

proc check_running {run names} {
    set limit [expr {[dict get $run stop] - 2 * [dict get $run period]}]
    foreach name $names {
        set last [tcl::mathfunc::max -Inf {*}[concat {*}[dict get $run crossings $name]]]
        if {$last < $limit} {
            error "$name stops crossing zero before the last two periods of the run"
        }
    }
}

proc frequency_mhz {run} {
    return [expr {1e-6 / [dict get $run period]}]
}

proc smallest_swing_mv {run} {
    return [expr {1e3 * [tcl::mathfunc::min {*}[dict values [dict get $run swing]]]}]
}

proc check_amplitude {run} {
    set amplitude [smallest_swing_mv $run]
    if {$amplitude < $::rule(min_amplitude)} {
        error [format "smallest LO amplitude %.1f mV is below %.0f mV" $amplitude $::rule(min_amplitude)]
    }
}

proc imbalance_db {run} {
    set ratio [expr {[dict get $run swing lo0] / [dict get $run swing lo90]}]
    return [expr {abs(20.0 * log10($ratio))}]
}

proc wrap_phase {phase} {
    return [expr {$phase - 360.0 * ceil(($phase - 180.0) / 360.0)}]
}

# Each crossing of one output in the last cycles is paired with the next
# output's crossing of the same direction within half a period of it.
proc neighbour_phase_deg {run from to} {
    set period [dict get $run period]
    set start [dict get $run start]
    set end [dict get $run end]

    set phases {}
    foreach direction {0 1} {
        set other [lindex [dict get $run crossings $to] $direction]
        foreach time [lindex [dict get $run crossings $from] $direction] {
            if {$time < $start || $time >= $end} {
                continue
            }
            set index [first_not_before $other [expr {$time - $period / 2.0}]]
            if {$index < [llength $other]} {
                lappend phases [expr {([lindex $other $index] - $time) / $period * 360.0}]
            }
        }
    }
    if {[llength $phases] == 0} {
        error "no $to crossing near the $from crossings of the last cycles"
    }

    # Average around the first sample so that a phase near 180 deg does not split.
    set reference [lindex $phases 0]
    set sum 0.0
    foreach phase $phases {
        set sum [expr {$sum + $reference + [wrap_phase [expr {$phase - $reference}]]}]
    }
    return [wrap_phase [expr {$sum / [llength $phases]}]]
}

proc iq_phase_deg {run} {
    return [neighbour_phase_deg $run lo0 lo90]
}

# Phases of the four neighbouring pairs, lo0 to lo90 round to lo270 to lo0,
# as {name phase ...}, and the largest error from 90 deg among them.
proc four_phases {run} {
    set phases {}
    set worst -1.0
    foreach from $::signals to [concat [lrange $::signals 1 end] [lindex $::signals 0]] {
        set phase [neighbour_phase_deg $run $from $to]
        lappend phases phase_[string range $from 2 end]_[string range $to 2 end]_deg $phase
        set worst [expr {max($worst, abs([wrap_phase [expr {$phase - 90.0}]]))}]
    }
    return [list $phases $worst]
}

proc mean_power_mw {wave run} {
    set power [time_average [dict get $wave time] [dict get $wave power] \
        [dict get $run start] [dict get $run end]]
    if {$power < 0} {
        error [format "mean supply power is negative (%.4g W), the deck must write delivered power as positive" $power]
    }
    return [expr {1e3 * $power}]
}

# ------------------------------------------------------------------------
# Lock time
# ------------------------------------------------------------------------

proc cycle_in_quadrature {run start end} {
    set period [expr {$end - $start}]
    set previous $start
    foreach name {lo90 lo180 lo270} {
        set rising [lindex [dict get $run crossings $name] 0]
        set index [first_not_before $rising $start]
        if {$index >= [llength $rising]} {
            return 0
        }
        set time [lindex $rising $index]
        if {$time >= $end} {
            return 0
        }
        set step [expr {($time - $previous) / $period * 360.0}]
        if {abs($step - 90.0) > $::rule(phase_tolerance)} {
            return 0
        }
        set previous $time
    }
    return 1
}

proc lock_time_ns {run enable_ns} {
    check_running $run $::signals
    check_amplitude $run

    set rising [lindex [dict get $run crossings lo0] 0]
    set cycles [expr {[llength $rising] - 1}]
    set lock_cycle 0
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {![cycle_in_quadrature $run [lindex $rising $cycle] [lindex $rising $cycle+1]]} {
            set lock_cycle [expr {$cycle + 1}]
        }
    }

    set remaining [expr {$cycles - $lock_cycle}]
    if {$remaining == 0} {
        error "the last cycle is not in order and quadrature, so the run never locks"
    }
    if {$remaining < $::rule(cycles)} {
        error "locks at [nanoseconds [lindex $rising $lock_cycle]] ns with only $remaining cycles left, $::rule(cycles) needed"
    }
    return [expr {[lindex $rising $lock_cycle] * 1e9 - $enable_ns}]
}

# ------------------------------------------------------------------------
# First swing of core I
# ------------------------------------------------------------------------

# The first swing is the first excursion of core I's differential drain
# voltage past 5 % of its final swing after the enable edge. A positive kick
# leaves s_p above s_n as the tails turn on, so pair_p conducts less and d_p
# rises first. The kick's own feedthrough to the drains is under 1 mV and of
# the opposite sign, so the threshold must stay well above it.
proc first_swing_sign {wave run enable_ns} {
    set times [dict get $wave time]
    set values [dict get $wave core_i]
    set swing [half_swing $times $values [dict get $run start] [dict get $run end]]
    set threshold [expr {$::rule(first_swing) * $swing}]
    if {$threshold < $::rule(min_hysteresis)} {
        error [format "core_i swings %.1f mV over the last cycles" [expr {1e3 * $swing}]]
    }

    set begin [expr {$enable_ns * 1e-9}]
    foreach time $times value $values {
        if {$time >= $begin && abs($value) > $threshold} {
            return [expr {$value > 0 ? 1 : -1}]
        }
    }
    error "core_i never passes 5 % of its final swing after the enable edge"
}

# ------------------------------------------------------------------------
# Modes
# ------------------------------------------------------------------------

proc measure_function {enable_ns positive negative} {
    set columns [concat time $::signals core_i]
    set swings {}

    if {[attempt $positive {
        set wave [read_waveform $positive [concat $columns power]]
        set run [analyze_run $wave $::signals]
        check_running $run $::signals
    }]} {
        attempt $positive {
            set phase [iq_phase_deg $run]
            report iq_phase_deg $phase
            report quad_error_deg [expr {abs($phase - 90.0)}]
        }
        attempt $positive {
            lassign [four_phases $run] phases worst
            foreach {name phase} $phases {
                report $name $phase
            }
            report four_phase_error_deg $worst
        }
        attempt $positive {report freq_mhz [frequency_mhz $run]}
        attempt $positive {report lo_amplitude_mv [smallest_swing_mv $run]}
        attempt $positive {report iq_imbalance_db [imbalance_db $run]}
        attempt $positive {report power_mw [mean_power_mw $wave $run]}
        attempt $positive {report lock_pos_ns [lock_time_ns $run $enable_ns]}
        attempt $positive {
            set sign [first_swing_sign $wave $run $enable_ns]
            report first_swing_pos $sign
            dict set swings positive [expr {$sign == 1}]
        }
    }

    if {[attempt $negative {
        set wave [read_waveform $negative $columns]
        set run [analyze_run $wave $::signals]
    }]} {
        attempt $negative {report lock_neg_ns [lock_time_ns $run $enable_ns]}
        attempt $negative {
            set sign [first_swing_sign $wave $run $enable_ns]
            report first_swing_neg $sign
            dict set swings negative [expr {$sign == -1}]
        }
    }

    # Runs of the two kick signs whose first swing follows the kick
    if {[dict size $swings] == 2} {
        report kick_follows [expr {[dict get $swings positive] + [dict get $swings negative]}]
    }

    check_figures {iq_phase_deg quad_error_deg phase_0_90_deg phase_90_180_deg
        phase_180_270_deg phase_270_0_deg four_phase_error_deg freq_mhz lo_amplitude_mv
        iq_imbalance_db power_mw lock_pos_ns lock_neg_ns
        first_swing_pos first_swing_neg kick_follows}
}

proc measure_trimmed {path target_mhz} {
    set expected {freq_mhz iq_phase_deg quad_error_deg lo_amplitude_mv}
    if {$target_mhz ne ""} {
        lappend expected freq_error_pct
    }

    attempt $path {
        set wave [read_waveform $path [concat time $::signals]]
        set run [analyze_run $wave $::signals]
        check_running $run $::signals
        report lo_amplitude_mv [smallest_swing_mv $run]
        check_amplitude $run

        set frequency [frequency_mhz $run]
        report freq_mhz $frequency
        if {$target_mhz ne ""} {
            report freq_error_pct [expr {($frequency - $target_mhz) / $target_mhz * 100.0}]
        }
        set phase [iq_phase_deg $run]
        report iq_phase_deg $phase
        report quad_error_deg [expr {abs($phase - 90.0)}]
    }

    check_figures $expected
}

proc segment_frequency {times values start end} {
    lassign [sample_range $times $start $end] first last
    set times [lrange $times $first $last]
    set values [lrange $values $first $last]
    set swing [half_swing $times $values $start $end]
    set threshold [expr {max($::rule(min_hysteresis), $::rule(hysteresis) * $swing)}]
    lassign [find_crossings $times $values $threshold] rising

    set cycles [expr {max(0, [llength $rising] - 1)}]
    if {$cycles < $::rule(segment_cycles)} {
        error "$cycles complete cycles, $::rule(segment_cycles) needed"
    }
    return [expr {$cycles / ([lindex $rising end] - [lindex $rising 0])}]
}

proc measure_steps {first_ns step_ns codes path} {
    set expected {min_step_pct max_step_pct range_ratio}
    for {set code 0} {$code < $codes} {incr code} {
        lappend expected freq_code_${code}_mhz
    }

    if {![attempt $path {set wave [read_waveform $path {time lo0}]}]} {
        check_figures $expected
        return
    }
    set times [dict get $wave time]
    set values [dict get $wave lo0]

    set frequencies {}
    for {set code 0} {$code < $codes} {incr code} {
        set end [expr {($first_ns + ($code + 1) * $step_ns) * 1e-9}]
        set start [expr {$end - $::rule(segment_part) * $step_ns * 1e-9}]
        set measured [attempt "$path code $code" {
            if {[lindex $times end] < $end - 1e-3 * $step_ns * 1e-9} {
                error "the run ends at [nanoseconds [lindex $times end]] ns, before the code ends"
            }
            set frequency [expr {1e-6 * [segment_frequency $times $values $start $end]}]
            report freq_code_${code}_mhz $frequency
            lappend frequencies $frequency
        }]
        if {!$measured} {
            set frequencies {}
            break
        }
    }

    if {[llength $frequencies] == $codes} {
        set steps {}
        foreach current [lrange $frequencies 0 end-1] next [lrange $frequencies 1 end] {
            lappend steps [expr {($current - $next) / $current * 100.0}]
        }
        report min_step_pct [tcl::mathfunc::min {*}$steps]
        report max_step_pct [tcl::mathfunc::max {*}$steps]
        report range_ratio [expr {[lindex $frequencies 0] / [lindex $frequencies end]}]
    }

    check_figures $expected
}

# Supply and temperature runs share this, with the middle file as reference.
proc measure_spread {figure paths} {
    set expected [list $figure]
    set frequencies {}
    set index 0
    foreach path $paths {
        lappend expected freq_${index}_mhz
        attempt $path {
            set wave [read_waveform $path {time lo0}]
            set run [analyze_run $wave lo0]
            check_running $run lo0
            set frequency [frequency_mhz $run]
            report freq_${index}_mhz $frequency
            lappend frequencies $frequency
        }
        incr index
    }

    if {[llength $frequencies] == [llength $paths]} {
        set reference [lindex $frequencies [expr {([llength $paths] - 1) / 2}]]
        set spread [expr {[tcl::mathfunc::max {*}$frequencies] - [tcl::mathfunc::min {*}$frequencies]}]
        report $figure [expr {$spread / $reference * 100.0}]
    }

    check_figures $expected
}

# ------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------

proc usage {message} {
    puts stderr "bq_post: $message"
    puts stderr {usage: bq_post.tcl function --enable-ns T POS_FILE NEG_FILE
       bq_post.tcl trimmed [--target-mhz F] FILE
       bq_post.tcl steps --first-ns T0 --step-ns S --codes N FILE
       bq_post.tcl supply FILE FILE...
       bq_post.tcl tempco FILE FILE...}
    exit 1
}

# Returns a dict of the options followed by the list of file arguments.
proc parse_options {arguments allowed required} {
    set options [dict create]
    while {[string match --* [lindex $arguments 0]]} {
        set arguments [lassign $arguments name value]
        if {$name ni $allowed} {
            usage "unknown option $name"
        }
        if {![string is double -strict $value]} {
            usage "option $name needs a number"
        }
        dict set options $name $value
    }
    foreach name $required {
        if {![dict exists $options $name]} {
            usage "option $name is required"
        }
    }
    return [list $options $arguments]
}

proc main {arguments} {
    set arguments [lassign $arguments mode]
    switch -- $mode {
        function {
            lassign [parse_options $arguments --enable-ns --enable-ns] options files
            if {[llength $files] != 2} {
                usage "function needs a positive-kick and a negative-kick file"
            }
            measure_function [dict get $options --enable-ns] {*}$files
        }
        trimmed {
            lassign [parse_options $arguments --target-mhz {}] options files
            if {[llength $files] != 1} {
                usage "trimmed needs one file"
            }
            set target [expr {[dict exists $options --target-mhz] ? [dict get $options --target-mhz] : ""}]
            measure_trimmed [lindex $files 0] $target
        }
        steps {
            set names {--first-ns --step-ns --codes}
            lassign [parse_options $arguments $names $names] options files
            set codes [dict get $options --codes]
            if {![string is integer -strict $codes] || $codes < 2} {
                usage "--codes needs an integer of at least 2"
            }
            if {[dict get $options --step-ns] <= 0} {
                usage "--step-ns must be positive"
            }
            if {[llength $files] != 1} {
                usage "steps needs one file"
            }
            measure_steps [dict get $options --first-ns] [dict get $options --step-ns] $codes [lindex $files 0]
        }
        supply - tempco {
            lassign [parse_options $arguments {} {}] options files
            if {[llength $files] < 2} {
                usage "$mode needs at least two files"
            }
            measure_spread [dict get {supply shift_pct tempco drift_pct} $mode] $files
        }
        default {
            usage "unknown mode '$mode'"
        }
    }
    exit [expr {$::failures > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
