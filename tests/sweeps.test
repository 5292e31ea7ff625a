# ------------------------------------------------------------------------
# sweeps.test     Tests of the sweep period and line fits
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] sweeps_test_[pid]]
file mkdir $scratch
configure -tmpdir $scratch {*}$argv

source [file join [file dirname $here] tools cx_sweep.tcl]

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
# Line fit
# ------------------------------------------------------------------------

test fit-1 {exact line} -body {
    lassign [sweep::line_fit {0 10 20 40} {1500 1565 1630 1760}] slope offset worst
    list [format %.3f $slope] [format %.1f $offset] [expr {$worst < 1e-6}]
} -result {6.500 1500.0 1}

# ------------------------------------------------------------------------
# Summary
# ------------------------------------------------------------------------

set failed $::tcltest::numTests(Failed)
cleanupTests
file delete -force $scratch
exit [expr {$failed > 0}]
