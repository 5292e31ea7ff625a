# ------------------------------------------------------------------------
# body_cap.test     Tests of the poly resistor body capacitance
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*

set here  [file dirname [file normalize [info script]]]
set root  [file dirname $here]
set cases [file join $here cases body]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] body_cap_test_[pid]]
file mkdir $scratch
configure {*}$argv

source [file join $root tools body_cap.tcl]
source [file join $root tools cx_sweep.tcl]

proc case {name} { return [body::read_file [file join $::cases $name]] }

proc summary {text} {
    set result [body::check $text]
    return [list [dict get $result resistors] [format %.2f [dict get $result body_ff]]]
}

# ------------------------------------------------------------------------
# Coefficients
# ------------------------------------------------------------------------

test expected-1 {a core load segment and a buffer load} -body {
    list [format %.2f [body::expected 5.6 39.75]] [format %.2f [body::expected 2 51]]
} -result {28.64 16.68}

test expected-2 {width and length enter the fringe alike} -body {
    list [format %.6f [body::expected 5.6 39.75]] [format %.6f [body::expected 39.75 5.6]]
} -result {28.637527 28.637527}

test number-1 {suffixes and exponents} -body {
    lmap text {14.3188f 2.5e-15 1Meg 3a 47} {format %.6g [body::number $text]}
} -result {1.43188e-14 2.5e-15 1e+06 3e-18 47}

test number-2 {a garbled value fails} -body {
    body::number 24.1x22
} -returnCodes error -result {'24.1x22' is not a number}

# ------------------------------------------------------------------------
# Check
# ------------------------------------------------------------------------

test check-1 {half of each body at each end passes} -body {
    summary [case pi.spice]
} -result {3 73.96}

test check-2 {no body capacitance fails on every end} -body {
    summary [case bare.spice]
} -returnCodes error -match glob -result {load/d: 0.000 fF of body, 14.319 fF expected*load/vdd: 0.000 fF of body, 22.661 fF expected}

test check-3 {half of the body fails} -body {
    summary [case half.spice]
} -returnCodes error -match glob -result {load/d: 7.159 fF of body, 14.319 fF expected*}

test check-4 {whole bodies on one end fail at both ends} -body {
    summary [case one_end.spice]
} -returnCodes error -match glob -result {load/d: 28.638 fF of body, 14.319 fF expected*load/vdd: 0.000 fF of body, 22.661 fF expected}

test check-5 {whole bodies on the other end fail too} -body {
    set text [string map {{xbody_d   d} {xbody_d   vdd} {xbody_out out} {xbody_out vdd}} [case one_end.spice]]
    summary $text
} -returnCodes error -match glob -result {load/d: 0.000 fF of body, 14.319 fF expected*load/vdd: 45.322 fF of body, 22.661 fF expected}

test check-6 {a garbled length fails} -body {
    summary [case garbled.spice]
} -returnCodes error -result {'24.1x22' is not a number}

test check-7 {a body to vdd instead of the substrate fails} -body {
    summary [string map {{xbody_d   d   vss} {xbody_d   d   vdd}} [case pi.spice]]
} -returnCodes error -result {xbody_d goes to vdd, not to vss}

test check-8 {a body on a net without a resistor fails} -body {
    summary "[case pi.spice]\nxbody_stray out2 vss sky130_fd_pr__model__parasitic__cap_p2ps w=2 l=10\n"
} -returnCodes error -match glob -result {/out2: 2.120 fF of body and no res_generic_po}

test check-9 {no res_generic_po fails} -body {
    summary "* empty\n.subckt empty a vss\ncw_a a vss 1f\n.ends empty\n"
} -returnCodes error -result {the netlist has no sky130_fd_pr__res_generic_po}

test check-10 {a resistor without its length fails} -body {
    summary [string map {{w=2 l=51} {w=2}} [case pi.spice]]
} -returnCodes error -match glob -result {no l= in: xbuf*}

# ------------------------------------------------------------------------
# Add
# ------------------------------------------------------------------------

test add-1 {Magic's netlist with bodies added passes, dummy included} -body {
    summary [body::add [case extracted.spice]]
} -result {4 102.60}

