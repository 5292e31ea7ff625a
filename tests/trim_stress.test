# ------------------------------------------------------------------------
# trim_stress.test     Tests of the trim switch voltage measure
# ------------------------------------------------------------------------

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set here  [file dirname [file normalize [info script]]]
set cases [file join $here cases trim_stress]

# Run one case deck and return its printed figures
proc figures {name} {
    set output [exec -ignorestderr ngspice -b [file join $::cases $name.sp] 2>@1]
    set result {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+_v) = (\S+)$} [string trim $line] -> figure value]} {
            lappend result $figure [format %.3f $value]
        }
    }
    return $result
}

test stress-1 {worst on switch and highest bank node in core I, worst off switch in core Q} -body {
    figures known
} -result {on_vgs_max_v 1.650 off_margin_v 0.750 plate_max_v 1.450 plate_min_v 0.250 bank_node_max_v 1.750}

test stress-2 {worst switches in the other core and order} -body {
    figures swapped
} -result {on_vgs_max_v 1.700 off_margin_v 0.800 plate_max_v 1.600 plate_min_v 0.200 bank_node_max_v 1.800}

test stress-3 {a missing plate prints no figures} -body {
    figures missing
} -result {}

test stress-4 {a missing bank node leaves the bank figure out} -body {
    figures missing_node
} -result {on_vgs_max_v 1.650 off_margin_v 0.750 plate_max_v 1.450 plate_min_v 0.250}

cleanupTests
if {$::tcltest::numTests(Failed) > 0} {
    exit 1
}
