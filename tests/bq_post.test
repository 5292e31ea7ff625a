# ------------------------------------------------------------------------
# bq_post.test     Tests of the LO waveform measurement script
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] bench bq_post.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] bq_post_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source $script

# ------------------------------------------------------------------------
# Synthetic waveforms
# ------------------------------------------------------------------------

# Four sines with per-output lag (deg), amplitude and offset (V), an enable ramp,
# an optional phase switch, decay, pre-start wobble, power and a code chirp.
proc waveform {args} {
    set option [dict merge {
        -stop       100e-9
        -steps      {20e-12}
        -split      {}
        -frequency  500e6
        -offset     1e-9
        -lags       {0 90 180 270}
        -early      {}
        -switch     0
        -amplitudes {0.4 0.4 0.4 0.4}
        -offsets    {0 0 0 0}
        -start      0
        -ramp       0
        -decay      {}
        -wobble     0
        -power      {5e-3 2e-3}
        -chirp      {}
        -kick       1
        -columns    {time lo0 lo90 lo180 lo270 core_i power}
    } $args]
    dict with option {}
    set pi [expr {acos(-1)}]

    set text ""
    foreach name ${-columns} {
        append text [format " %-16s" $name]
    }
    append text \n
    set pattern "[string repeat { %16.8e} [llength ${-columns}]]\n"

    set time 0.0
    set phase 0.0
    set step_index 0
    while {$time <= ${-stop}} {
        if {${-chirp} eq ""} {
            set theta [expr {2 * $pi * ${-frequency} * ($time - ${-offset})}]
        } else {
            set theta $phase
        }

        set envelope 1.0
        if {$time < ${-start}} {
            set envelope 0.0
        } elseif {${-ramp} > 0} {
            set envelope [expr {min(1.0, ($time - ${-start}) / ${-ramp})}]
        }
        if {${-decay} ne ""} {
            lassign ${-decay} begin zero
            if {$time > $begin} {
                set envelope [expr {$envelope * max(0.0, ($zero - $time) / ($zero - $begin))}]
            }
        }
        set wobble 0.0
        if {$time < ${-start}} {
            set wobble [expr {${-wobble} * sin(2 * $pi * 50e6 * $time)}]
        }

        set lags ${-lags}
        if {${-early} ne "" && $time < ${-switch}} {
            set lags ${-early}
        }
        set row(time) $time
        foreach name {lo0 lo90 lo180 lo270} lag $lags amplitude ${-amplitudes} offset ${-offsets} {
            set row($name) [expr {$offset + $wobble + $envelope * $amplitude * sin($theta - $lag * $pi / 180)}]
        }
        lassign ${-power} mean swing
        set row(power) [expr {$mean + $swing * sin($theta)}]

        # Core I starts at full swing with the sign of the kick
        set row(core_i) $wobble
        if {$time >= ${-start}} {
            set row(core_i) [expr {${-kick} * 0.225 * sin(2 * $pi * ${-frequency} * ($time - ${-start}))}]
        }

        set values {}
        foreach name ${-columns} {
            lappend values $row($name)
        }
        append text [format $pattern {*}$values]

        if {${-split} ne ""} {
            set step [lindex ${-split} [expr {$row(lo0) >= 0 ? 0 : 1}]]
        } else {
            set step [lindex ${-steps} [expr {$step_index % [llength ${-steps}]}]]
            incr step_index
        }
        if {${-chirp} ne ""} {
            lassign ${-chirp} first_ns step_ns frequencies
            set code [expr {int(floor(($time * 1e9 - $first_ns) / $step_ns))}]
            set code [expr {max(0, min([llength $frequencies] - 1, $code))}]
            set phase [expr {$phase + 2 * $pi * [lindex $frequencies $code] * 1e6 * $step}]
        }
        set time [expr {$time + $step}]
    }
    return $text
}

proc wave_file {name args} {
    return [makeFile [waveform {*}$args] $name]
}

# Applies a change to one data line of a waveform text.
proc corrupt {text line script} {
    set lines [split $text \n]
    set fields [lindex $lines $line]
    lset lines $line [apply [list fields $script] $fields]
    return [join $lines \n]
}

