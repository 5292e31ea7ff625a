#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# static_codes.tcl     Code-stepped against static-code frequencies
# ------------------------------------------------------------------------

package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] records.tcl]

namespace eval static {
    variable corner ss
    variable codes  {0 1 2 15 16 31}
    variable limit  0.1
    variable work   [file join $::record::root build static_codes]
}

# Frequency of one code in the stepped run and in its static run, and the
# difference in percent of the static one.
proc static::compare {stepped fixed} {
    set rows {}
    foreach code $static::codes {
        set step [dict get $stepped freq_code_${code}_mhz]
        set hold [dict get $fixed $code]
        lappend rows [list $code $step $hold [expr {($step - $hold) / $hold * 100.0}]]
    }
    return $rows
}

proc static::main {arguments} {
    variable corner
    variable codes
    variable work
    variable limit
    set results [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $::record::root runs static_codes]}]

    set commands [list [list trim_steps signoff sim signoff/bq_lo.toml trim_steps --corner $corner \
        --samples 0 --out [file join $work trim_steps]]]
    foreach code $codes {
        lappend commands [list code_$code signoff sim tools/static_codes.toml static_code --corner $corner \
            --samples 0 --at code=$code --out [file join $work code_$code]]
    }
    record::pool::run $work 2 $commands stderr

    set stepped [record::read_figures [lindex [glob [file join $work trim_steps spec trim_steps * post.log]] 0]]
    set fixed [dict create]
    foreach code $codes {
        set figures [record::read_figures [lindex [glob [file join $work code_$code spec static_code * post.log]] 0]]
        if {![dict exists $figures freq_mhz]} {
            error "code $code: the static run printed no frequency"
        }
        dict set fixed $code [dict get $figures freq_mhz]
    }

    set text [record::banner runs/static_codes "Code-stepped against static-code frequencies"]
    append text "make static_codes on [record::today] (tools/static_codes.tcl) ran trim_steps and\n"
    append text "bench/blocks/static_code.sp at $corner on the schematic, one run for each code below.\n\n"
    append text [format "%6s %14s %14s %10s\n" code "stepped MHz" "static MHz" "diff %"]
    set worst 0.0
    foreach row [compare $stepped $fixed] {
        lassign $row code step hold diff
        append text [format "%6d %14.3f %14.3f %+10.3f\n" $code $step $hold $diff]
        set worst [expr {max($worst, abs($diff))}]
    }
    append text [format "\nLargest difference %.3f %% against %.1f %%: %s.\n" $worst $limit \
        [expr {$worst <= $limit ? "within" : "outside"}]]
    record::write_file [file join $results summary.txt] $text
    puts -nonewline $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {static::main $argv} message]} {
        puts stderr "static_codes: $message"
        exit 1
    }
}
