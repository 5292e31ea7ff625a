#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# crossings.tcl     Block benches at the range crossings
# ------------------------------------------------------------------------

package require Tcl 8.6

namespace eval crossings {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable config tools/crossings.toml
    variable work   [file join $root build crossings]
    variable jobs   4

    variable corners {ss ss_85C ff_85C_1.7V ff_27C_passives_high ss_27C_passives_low ff_-40C_1.9V}
    variable benches {bias_settle trim_stress trim_steps function}

    # The trim search runs only where coverage is tightest
    variable searched {ss_85C ff_-40C_1.9V}

    variable queue  {}
    variable active 0
    variable failed {}
}

# ---------------------------------------------------------------- run pool
# Mismatch samples stay out, because the crossings are corner runs.
proc crossings::start {corner bench} {
    variable root
    variable config
    variable work
    variable active
    set folder [file join $work ${corner}__$bench]
    file delete -force $folder
    file mkdir $work
    set log [open $folder.log w]
    set command [list signoff sim $config $bench --corner $corner --samples 0 --out $folder]
    cd $root
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $log $corner $bench]
    incr active
    puts stderr "started  $corner $bench"
}

proc crossings::collect {channel log corner bench} {
    variable active
    variable failed
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel}]} {
        lappend failed "$corner $bench"
    }
    close $log
    puts stderr "finished $corner $bench"
    incr active -1
}

proc crossings::run {runs} {
    variable jobs
    variable queue $runs
    variable active
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue corner bench]
            start $corner $bench
        }
        vwait [namespace current]::active
    }
}

# ---------------------------------------------------------------- summary
# Keeps the bench's figure line and its row verdicts from each log.
proc crossings::summary {runs} {
    variable work
    variable failed
    set text ""
    foreach {corner bench} $runs {
        set path [file join $work ${corner}__$bench.log]
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        append text "$corner $bench\n"
        set kept 0
        foreach line $lines {
            if {[string match "$bench *:*" $line] || [string match "row *" $line]} {
                append text "  $line\n"
                incr kept
            }
        }
        # signoff sim exits non-zero on a missed row as well as on a failed run
        if {$kept == 0} {
            append text "  no figures, the run failed (see its log)\n"
        } elseif {"$corner $bench" in $failed} {
            append text "  signoff sim exited non-zero: a row above missed or a run failed (see its log)\n"
        }
    }
    return $text
}

proc crossings::main {} {
    variable corners
    variable benches
    variable searched
    set runs {}
    foreach bench $benches {
        foreach corner $corners {
            lappend runs $corner $bench
        }
    }
    foreach corner $searched {
        lappend runs $corner trimmed
    }
    run $runs
    puts -nonewline [summary $runs]
    return [expr {[llength $crossings::failed] > 0}]
}

exit [crossings::main]
