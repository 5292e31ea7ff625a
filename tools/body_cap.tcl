#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# body_cap.tcl     Body capacitance of poly resistors, added and checked
# ------------------------------------------------------------------------
# Usage: tclsh tools/body_cap.tcl add build/extracted/bq_quad.spice > OUT
#        tclsh tools/body_cap.tcl check NETLIST ...
#
# Magic extracts no capacitance from resistor poly. add puts half of each
# res_generic_po's body on each of its ends as Cbody elements, because
# signoff counts cap_p2ps instances in an extracted netlist as devices that
# the schematic lacks. Their m={sw_fox_poly_cap} keeps the cap corner that
# cap_p2ps follows in the schematic. check passes a netlist only if each
# end of every res_generic_po carries half of that resistor's body.

package require Tcl 8.6

namespace eval body {
    # poly over field (SKY130A Magic technology file, section extract,
    # style ngspice), aF/um2 and aF/um
    variable area_af      106.13
    variable perimeter_af 55.27

    # cap_p2ps area capacitance (SKY130 models, Poly Resistor Parasitic
    # Capacitance to Substrate), aF/um2 at sw_fox_poly_cap = 1
    variable kit_area_af  106.0

    variable resistor  sky130_fd_pr__res_generic_po
    variable capacitor sky130_fd_pr__model__parasitic__cap_p2ps
    variable substrate vss
    variable corner    "m={sw_fox_poly_cap}"
    variable tolerance 0.03
}

# Body capacitance (fF) of a w x l um resistor, area and fringe
proc body::expected {w l} {
    variable area_af
    variable perimeter_af
    return [expr {($area_af * $w * $l + $perimeter_af * 2.0 * ($w + $l)) / 1000.0}]
}

# ---------------------------------------------------------------- netlist text
proc body::number {text} {
    set scales {meg 1e6 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[afpnumkgt])?$} $text -> value suffix]} {
        error "'$text' is not a number"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

# Logical lines with continuations joined and comments dropped
proc body::logical {text} {
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                error "a continuation line opens the netlist"
            }
            lset lines end "[lindex $lines end] [string range $line 1 end]"
            continue
        }
        lappend lines $line
    }
    return $lines
}

# Instance line: {name nets model parameters}, the model being the last
# word before the first key=value
proc body::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set positional {}
    set parameters [dict create]
    foreach word [lrange $words 1 end] {
        if {[regexp {^(\w+)=(.+)$} $word -> key value]} {
            dict set parameters [string tolower $key] $value
        } elseif {[dict size $parameters] > 0} {
            error "'$word' follows the parameters in: $line"
        } else {
            lappend positional $word
        }
    }
    return [list [lindex $words 0] [lrange $positional 0 end-1] [lindex $positional end] $parameters]
}

proc body::size {parameters key line} {
    if {![dict exists $parameters $key]} {
        error "no $key= in: $line"
    }
    set value [number [dict get $parameters $key]]
    if {$value <= 0} {
        error "$key must be positive in: $line"
    }
    return $value
}

proc body::resistor_body {parameters line} {
    set multiplier 1.0
    if {[dict exists $parameters m]} {
        set multiplier [size $parameters m $line]
    }
    return [expr {$multiplier * [expected [size $parameters w $line] [size $parameters l $line]]}]
}

proc body::accumulate {name key value} {
    upvar 1 $name table
    if {[dict exists $table $key]} {
        set value [expr {[dict get $table $key] + $value}]
    }
    dict set table $key $value
}

# ---------------------------------------------------------------- add
proc body::add {text} {
    variable resistor
    variable substrate
    variable corner
    set result ""
    set pending ""
    set count 0
    set first 1
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp -nocase {^\s*\.ends\M} $line]} {
            append result $pending
            set pending ""
        }
        if {[regexp {^\s*\+} $line]} {
            error "continuation lines are not read: $line"
        }
        append result $line\n
        if {$first} {
            append result "* res_generic_po body capacitance added by tools/body_cap.tcl\n"
            set first 0
        }
        if {![regexp -nocase {^\s*x} $line]} continue
        lassign [instance $line] name nets model parameters
        if {$model ne $resistor} continue
        if {[llength $nets] != 2} {
            error "$name has [llength $nets] terminals, 2 expected"
        }
        set half [expr {[resistor_body $parameters $line] / 2.0}]
        foreach net $nets {
            append pending [format "Cbody%d %s %s %.6gf %s\n" $count $net $substrate $half $corner]
            incr count
        }
    }
    if {$pending ne ""} {
        error "a res_generic_po stands outside a subcircuit"
    }
    if {$count == 0} {
        error "the netlist has no $resistor"
    }
    return $result
}