makeFile {} stderr.txt
set variable_steps {5e-12 13e-12 29e-12 17e-12 11e-12}

# ------------------------------------------------------------------------
# Running the script
# ------------------------------------------------------------------------

proc run_post {args} {
    set errors [file join [temporaryDirectory] stderr.txt]
    set status 0
    if {[catch {exec [info nameofexecutable] $::script {*}$args 2> $errors} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error $output
        }
        set status [lindex $code 2]
    }

    set figures [dict create]
    set lines 0
    foreach line [split $output \n] {
        if {[string first " = " $line] >= 0} {
            incr lines
        }
        if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    set channel [open $errors r]
    set message [read $channel]
    close $channel
    return [dict create status $status figures $figures lines $lines stderr $message]
}

proc near {result name expected tolerance} {
    set figures [dict get $result figures]
    if {![dict exists $figures $name]} {
        return "$name missing"
    }
    set value [dict get $figures $name]
    if {abs($value - $expected) > $tolerance} {
        return "$name = $value, expected $expected"
    }
    return ""
}

proc absent {result args} {
    set present {}
    foreach name $args {
        if {[dict exists [dict get $result figures] $name]} {
            lappend present "$name printed"
        }
    }
    return [join $present "; "]
}

# Joins the non-empty complaints of near and absent.
proc problems {args} {
    return [join [lsearch -all -inline -not -exact $args {}] "; "]
}

proc outcome {result args} {
    return [list [dict get $result status] [problems {*}$args]]
}

# ------------------------------------------------------------------------
# Crossings
# ------------------------------------------------------------------------

test crossing-1 {pre-start wobble gives no crossing, sine crossings are exact} -body {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set index 0} {$index <= 4000} {incr index} {
        set time [expr {$index * 10e-12}]
        if {$time < 20e-9} {
            set value [expr {0.005 * sin(2 * $pi * 50e6 * $time)}]
        } else {
            set value [expr {0.4 * sin(2 * $pi * 500e6 * ($time - 21e-9))}]
        }
        lappend times $time
        lappend values $value
    }
    lassign [find_crossings $times $values 0.08] rising falling
    list [llength $rising] [format %.4f [expr {[lindex $rising 0] * 1e9}]] \
        [format %.4f [expr {[lindex $falling 0] * 1e9}]]
} -result {10 21.0000 22.0000}

test crossing-2 {chatter near zero counts once, at the last zero crossing} -body {
    set times {0 1 2 3 4 5 6 7 8}
    set values {-0.3 -0.1 0.01 -0.01 0.02 -0.02 0.03 0.3 0.3}
    lassign [find_crossings $times $values 0.06] rising falling
    list [llength $rising] [llength $falling] [format %.3f [lindex $rising 0]]
} -result {1 0 5.400}

test crossing-3 {phase wraps into (-180, 180]} -body {
    list [wrap_phase 180] [wrap_phase -180] [wrap_phase 270] [wrap_phase -87] [wrap_phase 450]
} -result {180.0 180.0 -90.0 -87.0 90.0}

test crossing-4 {each output must rise inside the cycle, in order} -body {
    set run [dict create crossings {lo0 {{0 10} {}} lo90 {2.5 {}} lo180 {{1 5} {}} lo270 {7.5 {}}}]
    set early [cycle_in_quadrature $run 0 10]
    dict set run crossings lo180 {5 {}}
    list $early [cycle_in_quadrature $run 0 10]
} -result {0 1}

# ------------------------------------------------------------------------
# Function mode
# ------------------------------------------------------------------------

set quadrature [wave_file quadrature.txt -start 5e-9 -ramp 10e-9 -wobble 0.005]

