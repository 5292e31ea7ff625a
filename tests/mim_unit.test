# ------------------------------------------------------------------------
# mim_unit.test     Tests of the MIM unit extraction check
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools mim_unit.tcl]
set cases [file join $here cases mim_unit]
set scratch [makeDirectory mim_unit_scratch]

proc case {name} {
    global cases
    return [file join $cases $name]
}

proc rounded {values} {
    return [lmap value $values { format %.5f $value }]
}

# ------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------

test farads-1 {suffixes} -body {
    rounded [list [expr {[mim::farads 1.5f] * 1e15}] [expr {[mim::farads 2p] * 1e15}] [expr {[mim::farads 1e-15] * 1e15}]]
} -result {1.50000 2000.00000 1.00000}

test farads-2 {a garbled value fails} -body {
    mim::farads 1.07.711f
} -returnCodes error -result {1.07.711f is not a capacitance}

test unit-1 {plate coupling summed both ways round, substrate apart} -body {
    rounded [lrange [mim::read_unit [case unit.spice]] 1 end]
} -result {1.08000 0.33331 1.02280}

test unit-2 {two units where one is drawn fail} -body {
    mim::read_unit [case unit_two.spice]
} -returnCodes error -match glob -result {*holds 2 MIM units, not one}

test unit-3 {a garbled capacitance fails} -body {
    mim::read_unit [case unit_garbled.spice]
} -returnCodes error -result {1.07.711f is not a capacitance}

test unit-4 {a unit not on the labelled plates fails} -body {
    mim::read_unit [case unit_open.spice]
} -returnCodes error -match glob -result {unit not between top and bottom*}

test unit-5 {a missing netlist fails} -body {
    mim::read_unit [case no_such.spice]
} -returnCodes error -match glob -result {cannot read*}

test model-1 {the capacitance that ngspice printed} -body {
    set f [open [case model.txt]]; set text [read $f]; close $f
    format %.3f [mim::read_model $text]
} -result 16.922

test model-2 {output without the value fails} -body {
    mim::read_model "Note: Simulation executed from .control section"
} -returnCodes error -result {no model capacitance in the ngspice output}

# ------------------------------------------------------------------------
# Judging
# ------------------------------------------------------------------------

test judge-1 {the recorded excess passes} -body {
    lindex [mim::judge 16.922 1.0771 1.0771 0.005] 0
} -result 1

test judge-2 {twice the excess fails} -body {
    lindex [mim::judge 16.922 2.1542 1.0771 0.005] 0
} -result 0

test judge-3 {half the excess fails} -body {
    lindex [mim::judge 16.922 0.5386 1.0771 0.005] 0
} -result 0

test judge-4 {a shift within the tolerance passes either way} -body {
    list [lindex [mim::judge 16.922 1.0811 1.0771 0.005] 0] [lindex [mim::judge 16.922 1.0731 1.0771 0.005] 0]
} -result {1 1}

test judge-5 {the excess is given against the model} -body {
    lindex [mim::judge 16.922 1.0771 1.0771 0.005] 1
} -match glob -result {plates: model 16.922 fF, extraction adds 1.0771 fF (6.37 %), *}

test judge-6 {a missing model value fails} -body {
    mim::judge "" 1.0771 1.0771 0.005
} -returnCodes error -result { is not a positive capacitance}

test judge-7 {a garbled excess fails} -body {
    mim::judge 16.922 1,07 1.0771 0.005
} -returnCodes error -result {1,07 is not a positive capacitance}

# ------------------------------------------------------------------------
# Mended plane order
# ------------------------------------------------------------------------

test mend-1 {the MIM planes stand above their bottom plates} -body {
    set f [open [mim::mend $scratch]]; set text [read $f]; close $f
    lmap plane {metal3 cap1 metal4 cap2 metal5} {
        regexp -line "^\\s*planeorder $plane\\s+(\\d+)" $text -> index; set index
    }
} -result {6 7 8 9 10}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