# ---------------------------------------------------------------- check
# Returns {resistors N body_ff F}, or an error listing every net whose body
# capacitance is off by more than the tolerance.
proc body::check {text} {
    variable resistor
    variable capacitor
    variable kit_area_af
    variable substrate
    variable corner
    variable tolerance
    set scope ""
    set want [dict create]
    set have [dict create]
    set problems {}
    set resistors 0
    set total 0.0
    foreach line [logical $text] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> cell]} { set scope $cell; continue }
        if {[regexp -nocase {^\.ends\M} $line]} { set scope ""; continue }
        set kind [string tolower [string index $line 0]]
        if {$kind eq "x"} {
            lassign [instance $line] name nets model parameters
            if {$model eq $resistor} {
                if {[llength $nets] != 2} {
                    error "$name has [llength $nets] terminals, 2 expected"
                }
                set half [expr {[resistor_body $parameters $line] / 2.0}]
                foreach net $nets { accumulate want "$scope/$net" $half }
                incr resistors
                continue
            }
            if {$model ne $capacitor} continue
            if {[llength $nets] != 2} {
                error "$name has [llength $nets] terminals, 2 expected"
            }
            set value [expr {$kit_area_af * [size $parameters w $line] * [size $parameters l $line] / 1000.0}]
            if {[dict exists $parameters m]} {
                set value [expr {$value * [size $parameters m $line]}]
            }
        } elseif {$kind eq "c" && [regexp -nocase {^cbody} $line]} {
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] < 4} {
                error "too few fields in: $line"
            }
            set name [lindex $words 0]
            set nets [lrange $words 1 2]
            set value [expr {[number [lindex $words 3]] * 1e15}]
            if {[string tolower [lrange $words 4 end]] ne [string tolower $corner]} {
                lappend problems "$name does not follow the cap corner ($corner)"
            }
        } else {
            continue
        }
        if {[lindex $nets 1] ne $substrate} {
            lappend problems "$name goes to [lindex $nets 1], not to $substrate"
        }
        accumulate have "$scope/[lindex $nets 0]" $value
        set total [expr {$total + $value}]
    }
    if {$resistors == 0} {
        error "the netlist has no $resistor"
    }
    foreach key [lsort -unique [concat [dict keys $want] [dict keys $have]]] {
        set wanted [expr {[dict exists $want $key] ? [dict get $want $key] : 0.0}]
        set held [expr {[dict exists $have $key] ? [dict get $have $key] : 0.0}]
        if {$wanted == 0.0} {
            lappend problems [format "%s: %.3f fF of body and no res_generic_po" $key $held]
        } elseif {abs($held - $wanted) > $tolerance * $wanted} {
            lappend problems [format "%s: %.3f fF of body, %.3f fF expected" $key $held $wanted]
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems \n]
    }
    return [dict create resistors $resistors body_ff $total]
}

# ---------------------------------------------------------------- load noise
# Output noise power of a load over 4kTR at the given temperature (C), from
# the figures load_r_ohm and load_noise (V/sqrt(Hz)) of a noise run's log
proc body::noise_ratio {log celsius} {
    if {[regexp -line {^.*\m[Ee]rror\M.*$} $log line]} {
        error "the noise run failed: $line"
    }
    foreach name {load_r_ohm load_noise} {
        if {![regexp -line "^\\s*$name = (\\S+)\\s*$" $log -> text]} {
            error "the noise run printed no $name"
        }
        set figure($name) [number $text]
    }
    if {$figure(load_r_ohm) <= 0} {
        error "load_r_ohm is $figure(load_r_ohm), not positive"
    }
    set thermal [expr {4.0 * 1.380649e-23 * ($celsius + 273.15) * $figure(load_r_ohm)}]
    return [expr {$figure(load_noise) ** 2 / $thermal}]
}

proc body::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# ---------------------------------------------------------------- main
proc body::main {arguments} {
    lassign $arguments command
    switch -- $command {
        add {
            if {[llength $arguments] != 2} {
                error "usage: body_cap.tcl add EXTRACTED"
            }
            puts -nonewline [add [read_file [lindex $arguments 1]]]
        }
        check {
            if {[llength $arguments] < 2} {
                error "usage: body_cap.tcl check NETLIST ..."
            }
            foreach path [lrange $arguments 1 end] {
                if {[catch {check [read_file $path]} summary]} {
                    error "$path: $summary"
                }
                puts [format "%s: %d res_generic_po, %.2f fF of body" $path \
                    [dict get $summary resistors] [dict get $summary body_ff]]
            }
        }
        default {
            error "usage: body_cap.tcl add EXTRACTED | check NETLIST ..."
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {body::main $argv} message]} {
        puts stderr "body_cap.tcl: $message"
        exit 1
    }
}
