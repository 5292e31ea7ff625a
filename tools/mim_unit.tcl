#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# mim_unit.tcl     Extracted plate coupling of one drawn MIM unit
# ------------------------------------------------------------------------
# Usage: tclsh tools/mim_unit.tcl [--work DIR] [--mend DIR]
#
# Draws one 2.75 x 2.75 um cap_mim_m3_1 unit as the MIM block draws it,
# with one row pitch of its column's strap and pad line, extracts it with
# Magic (capacitance only, as signoff extract does), and compares the
# capacitance that the extraction adds between the plates with the kit
# model's value of the unit at tt. The check fails when that excess moves
# from the recorded value. --mend DIR also writes a copy of the kit's
# technology file with the MIM plates in their place in the plane order
# into DIR, and extracts the unit with it, to show the part of the excess
# that comes from the plane order.

package require Tcl 8.6

namespace eval mim {
    variable root  [file dirname [file dirname [file normalize [info script]]]]
    variable work  [file join $root build mim_unit]
    variable side  2.75
    variable model sky130_fd_pr__cap_mim_m3_1

    # Excess between the plates with the kit's technology file, fF
    variable recorded_ff  1.0771
    variable tolerance_ff 0.005
}

# ---------------------------------------------------------------- kit
proc mim::pdk {} {
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    return [file join $::env(PDK_ROOT) sky130A]
}

# The kit's technology file with the MIM top plates (planes cap1 and cap2)
# moved from the end of the extraction plane order to just above their
# bottom plates, so that they stand between metal3 and metal4 (and metal4
# and metal5) as they do on the wafer.
proc mim::mend {folder} {
    set source [file join [pdk] libs.tech magic sky130A.tech]
    set f [open $source]; set text [read $f]; close $f
    set order {dwell well active locali metal1 metal2 metal3 cap1 metal4 cap2 metal5 metali block comment}
    set found 0
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^(\s*)planeorder\s+(\w+)\s+\d+\s*$} $line -> indent plane]} {
            set index [lsearch $order $plane]
            if {$index < 0} { error "plane $plane is not in the mended order" }
            set line "${indent}planeorder $plane $index"
            incr found
        }
        lappend lines $line
    }
    if {$found != [llength $order]} { error "$source has $found planeorder lines, not [llength $order]" }
    file mkdir $folder
    set path [file join $folder sky130A.tech]
    set f [open $path w]; puts -nonewline $f [join $lines \n]; close $f
    return $path
}

# ---------------------------------------------------------------- drawing
proc mim::magic_script {tech netlist} {
    variable root
    variable side
    variable model
    set script "snap internal\n"
    if {$tech ne ""} { append script "tech load [list $tech]\n" }
    append script [string map [list @root@ [list $root] @side@ $side @model@ $model @netlist@ [list $netlist]] {
source [file join @root@ layout mim_unit.tcl]
proc u {um} { return [expr {int(round($um * 200))}] }
proc rect {layer x1 y1 x2 y2} { box values [u $x1] [u $y1] [u $x2] [u $y2]; paint $layer }
set p [dict merge [sky130::@model@_defaults] {w @side@ l @side@}]
catch {set p [sky130::@model@_check $p]}
cellname create unit_cell
pushstack unit_cell
sky130::@model@_draw $p
property library sky130
property gencell @model@
property parameters $p
popstack
cellname create mim_unit
load mim_unit
box values 0 0 0 0
getcell unit_cell child 0 0 parent 0 0
set half [expr {$rowpitch / 2.0}]
rect metal4 [expr {$mim(top_x) - $mim(strap_half)}] -$half [expr {$mim(top_x) + $mim(strap_half)}] $half
rect metal4 [expr {$mim(bottom_x) - $mim(pad_half)}] -$half [expr {$mim(bottom_x) + $mim(pad_half)}] $half
box values [u $mim(top_x)] 0 [u $mim(top_x)] 0
label top c metal4
box values [u $mim(bottom_x)] 0 [u $mim(bottom_x)] 0
label bottom c metal4
select top cell
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o @netlist@
quit -noprompt
}]
    return $script
}

# ---------------------------------------------------------------- reading
proc mim::farads {text} {
    set units {a 1e-18 f 1e-15 p 1e-12 n 1e-9}
    if {[regexp -nocase {^([-+0-9.eE]+)([afpn]?)$} $text -> number unit] && [string is double -strict $number]} {
        set scale [expr {$unit eq "" ? 1.0 : [dict get $units [string tolower $unit]]}]
        return [expr {$number * $scale}]
    }
    error "$text is not a capacitance"
}