test function-1 {Q 87 deg behind I, variable step} -body {
    set file [wave_file lag87.txt -lags {0 87 180 270} -steps $variable_steps \
        -start 5e-9 -ramp 10e-9 -wobble 0.005]
    set result [run_post function --enable-ns 5 $file $quadrature]
    outcome $result \
        [near $result iq_phase_deg 87.0 0.1] \
        [near $result quad_error_deg 3.0 0.1] \
        [near $result freq_mhz 500.0 0.01] \
        [near $result lo_amplitude_mv 400.0 0.5] \
        [near $result iq_imbalance_db 0.0 0.005] \
        [near $result power_mw 5.0 0.01] \
        [near $result lock_pos_ns 4.0 0.05] \
        [near $result lock_neg_ns 4.0 0.05]
} -result {0 {}}

test function-2 {Q 87 deg ahead of I gives a negative phase and no lock} -body {
    set file [wave_file lead87.txt -lags {0 -87 -180 -270} -steps $variable_steps]
    set result [run_post function --enable-ns 5 $file $quadrature]
    outcome $result \
        [near $result iq_phase_deg -87.0 0.1] \
        [near $result quad_error_deg 177.0 0.1] \
        [near $result lock_neg_ns 4.0 0.05] \
        [absent $result lock_pos_ns]
} -result {0 {}}

test function-3 {lock time at the first cycle of a lasting quadrature} -body {
    set early {0 60 120 180}
    set positive [wave_file lock31.txt -early $early -switch 31e-9 -start 5e-9 -ramp 10e-9]
    set negative [wave_file lock45.txt -early $early -switch 45e-9 -start 5e-9 -ramp 10e-9]
    set result [run_post function --enable-ns 5 $positive $negative]
    outcome $result \
        [near $result lock_pos_ns 26.0 0.05] \
        [near $result lock_neg_ns 40.0 0.05]
} -result {0 {}}

test function-4 {lock time after a start in the wrong order} -body {
    set positive [wave_file reversed.txt -early {0 270 180 90} -switch 51.5e-9 \
        -stop 120e-9 -steps $variable_steps]
    set result [run_post function --enable-ns 2.5 $positive $quadrature]
    outcome $result \
        [near $result lock_pos_ns 50.5 0.05] \
        [near $result lock_neg_ns 6.5 0.05]
} -result {0 {}}

