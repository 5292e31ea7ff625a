#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# junctions.tcl     Schematic MOS junctions against the extracted layout
# ------------------------------------------------------------------------
# Usage: tclsh tools/junctions.tcl TOP EXTRACTED SCHEMATIC...
#
# Devices are matched by model, length, gate, bulk and the pair of
# diffusion nets, and their junctions are summed per diffusion net, since
# a finger's drain and source may swap. An extracted transistor with every
# terminal on one net is a dummy and is left out, as LVS leaves it out.

package require Tcl 8.6

namespace eval junctions {
    variable tolerance_pct 5.0
    variable quantities {area perimeter}
}

# ---------------------------------------------------------------- reading
proc junctions::lines {path} {
    if {![file readable $path]} { error "cannot read $path" }
    set f [open $path]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        lappend lines $line
    }
    return $lines
}

proc junctions::number {text where} {
    if {![string is double -strict $text] || [catch {expr {$text - $text == 0}} finite] || !$finite} {
        error "$where: $text is not a number"
    }
    return [expr {double($text)}]
}

# One instance line: {name nets model params}; the model is the last word
# that is not name=value.
proc junctions::instance {line} {
    set words [regexp -all -inline {\S+} $line]
    set nets {}; set params [dict create]
    foreach word [lrange $words 1 end] {
        if {[string first = $word] >= 0} {
            if {![regexp {^(\w+)=(\S+)$} $word -> key value]} { error "garbled parameter $word in: $line" }
            dict set params [string tolower $key] $value
        } else {
            lappend nets $word
        }
    }
    if {[llength $nets] < 2} { error "no model in: $line" }
    return [list [lindex $words 0] [lrange $nets 0 end-1] [lindex $nets end] $params]
}

proc junctions::mos {model} {
    return [string match -nocase *fet* $model]
}

# Subcircuits of the files: name -> {ports instances}
proc junctions::subckts {paths} {
    set cells [dict create]
    foreach path $paths {
        set name ""
        foreach line [lines $path] {
            set lower [string tolower $line]
            if {[string match .subckt* $lower]} {
                set words [regexp -all -inline {\S+} $line]
                set name [lindex $words 1]
                dict set cells $name [list [lrange $words 2 end] {}]
            } elseif {[string match .ends* $lower]} {
                set name ""
            } elseif {$name ne "" && [string match x* $lower]} {
                set body [dict get $cells $name]
                lset body 1 [concat [lindex $body 1] [list [instance $line]]]
                dict set cells $name $body
            }
        }
    }
    return $cells
}

# MOS junction parameters of one device as {d s area_d area_s perim_d perim_s}
proc junctions::diffusion {name nets params} {
    set values {}
    foreach key {ad as pd ps} {
        if {![dict exists $params $key]} { error "$name carries no $key" }
        lappend values [number [dict get $params $key] "$name $key"]
    }
    lassign $values ad as pd ps
    return [list [lindex $nets 0] [lindex $nets 2] $ad $as $pd $ps]
}

# Flattened schematic MOS devices, each {name model l nets params}, with
# inner nets named INSTANCE_NET as the extraction names them.
proc junctions::flatten {cells top {prefix ""} {map {}}} {
    if {![dict exists $cells $top]} { error "no subcircuit $top" }
    lassign [dict get $cells $top] ports instances
    set devices {}
    foreach inst $instances {
        lassign $inst name nets model params
        set mapped {}
        foreach net $nets {
            if {[dict exists $map $net]} { lappend mapped [dict get $map $net]
            } elseif {$prefix eq ""} { lappend mapped $net
            } else { lappend mapped ${prefix}_$net }
        }
        if {[dict exists $cells $model]} {
            set inner [lindex [dict get $cells $model] 0]
            if {[llength $inner] != [llength $mapped]} { error "$name has [llength $mapped] nets for $model of [llength $inner]" }
            set child [expr {$prefix eq "" ? $name : "${prefix}_$name"}]
            set devices [concat $devices [flatten $cells $model $child [concat {*}[lmap p $inner n $mapped {list $p $n}]]]]
        } elseif {[mos $model]} {
            lappend devices [list [expr {$prefix eq "" ? $name : "${prefix}_$name"}] $model $mapped $params]
        }
    }
    return $devices
}

proc junctions::extracted {path} {
    set devices {}
    foreach line [lines $path] {
        if {![string match -nocase x* $line]} continue
        lassign [instance $line] name nets model params
        if {![mos $model]} continue
        if {[llength $nets] != 4} { error "$name has [llength $nets] terminals" }
        if {[llength [lsort -unique [lrange $nets 0 2]]] == 1} continue
        lappend devices [list $name $model $nets $params]
    }
    return $devices
}

