# ------------------------------------------------------------------------
# phase_budget.test     Tests of the phase mismatch budget helpers
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] tools phase_budget.tcl]

set core {.subckt bq_core d_p d_n s_p s_n
xload_p vdd d_p sky130_fd_pr__res_generic_po w=5.6 l=100
xload_n vdd d_n sky130_fd_pr__res_generic_po w=5.6 l=100
xtime_0 s_p s_n sky130_fd_pr__cap_mim_m3_1 w=2.75 l=2.75
.ends bq_core}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------- kit sigmas
test sigma-load {a 5.6 x 159 um load draws 0.12/sqrt(890) of its value} -body {
    near [budget::sigma res {w 5.6 l 159}] 0.4022 0.0005
} -result 1

test sigma-tail {13/0.5 and 26/1.5 tails with the kit's size factors} -body {
    list [near [budget::sigma vth {w 13 l 0.5}] 1.4615 0.0005] \
         [near [budget::sigma vth {w 26 l 1.5}] 0.5420 0.0005]
} -result {1 1}

test sigma-kind {an unknown device kind fails} -body {
    budget::sigma diode {w 1 l 1}
} -returnCodes error -match glob -result *

# ---------------------------------------------------------------- copies
test copy-load-up {only the matched load grows, and the copy is renamed} -body {
    lassign [budget::sized_copy $core bq_core {^xload_p$} res 2] text count sizes
    list $count $sizes [regexp {xload_p \S+ \S+ \S+ w=5.6 l=102\M} $text] \
        [regexp {xload_n \S+ \S+ \S+ w=5.6 l=100\M} $text] \
        [regexp -line {^\.subckt bq_core_detuned } $text] [regexp -line {^\.ends bq_core_detuned$} $text]
} -result {1 {w 5.6 l 100} 1 1 1 1}

test copy-load-down {a negative step shortens the load} -body {
    lassign [budget::sized_copy $core bq_core {^xload_n$} res -2] text
    regexp {xload_n \S+ \S+ \S+ w=5.6 l=98\M} $text
} -result 1

test copy-mim {a MIM unit's area, edge growth included, scales by the step} -body {
    lassign [budget::sized_copy $core bq_core {^xtime_} mim 2] text
    regexp {xtime_0 \S+ \S+ \S+ w=(\S+)} $text -> width
    set growth [lindex [sweep::mim tt] 1]
    near [expr {($width + $growth) / (2.75 + $growth)}] 1.02 1e-6
} -result 1

test copy-missing {a pattern that matches nothing fails} -body {
    budget::sized_copy $core bq_core {^xpair_p$} res 1
} -returnCodes error -result {bq_core: no instance matches ^xpair_p$}

# ---------------------------------------------------------------- coupling
set couple [sweep::read_file [file join $sweep::root circuit bq_couple.spice]]

test couple-count {ten units on each of the four paths, crossed paths crossed} -body {
    set text [budget::couple_netlist $couple 10]
    list [regexp -all -line {^xdirect_p\d+ i_p sq_p } $text] \
         [regexp -all -line {^xdirect_n\d+ i_n sq_n } $text] \
         [regexp -all -line {^xcrossed_p\d+ q_p si_n } $text] \
         [regexp -all -line {^xcrossed_n\d+ q_n si_p } $text]
} -result {10 10 10 10}

test couple-keeps-loads {the wire loads and the subcircuit lines stay} -body {
    set text [budget::couple_netlist $couple 12]
    list [regexp -all -line {^xdirect_p\d+ } $text] \
         [regexp -all -line {^cw_direct_p\s+i_p sq_p } $text] \
         [regexp -all -line {^\.(subckt|ends) bq_couple} $text]
} -result {12 1 2}

test couple-missing-path {a cell without the crossed paths fails} -body {
    budget::couple_netlist ".subckt bq_couple a b\nxdirect_p0 i_p sq_p m\nxdirect_n0 i_n sq_n m\n.ends bq_couple" 3
} -returnCodes error -result {bq_couple has 2 coupling paths, 4 expected}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
