# ------------------------------------------------------------------------
# static_codes.test     Tests of the stepped against static comparison
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools static_codes.tcl]

set static::codes {0 31}

test compare-1 {stepped 1 % above and 0.5 % below the static runs} -body {
    set rows [static::compare {freq_code_0_mhz 707.0 freq_code_31_mhz 398.0} {0 700.0 31 400.0}]
    lmap row $rows {lmap value $row {format %.3f $value}}
} -result {{0.000 707.000 700.000 1.000} {31.000 398.000 400.000 -0.500}}

test compare-2 {a code missing from the stepped run fails} -body {
    static::compare {freq_code_0_mhz 707.0} {0 700.0 31 400.0}
} -returnCodes error -match glob -result {*freq_code_31_mhz*}

test compare-3 {a code missing from the static runs fails} -body {
    static::compare {freq_code_0_mhz 707.0 freq_code_31_mhz 398.0} {0 700.0}
} -returnCodes error -match glob -result {*31*}

cleanupTests