# The unit's extracted netlist: {device_count plate_ff top_sub_ff bottom_sub_ff}
proc mim::read_unit {path} {
    variable model
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set devices 0
    set sums [dict create]
    foreach line [split $text \n] {
        # an inline comment follows a dollar sign
        regsub {\s\$.*$} $line "" line
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words] || [string index [lindex $words 0] 0] eq "*"} continue
        switch -glob -nocase [lindex $words 0] {
            x* {
                if {[lsearch $words $model] < 0} { error "unknown device: $line" }
                if {[lsort [lrange $words 1 2]] ne {bottom top}} { error "unit not between top and bottom: $line" }
                incr devices
            }
            c* {
                if {[llength $words] != 4} { error "garbled capacitor: $line" }
                set key [lsort [lrange $words 1 2]]
                set old [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
                dict set sums $key [expr {$old + [farads [lindex $words 3]] * 1e15}]
            }
        }
    }
    if {$devices != 1} { error "$path holds $devices MIM units, not one" }
    set values {}
    foreach key {{bottom top} {VSUBS top} {VSUBS bottom}} {
        lappend values [expr {[dict exists $sums $key] ? [dict get $sums $key] : 0.0}]
    }
    return [list $devices {*}$values]
}

# The capacitance that ngspice printed, in fF
proc mim::read_model {text} {
    if {![regexp -line {^\s*@c\.xunit\.c1\[capacitance\]\s*=\s*(\S+)\s*$} $text -> value]} {
        error "no model capacitance in the ngspice output"
    }
    return [expr {[farads $value] * 1e15}]
}

# ---------------------------------------------------------------- runs
proc mim::model_ff {} {
    variable work
    variable side
    variable model
    set folder [file join $work model]
    file mkdir $folder
    set f [open [file join $folder .spiceinit] w]; puts $f "set ngbehavior=hsa\nset num_threads=1"; close $f
    set deck [file join $folder unit.sp]
    set f [open $deck w]
    puts $f "* MIM unit of the kit model at tt"
    puts $f ".lib [file join [pdk] libs.tech ngspice sky130.lib.spice] tt"
    puts $f "xunit top 0 $model w=$side l=$side"
    puts $f "vtop top 0 0"
    puts $f ".control\nop\nprint @c.xunit.c1\[capacitance\]\n.endc\n.end"
    close $f
    set output [exec_in $folder ngspice -b unit.sp]
    return [read_model $output]
}

proc mim::unit_ff {name tech} {
    variable work
    set folder [file join $work $name]
    file mkdir $folder
    set netlist [file join $folder unit.spice]
    file delete -force $netlist
    set f [open [file join $folder draw.tcl] w]; puts $f [magic_script $tech $netlist]; close $f
    exec_in $folder magic -dnull -noconsole -rcfile [file join [pdk] libs.tech magic sky130A.magicrc] draw.tcl < /dev/null
    return [read_unit $netlist]
}

proc mim::exec_in {folder args} {
    set here [pwd]
    cd $folder
    set failed [catch {exec {*}$args 2>@1} output]
    cd $here
    if {$failed} { error "[lindex $args 0] failed: [string range $output end-400 end]" }
    return $output
}

# ---------------------------------------------------------------- judging
# {passed text}
proc mim::judge {model_ff excess_ff recorded_ff tolerance_ff} {
    foreach value [list $model_ff $excess_ff $recorded_ff] {
        if {![string is double -strict $value] || $value <= 0} { error "$value is not a positive capacitance" }
    }
    set shift [expr {$excess_ff - $recorded_ff}]
    set passed [expr {abs($shift) <= $tolerance_ff}]
    set text [format "plates: model %.3f fF, extraction adds %.4f fF (%.2f %%), recorded %.4f fF, shift %+.4f fF (at most %.3f)" \
        $model_ff $excess_ff [expr {100.0 * $excess_ff / $model_ff}] $recorded_ff $shift $tolerance_ff]
    return [list $passed $text]
}

proc mim::main {argv} {
    variable work
    variable recorded_ff
    variable tolerance_ff
    set mended ""
    foreach {option value} $argv {
        switch -- $option {
            --work { set work [file normalize $value] }
            --mend { set mended [file normalize $value] }
            default { puts stderr "usage: tclsh tools/mim_unit.tcl \[--work DIR\] \[--mend DIR\]"; return 2 }
        }
    }
    if {[catch {
        set model [model_ff]
        lassign [unit_ff kit ""] count plates top_sub bottom_sub
        puts [format "MIM unit %s x %s um, tt" $mim::side $mim::side]
        puts [format "substrate: top plate %.4f fF, bottom plate %.4f fF" $top_sub $bottom_sub]
        if {$mended ne ""} {
            lassign [unit_ff mended [mend $mended]] count mended_plates
            puts [format "plates with the plane order mended: %.4f fF, so %.4f fF comes from the plane order" \
                $mended_plates [expr {$plates - $mended_plates}]]
        }
        lassign [judge $model $plates $recorded_ff $tolerance_ff] passed text
        puts $text
    } problem]} {
        puts stderr "mim_unit: $problem"
        return 1
    }
    puts [expr {$passed ? "MIM unit excess as recorded" : "FAIL MIM unit excess moved from the recorded value"}]
    return [expr {$passed ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [mim::main $argv]
}