test add-2 {half of each body on each end, before .ends, on the cap corner} -body {
    set lines [split [string trim [body::add [case extracted.spice]]] \n]
    list [lindex $lines 1] [lrange $lines 10 11] [lindex $lines end-1] [lindex $lines end]
} -result {{* res_generic_po body capacitance added by tools/body_cap.tcl} {{Cbody0 net_1_5 vss 14.3188f m={sw_fox_poly_cap}} {Cbody1 d vss 14.3188f m={sw_fox_poly_cap}}} {Cbody7 vss vss 14.3188f m={sw_fox_poly_cap}} {.ends load}}

test add-3 {Magic's netlist alone fails the check} -body {
    summary [case extracted.spice]
} -returnCodes error -match glob -result {load/d: 0.000 fF of body*}

test add-4 {a body that does not follow the cap corner fails} -body {
    summary [string map {{m={sw_fox_poly_cap}} {}} [body::add [case extracted.spice]]]
} -returnCodes error -match glob -result {Cbody0 does not follow the cap corner*}

test add-5 {a netlist without res_generic_po fails} -body {
    body::add "* empty\n.subckt empty a vss\ncw_a a vss 1f\n.ends empty\n"
} -returnCodes error -result {the netlist has no sky130_fd_pr__res_generic_po}

test add-6 {a resistor without its width fails} -body {
    body::add [string map {{w=2 l=51} {l=51}} [case extracted.spice]]
} -returnCodes error -match glob -result {no w= in: X2*}

# ------------------------------------------------------------------------
# The project's netlists
# ------------------------------------------------------------------------

test schematic-1 {every schematic cell with res_generic_po carries its body} -body {
    set result {}
    foreach path [lsort [glob [file join $root circuit *.spice]]] {
        set text [body::read_file $path]
        if {![string match *res_generic_po* $text]} continue
        lappend result [file rootname [file tail $path]] [summary $text]
    }
    set result
} -result {bq_bias {1 0.33} bq_buf {2 33.37} bq_core {8 222.56}}

test extracted-1 {the built extracted core carries the body of every segment and dummy} -body {
    summary [body::read_file [file join $root build extracted bq_quad_body.spice]]
} -result {20 556.40}

test extracted-2 {Magic's own netlist of the core lacks it} -body {
    summary [body::read_file [file join $root build extracted bq_quad.spice]]
} -returnCodes error -match glob -result {*0.000 fF of body*}

# ------------------------------------------------------------------------
# Load noise
# ------------------------------------------------------------------------

# Runs a noise deck of tests/cases/body in a folder of its own, with the
# tt header and bq_core beside it, and returns its noise over 4kTR at 27 C
proc noise_ratio {deck} {
    set folder [file join $::scratch [file rootname $deck]]
    file mkdir $folder
    sweep::write_file [file join $folder .spiceinit] "set ngbehavior=hsa\n"
    sweep::write_file [file join $folder header.spice] [sweep::header tt]
    sweep::write_file [file join $folder cells.spice] ".include [file join $::root circuit bq_core.spice]\n"
    file copy -force [file join $::cases $deck] $folder
    set log [exec -ignorestderr sh -c "cd '$folder' && ngspice -b '$deck' 2>&1 || true"]
    return [format %.3f [body::noise_ratio $log 27]]
}

test noise-1 {a plain 1 kohm resistor gives 4kTR} -body {
    noise_ratio known_noise.sp
} -result 1.000

test noise-2 {a noiseless resistor gives none} -body {
    noise_ratio quiet_noise.sp
} -result 0.000

test noise-3 {a garbled deck fails} -body {
    noise_ratio garbled_noise.sp
} -returnCodes error -match glob -result {the noise run failed: *}

test noise-4 {a log without the resistance fails} -body {
    body::noise_ratio "load_noise = 4.07e-09\n" 27
} -returnCodes error -result {the noise run printed no load_r_ohm}

test noise-5 {one core load of bq_core makes 4kTR within 10 %} -body {
    set ratio [noise_ratio load_noise.sp]
    expr {abs($ratio - 1.0) < 0.1 ? "ok" : $ratio}
} -result ok

cleanupTests
file delete -force $scratch
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
