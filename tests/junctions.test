# ------------------------------------------------------------------------
# junctions.test     Tests of the schematic against drawn junction check
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools junctions.tcl]
set cases [file join $here cases junctions]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# check TOP EXTRACTED SCHEMATIC: {passed worst_line}
proc run {extracted schematic} {
    lassign [junctions::check top [case $extracted] [list [case $schematic]]] text passed
    return [list $passed [lindex [split [string trim $text] \n] end]]
}

# ------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------

test number-1 {a plain number} -body {
    junctions::number 0.29 here
} -result 0.29

test number-2 {a garbled number fails} -body {
    junctions::number 0.2.9 here
} -returnCodes error -match glob -result {here: 0.2.9 is not a number}

test number-3 {nan fails} -body {
    junctions::number nan here
} -returnCodes error -match glob -result {*not a number}

test number-4 {a unit suffix is not taken for a number} -body {
    junctions::number 0.29p here
} -returnCodes error -match glob -result {*not a number}

test flatten-1 {inner nets take the instance name, ports the outer net} -body {
    set devices [junctions::flatten [junctions::subckts [list [case schematic.spice]]] top]
    lmap device $devices { list [lindex $device 0] [lindex $device 2] }
} -result {{xleaf_xm1 {p g xleaf_inner vss}} {xleaf_xm2 {xleaf_inner g n vss}} {xbias {n g vss vss}}}

test flatten-2 {an unknown top cell fails} -body {
    junctions::flatten [junctions::subckts [list [case schematic.spice]]] nokit
} -returnCodes error -result {no subcircuit nokit}

test extracted-1 {the dummy and the capacitor are left out, continuations joined} -body {
    lmap device [junctions::extracted [case extracted.spice]] { lindex $device 0 }
} -result {X0 X1 X2 X3}

test extracted-2 {a missing netlist fails} -body {
    junctions::extracted [case no_such.spice]
} -returnCodes error -match glob -result {cannot read *no_such.spice}

# ------------------------------------------------------------------------
# Summing
# ------------------------------------------------------------------------

test sum-1 {fingers with drain and source swapped sum per net} -body {
    lassign [junctions::sum [junctions::extracted [case extracted.spice]]] sums
    set key {sky130_fd_pr__nfet_01v8 0.15 g vss {p xleaf_inner}}
    lmap net {p xleaf_inner} { lmap v [dict get $sums $key $net] { format %.4f $v } }
} -result {{0.6600 4.6600} {1.2400 9.2400}}

test sum-2 {a device without its junctions fails} -body {
    junctions::sum [list {xm sky130_fd_pr__nfet_01v8 {a g b vss} {w 1 l 0.15 ad 0.29 pd 2.58}}]
} -returnCodes error -result {xm carries no as}

# ------------------------------------------------------------------------
# Worst pick
# ------------------------------------------------------------------------

test worst-1 {the largest error of either sign} -body {
    lindex [junctions::worst {{a n area 1 1.03 3.0} {b n area 1 0.96 -4.0} {c n area 1 1.01 1.0}}] 0
} -result b

test worst-2 {the same pick in the other order} -body {
    lindex [junctions::worst {{c n area 1 1.01 1.0} {b n area 1 0.96 -4.0} {a n area 1 1.03 3.0}}] 0
} -result b

test error-1 {error against the schematic, with its sign} -body {
    list [format %.4f [junctions::error_pct 2.0 2.2]] [format %.4f [junctions::error_pct 2.0 1.8]]
} -result {10.0000 -10.0000}

test error-2 {a drawn junction where the schematic has none is infinite} -body {
    list [junctions::error_pct 0 0] [junctions::error_pct 0 0.1]
} -result {0.0 Inf}

# ------------------------------------------------------------------------
# Whole check
# ------------------------------------------------------------------------

test check-1 {the drawing of the schematic passes} -body {
    run extracted.spice schematic.spice
} -result {1 {top junctions: 12 values, worst 0.00 % (xleaf_xm1 p area)}}

test check-2 {a schematic drain area 10 % above the drawing fails} -body {
    run extracted.spice schematic_high.spice
} -result {0 {top junctions: 12 values, worst -9.09 % (xleaf_xm1 p area)}}

test check-3 {a schematic drain area 10 % below the drawing fails} -body {
    run extracted.spice schematic_low.spice
} -result {0 {top junctions: 12 values, worst 11.11 % (xleaf_xm1 p area)}}

test check-4 {errors under 5 % pass, and the worst is the bias device} -body {
    run extracted.spice schematic_bias_worst.spice
} -result {1 {top junctions: 12 values, worst 4.00 % (xbias vss area)}}

test check-5 {the same errors the other way round pick the leaf device} -body {
    run extracted.spice schematic_leaf_worst.spice
} -result {1 {top junctions: 12 values, worst 4.00 % (xleaf_xm2 xleaf_inner perimeter)}}

test check-6 {a schematic device missing from the drawing fails} -body {
    lassign [junctions::check top [case extracted_missing.spice] [list [case schematic.spice]]] text passed
    list $passed [regexp {FAIL xbias \(sky130_fd_pr__nfet_01v8 gate g\) is not in the layout} $text]
} -result {0 1}

test check-7 {an extracted device missing from the schematic fails} -body {
    lassign [junctions::check top [case extracted_extra.spice] [list [case schematic.spice]]] text passed
    list $passed [regexp {FAIL extracted X6 \(sky130_fd_pr__nfet_01v8 gate n on p and vss\) is not in the schematic} $text]
} -result {0 1}

test check-8 {a garbled extracted line fails} -body {
    run extracted_garbled.spice schematic.spice
} -returnCodes error -result {X2 ad: 0.2.9 is not a number}

test check-9 {a schematic MOS without junctions fails} -body {
    run extracted.spice schematic_no_junction.spice
} -returnCodes error -result {xbias carries no ad}

test check-10 {a missing schematic fails} -body {
    run extracted.spice no_such.spice
} -returnCodes error -match glob -result {cannot read *no_such.spice}

test main-1 {the command exits non-zero on a failed check} -body {
    junctions::main [list top [case extracted.spice] [case schematic_high.spice]]
} -result 1 -output *FAIL* -match glob

test main-2 {the command exits zero on a clean check} -body {
    junctions::main [list top [case extracted.spice] [case schematic.spice]]
} -result 0 -output {*worst 0.00 %*} -match glob

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
