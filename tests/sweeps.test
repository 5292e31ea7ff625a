# ------------------------------------------------------------------------
# sweeps.test     Tests of the sweep and block-run helpers
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweeps_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join [file dirname $here] tools cx_sweep.tcl]
source [file join [file dirname $here] tools block_runs.tcl]

# ------------------------------------------------------------------------
# Synthetic waveform
# ------------------------------------------------------------------------

proc sine_file {name period cycles amplitude} {
    set pi [expr {acos(-1)}]
    set step [expr {$period / 200.0}]
    set text " time lo0\n"
    for {set index 0} {$index <= 200 * $cycles} {incr index} {
        set time [expr {$index * $step}]
        append text [format " %.10e %.8e\n" $time [expr {$amplitude * sin(2 * $pi * ($time / $period + 0.1))}]]
    }
    return [makeFile $text $name]
}

# Four outputs of one frequency (Hz), each lagging lo0 by its lag (deg),
# with one amplitude (V). An amplitude of 0 stands for a stopped oscillator.
proc quad_file {name frequency lags amplitude} {
    set pi [expr {acos(-1)}]
    set step 20e-12
    set text " time lo0 lo90 lo180 lo270\n"
    for {set index 0} {$index * $step <= 100e-9} {incr index} {
        set time [expr {$index * $step}]
        set line [format " %.10e" $time]
        foreach lag $lags {
            append line [format " %.8e" [expr {$amplitude * sin(2 * $pi * $frequency * $time - $lag * $pi / 180)}]]
        }
        append text $line\n
    }
    return [makeFile $text $name]
}

# ------------------------------------------------------------------------
# Period
# ------------------------------------------------------------------------

test period-1 {sine of known period and swing} -body {
    lassign [sweep::lo0_period [sine_file sine.dat 2.345e-9 40 0.3]] period swing
    list [expr {abs($period / 2.345e-9 - 1) < 1e-4}] [expr {abs($swing - 0.3) < 1e-3}]
} -result {1 1}

test period-2 {missing file fails} -body {
    sweep::lo0_period [file join $scratch absent.dat]
} -returnCodes error -match glob -result {*no such file*}

# ------------------------------------------------------------------------
# Whole-circuit figures
# ------------------------------------------------------------------------

test trimmed-1 {Q 87 deg behind I at 500 MHz} -body {
    set figures [sweep::trimmed [quad_file quad.dat 500e6 {0 87 180 270} 0.4]]
    dict with figures {}
    list $locked $freq_mhz $iq_phase_deg $quad_error_deg $lo_amplitude_mv
} -result {1 500.000 87.000 3.000 400.0}

test trimmed-2 {Q 87 deg ahead of I keeps its sign} -body {
    set figures [sweep::trimmed [quad_file lead.dat 500e6 {0 -87 -180 -270} 0.4]]
    list [dict get $figures locked] [dict get $figures iq_phase_deg] [dict get $figures quad_error_deg]
} -result {1 -87.000 177.000}

test trimmed-3 {stopped oscillator is not locked and has no figures} -body {
    set figures [sweep::trimmed [quad_file stopped.dat 500e6 {0 90 180 270} 0.0]]
    list [dict get $figures locked] [dict get $figures freq_mhz] [dict get $figures iq_phase_deg]
} -result {0 {} {}}

test trimmed-4 {missing file is not locked and has no figures} -body {
    set figures [sweep::trimmed [file join $scratch absent.dat]]
    list [dict get $figures locked] [dict get $figures freq_mhz] [dict get $figures iq_phase_deg]
} -result {0 {} {}}

# ------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------

test fit-1 {exact line} -body {
    lassign [sweep::line_fit {0 10 20 40} {1500 1565 1630 1760}] slope offset worst
    list [format %.3f $slope] [format %.1f $offset] [expr {$worst < 1e-6}]
} -result {6.500 1500.0 1}

# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

# ------------------------------------------------------------------------
# Block-run figures
# ------------------------------------------------------------------------

# A run folder holding run.log with the given text.
proc block_log {name text} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    sweep::write_file [file join $folder run.log] $text
    return [file join $folder run.sp]
}

test blocks-1 {printed figures are read by name} -body {
    set deck [block_log known "Note: x\nvbn_settle_ns = 3.262123e+00\nvbn_final_mv = 8.4176e+02\n"]
    blocks::figures $deck {vbn_final_mv vbn_settle_ns}
} -result {vbn_final_mv 8.4176e+02 vbn_settle_ns 3.262123e+00}

test blocks-2 {a figure not printed fails} -body {
    blocks::figures [block_log partial "vbn_settle_ns = 3.26\n"] {vbn_settle_ns vbn_off_mv}
} -returnCodes error -result {partial: no value for vbn_off_mv}

test blocks-3 {a garbled value fails} -body {
    blocks::figures [block_log garbled "vbn_settle_ns = 3.2.6\n"] {vbn_settle_ns}
} -returnCodes error -result {garbled: no value for vbn_settle_ns}

test blocks-4 {a missing log fails} -body {
    blocks::figures [file join $scratch nothing run.sp] {vbn_settle_ns}
} -returnCodes error -match glob -result {*no such file*}

# sweep::trimmed writes its post.log beside the waveform.
removeFile post.log
foreach name {known partial garbled} {
    removeDirectory $name
}

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