test function-5 {lo0 larger than lo90, lo90 smallest} -body {
    set file [wave_file i_large.txt -amplitudes {0.5 0.4 0.45 0.45}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [near $result iq_imbalance_db 1.938 0.005] \
        [near $result lo_amplitude_mv 400.0 0.5]
} -result {0 {}}

test function-6 {lo90 larger than lo0, lo0 smallest} -body {
    set file [wave_file q_large.txt -amplitudes {0.4 0.5 0.45 0.45}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [near $result iq_imbalance_db 1.938 0.005] \
        [near $result lo_amplitude_mv 400.0 0.5]
} -result {0 {}}

test function-7 {smallest amplitude on lo270} -body {
    set file [wave_file lo270_small.txt -amplitudes {0.45 0.45 0.45 0.3}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [near $result iq_imbalance_db 0.0 0.005] \
        [near $result lo_amplitude_mv 300.0 0.5]
} -result {0 {}}

test function-8 {frequency and time-weighted power with a sign-dependent step} -body {
    set file [wave_file power.txt -frequency 437.5e6 -power {6.25e-3 3e-3} \
        -split {4e-12 40e-12}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [near $result freq_mhz 437.5 0.01] \
        [near $result power_mw 6.25 0.01]
} -result {0 {}}

test function-9 {oscillation that stops mid-run gives no lock} -body {
    set file [wave_file stops.txt -stop 300e-9 -decay {100e-9 150e-9}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [absent $result lock_pos_ns freq_mhz lo_amplitude_mv] \
        [near $result lock_neg_ns 9.0 0.05]
} -result {0 {}}

test function-10 {Q leading I by 90 deg gives no lock} -body {
    set file [wave_file q_leads.txt -lags {0 -90 -180 -270}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [near $result iq_phase_deg -90.0 0.1] \
        [absent $result lock_pos_ns]
} -result {0 {}}

test function-11 {a step of 86 deg is within the lock tolerance} -body {
    set file [wave_file lag86.txt -lags {0 86 180 270}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [near $result lock_pos_ns 1.0 0.05]
} -result {0 {}}

test function-12 {a step of 84 deg is outside the lock tolerance} -body {
    set file [wave_file lag84.txt -lags {0 84 180 270}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [near $result quad_error_deg 6.0 0.1] [absent $result lock_pos_ns]
} -result {0 {}}

test function-13 {quadrature for 19 cycles gives no lock} -body {
    set file [wave_file late.txt -early {0 60 120 180} -switch 61e-9]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [absent $result lock_pos_ns]
} -result {0 {}}

test function-18 {quadrature for exactly 20 cycles locks} -body {
    set file [wave_file in_time.txt -early {0 60 120 180} -switch 59e-9]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [near $result lock_pos_ns 59.0 0.05]
} -result {0 {}}

test function-19 {abrupt stop of the negative-kick run gives no lock} -body {
    set negative [wave_file abrupt.txt -stop 200e-9 -decay {149e-9 149.2e-9}]
    set result [run_post function --enable-ns 0 $quadrature $negative]
    outcome $result [near $result lock_pos_ns 9.0 0.05] [absent $result lock_neg_ns]
} -result {0 {}}

test function-14 {amplitude below 250 mV gives no lock} -body {
    set file [wave_file weak.txt -amplitudes {0.24 0.24 0.24 0.24}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [near $result lo_amplitude_mv 240.0 0.5] [absent $result lock_pos_ns]
} -result {0 {}}

test function-15 {no power column rejects the positive-kick file} -body {
    set file [wave_file no_power.txt -columns {time lo0 lo90 lo180 lo270}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [absent $result iq_phase_deg freq_mhz lo_amplitude_mv lock_pos_ns power_mw] \
        [near $result lock_neg_ns 9.0 0.05]
} -result {1 {}}

test function-16 {garbled negative-kick file loses only its lock} -body {
    set text [corrupt [waveform] 700 {lreplace $fields 2 2 0.1y}]
    set negative [makeFile $text garbled_negative.txt]
    set result [run_post function --enable-ns 0 $quadrature $negative]
    outcome $result \
        [near $result lock_pos_ns 9.0 0.05] \
        [near $result freq_mhz 500.0 0.01] \
        [absent $result lock_neg_ns]
} -result {1 {}}

test function-17 {missing option is a usage error} -body {
    set result [run_post function $quadrature $quadrature]
    list [dict get $result status] [dict get $result lines]
} -result {1 0}

# ------------------------------------------------------------------------
# Four phases
# ------------------------------------------------------------------------

# Neighbour phases of lags {a b c d}: b - a, c - b, d - c and 360 + a - d.
proc four_phase_result {name lags} {
    set file [wave_file $name -lags $lags -steps $::variable_steps]
    return [run_post function --enable-ns 0 $file $::quadrature]
}

test four-1 {worst on lo180 to lo270, larger than on lo0 to lo90} -body {
    set result [four_phase_result worst_third.txt {0 92 185 270}]
    outcome $result \
        [near $result phase_0_90_deg 92.0 0.1] \
        [near $result phase_90_180_deg 93.0 0.1] \
        [near $result phase_180_270_deg 85.0 0.1] \
        [near $result phase_270_0_deg 90.0 0.1] \
        [near $result four_phase_error_deg 5.0 0.1] \
        [near $result quad_error_deg 2.0 0.1]
} -result {0 {}}

test four-2 {worst on lo0 to lo90, larger than on lo180 to lo270} -body {
    set result [four_phase_result worst_first.txt {0 95 183 270}]
    outcome $result \
        [near $result phase_0_90_deg 95.0 0.1] \
        [near $result phase_180_270_deg 87.0 0.1] \
        [near $result four_phase_error_deg 5.0 0.1]
} -result {0 {}}

test four-3 {worst on the wrapping pair lo270 to lo0} -body {
    set result [four_phase_result worst_last.txt {0 89 178 264}]
    outcome $result \
        [near $result phase_180_270_deg 86.0 0.1] \
        [near $result phase_270_0_deg 96.0 0.1] \
        [near $result four_phase_error_deg 6.0 0.1]
} -result {0 {}}

test four-4 {lo180 and lo270 swapped give a backward step} -body {
    set result [four_phase_result swapped.txt {0 88 266 181}]
    outcome $result \
        [near $result phase_90_180_deg 178.0 0.1] \
        [near $result phase_180_270_deg -85.0 0.1] \
        [near $result phase_270_0_deg 179.0 0.1] \
        [near $result four_phase_error_deg 175.0 0.1] \
        [near $result quad_error_deg 2.0 0.1]
} -result {0 {}}

test four-5 {no lo270 column rejects the positive-kick file} -body {
    set file [wave_file no_lo270.txt -columns {time lo0 lo90 lo180 core_i power}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [absent $result four_phase_error_deg phase_270_0_deg iq_phase_deg]
} -result {1 {}}

# ------------------------------------------------------------------------
# First swing of core I
# ------------------------------------------------------------------------

test swing-1 {first swings that follow both kicks} -body {
    set positive [wave_file swing_up.txt -start 5e-9 -kick 1]
    set negative [wave_file swing_down.txt -start 5e-9 -kick -1]
    set result [run_post function --enable-ns 5 $positive $negative]
    outcome $result \
        [near $result first_swing_pos 1 0] \
        [near $result first_swing_neg -1 0] \
        [near $result kick_follows 2 0]
} -result {0 {}}

test swing-2 {a positive kick that starts core I downward} -body {
    set positive [wave_file swing_wrong.txt -start 5e-9 -kick -1]
    set negative [wave_file swing_down.txt -start 5e-9 -kick -1]
    set result [run_post function --enable-ns 5 $positive $negative]
    outcome $result \
        [near $result first_swing_pos -1 0] \
        [near $result first_swing_neg -1 0] \
        [near $result kick_follows 1 0]
} -result {0 {}}

test swing-3 {both kicks swapped} -body {
    set positive [wave_file swing_down.txt -start 5e-9 -kick -1]
    set negative [wave_file swing_up.txt -start 5e-9 -kick 1]
    set result [run_post function --enable-ns 5 $positive $negative]
    outcome $result \
        [near $result first_swing_pos -1 0] \
        [near $result first_swing_neg 1 0] \
        [near $result kick_follows 0 0]
} -result {0 {}}

test swing-4 {an excursion before the enable edge decides nothing} -body {
    set positive [wave_file swing_early.txt -start 8e-9 -kick 1 -wobble -0.2]
    set negative [wave_file swing_early_down.txt -start 8e-9 -kick -1 -wobble 0.2]
    set result [run_post function --enable-ns 8 $positive $negative]
    outcome $result \
        [near $result first_swing_pos 1 0] \
        [near $result first_swing_neg -1 0]
} -result {0 {}}

test swing-5 {an excursion after the enable edge counts} -body {
    set positive [wave_file swing_early.txt -start 8e-9 -kick 1 -wobble -0.2]
    set result [run_post function --enable-ns 2 $positive $quadrature]
    outcome $result [near $result first_swing_pos -1 0] [near $result kick_follows 0 0]
} -result {0 {}}

test swing-6 {no core_i column rejects the file} -body {
    set file [wave_file no_core.txt -columns {time lo0 lo90 lo180 lo270 power}]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result [absent $result first_swing_pos kick_follows lock_pos_ns]
} -result {1 {}}

test swing-7 {core I that never swings gives no sign} -body {
    set file [wave_file no_swing.txt -kick 0]
    set result [run_post function --enable-ns 0 $file $quadrature]
    outcome $result \
        [absent $result first_swing_pos kick_follows] \
        [near $result freq_mhz 500.0 0.01]
} -result {0 {}}

# ------------------------------------------------------------------------
# Trimmed mode
# ------------------------------------------------------------------------

test trimmed-1 {trimmed run with a frequency target} -body {
    set file [wave_file trimmed.txt -lags {0 87 180 270} -steps $variable_steps]
    set result [run_post trimmed --target-mhz 490 $file]
    outcome $result \
        [near $result freq_mhz 500.0 0.01] \
        [near $result freq_error_pct 2.0408 0.001] \
        [near $result iq_phase_deg 87.0 0.1] \
        [near $result quad_error_deg 3.0 0.1] \
        [near $result lo_amplitude_mv 400.0 0.5]
} -result {0 {}}

test trimmed-2 {Q ahead of I is measured, not rejected} -body {
    set file [wave_file trimmed_lead.txt -lags {0 -87 -180 -270}]
    set result [run_post trimmed $file]
    outcome $result \
        [near $result iq_phase_deg -87.0 0.1] \
        [near $result quad_error_deg 177.0 0.1] \
        [absent $result freq_error_pct]
} -result {0 {}}

test trimmed-3 {weak oscillation prints only its amplitude} -body {
    set file [wave_file trimmed_weak.txt -amplitudes {0.2 0.2 0.2 0.2}]
    set result [run_post trimmed $file]
    outcome $result \
        [near $result lo_amplitude_mv 200.0 0.5] \
        [absent $result freq_mhz iq_phase_deg quad_error_deg]
} -result {0 {}}

test trimmed-4 {one dead output leaves every figure out} -body {
    set file [wave_file trimmed_dead.txt -amplitudes {0.4 0.4 0.4 0.0}]
    set result [run_post trimmed $file]
    list [dict get $result status] [dict get $result lines]
} -result {0 0}

test trimmed-5 {fewer than 20 cycles leaves every figure out} -body {
    set file [wave_file trimmed_short.txt -stop 30e-9]
    set result [run_post trimmed $file]
    list [dict get $result status] [dict get $result lines]
} -result {0 0}

test trimmed-6 {offset on lo90 is cancelled by rising and falling edges} -body {
    set file [wave_file trimmed_offset.txt -offsets {0 0.1 0 0}]
    set result [run_post trimmed $file]
    outcome $result [near $result iq_phase_deg 90.0 0.1] [near $result quad_error_deg 0.0 0.1]
} -result {0 {}}

test trimmed-7 {frequency comes from the last 20 cycles only} -body {
    set file [wave_file trimmed_drift.txt -chirp {0 50 {480 500}}]
    set result [run_post trimmed $file]
    outcome $result [near $result freq_mhz 500.0 0.05]
} -result {0 {}}

# ------------------------------------------------------------------------
# Steps mode
# ------------------------------------------------------------------------

# The chirp changes frequency 6 ns into each 20 ns segment, before its measuring window.
test steps-1 {monotonic chirp with unequal steps} -body {
    set file [wave_file chirp_monotonic.txt -stop 102e-9 -steps $variable_steps \
        -columns {time lo0} -chirp {8 20 {600 580 550 540 500}}]
    set result [run_post steps --first-ns 2 --step-ns 20 --codes 5 $file]
    outcome $result \
        [near $result freq_code_0_mhz 600.0 0.05] \
        [near $result freq_code_2_mhz 550.0 0.05] \
        [near $result freq_code_4_mhz 500.0 0.05] \
        [near $result min_step_pct 1.81818 0.01] \
        [near $result max_step_pct 7.40741 0.01] \
        [near $result range_ratio 1.2 0.0005]
} -result {0 {}}

test steps-2 {non-monotonic chirp gives a negative smallest step} -body {
    set file [wave_file chirp_bump.txt -stop 102e-9 \
        -columns {time lo0} -chirp {8 20 {600 580 590 550 500}}]
    set result [run_post steps --first-ns 2 --step-ns 20 --codes 5 $file]
    outcome $result \
        [near $result freq_code_2_mhz 590.0 0.05] \
        [near $result min_step_pct -1.72414 0.01] \
        [near $result max_step_pct 9.09091 0.01] \
        [near $result range_ratio 1.2 0.0005]
} -result {0 {}}

test steps-3 {segment with fewer than 3 complete cycles gives no figures} -body {
    set file [wave_file chirp_short.txt -stop 22e-9 \
        -columns {time lo0} -chirp {2 4 {600 580 550 540 500}}]
    set result [run_post steps --first-ns 2 --step-ns 4 --codes 5 $file]
    outcome $result [absent $result min_step_pct max_step_pct range_ratio freq_code_0_mhz]
} -result {0 {}}

test steps-4 {run that ends before the last code gives no range figures} -body {
    set file [wave_file chirp_cut.txt -stop 90e-9 \
        -columns {time lo0} -chirp {2 20 {600 580 550 540 500}}]
    set result [run_post steps --first-ns 2 --step-ns 20 --codes 5 $file]
    outcome $result \
        [near $result freq_code_3_mhz 540.0 0.05] \
        [absent $result freq_code_4_mhz min_step_pct max_step_pct range_ratio]
} -result {0 {}}

# ------------------------------------------------------------------------
# Supply and temperature modes
# ------------------------------------------------------------------------

set low [wave_file f495.txt -stop 60e-9 -frequency 495e6 -columns {time lo0 lo90 lo180 lo270}]
set middle [wave_file f500.txt -stop 60e-9 -frequency 500e6 -steps $variable_steps]
set high [wave_file f508.txt -stop 60e-9 -frequency 508e6 -columns {time lo0}]

test spread-1 {supply shift, rising order} -body {
    set result [run_post supply $low $middle $high]
    outcome $result \
        [near $result shift_pct 2.6 0.002] \
        [near $result freq_0_mhz 495.0 0.01] \
        [near $result freq_2_mhz 508.0 0.01]
} -result {0 {}}

test spread-2 {supply shift, falling order} -body {
    set result [run_post supply $high $middle $low]
    outcome $result \
        [near $result shift_pct 2.6 0.002] \
        [near $result freq_0_mhz 508.0 0.01] \
        [near $result freq_2_mhz 495.0 0.01]
} -result {0 {}}

test spread-3 {temperature drift} -body {
    set result [run_post tempco $low $middle $high]
    outcome $result [near $result drift_pct 2.6 0.002] [absent $result shift_pct]
} -result {0 {}}

test spread-4 {one missing file gives no drift} -body {
    set result [run_post tempco $low [file join [temporaryDirectory] none.txt] $high]
    outcome $result \
        [near $result freq_0_mhz 495.0 0.01] \
        [absent $result drift_pct freq_1_mhz]
} -result {1 {}}

# ------------------------------------------------------------------------
# Unreadable inputs
# ------------------------------------------------------------------------

set good [waveform -stop 60e-9]

proc rejected {name text} {
    if {$text eq ""} {
        set path [makeFile {} $name]
        close [open $path w]
    } else {
        set path [makeFile $text $name]
    }
    set result [run_post trimmed $path]
    list [dict get $result status] [dict get $result lines]
}

test input-1 {missing file} -body {
    set result [run_post trimmed [file join [temporaryDirectory] absent.txt]]
    list [dict get $result status] [dict get $result lines]
} -result {1 0}

test input-2 {empty file} -body {
    rejected empty.txt ""
} -result {1 0}

test input-3 {header and no data} -body {
    rejected header_only.txt [lindex [split $good \n] 0]
} -result {1 0}

test input-4 {no header line} -body {
    rejected no_header.txt [join [lrange [split $good \n] 1 end] \n]
} -result {1 0}

test input-5 {non-numeric field} -body {
    rejected garbled.txt [corrupt $good 500 {lreplace $fields 3 3 abc}]
} -result {1 0}

test input-6 {not-a-number field} -body {
    rejected nan.txt [corrupt $good 500 {lreplace $fields 1 1 nan}]
} -result {1 0}

test input-7 {row with a missing field} -body {
    rejected short_row.txt [corrupt $good 500 {lrange $fields 0 end-1}]
} -result {1 0}

test input-8 {missing lo90 column} -body {
    rejected no_lo90.txt [waveform -stop 60e-9 -columns {time lo0 lo180 lo270 power}]
} -result {1 0}

test input-9 {repeated time step} -body {
    set lines [split $good \n]
    rejected repeated.txt [join [linsert $lines 500 [lindex $lines 500]] \n]
} -result {1 0}

test input-10 {the error names the file} -body {
    set path [makeFile [corrupt $good 500 {lreplace $fields 3 3 abc}] named.txt]
    set result [run_post trimmed $path]
    string match "*named.txt*line 501*" [dict get $result stderr]
} -result 1

# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