# ---------------------------------------------------------------- matching
# Junctions summed per device key and diffusion net:
# key -> net -> {area perimeter}, with the names that fed each key.
proc junctions::sum {devices} {
    set sums [dict create]
    set names [dict create]
    foreach device $devices {
        lassign $device name model nets params
        if {![dict exists $params l]} { error "$name carries no l" }
        set length [format %.4g [number [dict get $params l] "$name l"]]
        lassign [diffusion $name $nets $params] d s ad as pd ps
        set key [list [string tolower $model] $length [lindex $nets 1] [lindex $nets 3] [lsort [list $d $s]]]
        foreach net [list $d $s] area [list $ad $as] perimeter [list $pd $ps] {
            set old [expr {[dict exists $sums $key $net] ? [dict get $sums $key $net] : {0.0 0.0}}]
            dict set sums $key $net [list [expr {[lindex $old 0] + $area}] [expr {[lindex $old 1] + $perimeter}]]
        }
        dict lappend names $key $name
    }
    return [list $sums $names]
}

# Every row {device net quantity schematic drawn error_pct}, the problems
# and the worst row.
proc junctions::compare {schematic drawn} {
    variable quantities
    lassign [sum $schematic] want want_names
    lassign [sum $drawn] have have_names
    set rows {}; set problems {}
    dict for {key nets} $want {
        set device [lindex [dict get $want_names $key] 0]
        if {![dict exists $have $key]} {
            lappend problems "$device ([lindex $key 0] gate [lindex $key 2]) is not in the layout"
            continue
        }
        dict for {net values} $nets {
            foreach quantity $quantities schematic_value $values drawn_value [dict get $have $key $net] {
                lappend rows [list $device $net $quantity $schematic_value $drawn_value \
                    [error_pct $schematic_value $drawn_value]]
            }
        }
    }
    dict for {key nets} $have {
        if {![dict exists $want $key]} {
            lappend problems "extracted [join [dict get $have_names $key] {, }] ([lindex $key 0] gate [lindex $key 2] on [join [lindex $key 4] { and }]) is not in the schematic"
        }
    }
    return [list $rows $problems [worst $rows]]
}

proc junctions::error_pct {schematic drawn} {
    if {$schematic == 0} { return [expr {$drawn == 0 ? 0.0 : Inf}] }
    return [expr {100.0 * ($drawn - $schematic) / $schematic}]
}

# The row of the largest error, either sign; the first of equals
proc junctions::worst {rows} {
    set pick {}
    foreach row $rows {
        if {$pick eq "" || abs([lindex $row 5]) > abs([lindex $pick 5])} { set pick $row }
    }
    return $pick
}

# ---------------------------------------------------------------- report
proc junctions::report {top rows problems worst} {
    variable tolerance_pct
    set text [format "%-18s %-22s %19s %19s %8s\n" device net "area um2 sch/drawn" "perim um sch/drawn" "worst %"]
    set lines [dict create]
    foreach row $rows {
        lassign $row device net quantity schematic drawn error
        dict lappend lines [list $device $net] $schematic $drawn $error
    }
    foreach key [lsort -index 0 -dictionary [dict keys $lines]] {
        lassign [dict get $lines $key] area_s area_d area_e perim_s perim_d perim_e
        set error [expr {abs($area_e) > abs($perim_e) ? $area_e : $perim_e}]
        append text [format "%-18s %-22s %9.4g %9.4g %9.4g %9.4g %8.2f\n" {*}$key \
            $area_s $area_d $perim_s $perim_d [expr {abs($error) < 0.005 ? 0.0 : $error}]]
    }
    set failed 0
    foreach row $rows {
        lassign $row device net quantity schematic drawn error
        if {abs($error) > $tolerance_pct} {
            incr failed
            append text "FAIL $device $net $quantity: [format %.2f $error] % against at most $tolerance_pct %\n"
        }
    }
    foreach problem $problems { append text "FAIL $problem\n"; incr failed }
    if {$worst ne ""} {
        lassign $worst device net quantity schematic drawn error
        append text "$top junctions: [llength $rows] values, worst [format %.2f $error] % ($device $net $quantity)\n"
    }
    return [list $text [expr {$failed == 0 && [llength $rows] > 0}]]
}

proc junctions::check {top extracted schematics} {
    set cells [subckts $schematics]
    set devices [flatten $cells $top]
    if {![llength $devices]} { error "$top has no MOS device" }
    lassign [compare $devices [extracted $extracted]] rows problems worst
    return [report $top $rows $problems $worst]
}

proc junctions::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tools/junctions.tcl TOP EXTRACTED SCHEMATIC..."
        return 2
    }
    if {[catch {check [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} result]} {
        puts stderr "junctions: $result"
        return 1
    }
    lassign $result text passed
    puts -nonewline $text
    return [expr {$passed ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [junctions::main $argv]
}
