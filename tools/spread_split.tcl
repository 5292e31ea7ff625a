#!/usr/bin/env tclsh
# ------------------------------------------------------------------------
# spread_split.tcl     Each part of the untrimmed frequency spread alone
# ------------------------------------------------------------------------
#
# --reuse takes the logs already in the work folder and runs only the
# ones that are missing.

package require Tcl 8.6

namespace eval spread {
    variable root    [file dirname [file dirname [file normalize [info script]]]]
    variable config  tools/spread_split.toml
    variable work    [file join $root build spread_split]
    variable record  [file join $root runs spread_split]
    variable jobs    2
    variable reuse   0

    variable target_mhz     500.0
    variable tolerance_pct  1.5

    # Each part and its two ends, as corners of tools/spread_split.toml.
    # The first end is the one that the ss corner takes, the second the
    # one that the ff corner takes. The supply is an extra row.
    variable parts {
        resistor    {res_high  "res high" res_low  "res low"}
        capacitor   {cap_high  "cap high" cap_low  "cap low"}
        threshold   {fet_ss    "fet ss"   fet_ff   "fet ff"}
        temperature {temp_-40C "-40 C"    temp_85C "85 C"}
    }
    variable extra {
        supply      {vdd_1.7V  "1.7 V"    vdd_1.9V "1.9 V"}
    }
    variable typical tt
    variable corners {ss ff}

    # The split corners of the toml and the kit file that each one copies
    variable kit_files {
        res_high continuous/parameters_res_high.spice
        res_low  continuous/parameters_res_low.spice
        cap_high continuous/parameters_cap_high.spice
        cap_low  continuous/parameters_cap_low.spice
    }
    # The probe corners that each split corner must match: the moved part
    # as the kit's own corner, the other part as tt.
    variable probe_checks {
        res_high {rc_high {load_ohm div_ohm plate_kohm} tt {mim_ff}}
        res_low  {rc_low  {load_ohm div_ohm plate_kohm} tt {mim_ff}}
        cap_high {rc_high {mim_ff} tt {load_ohm div_ohm plate_kohm}}
        cap_low  {rc_low  {mim_ff} tt {load_ohm div_ohm plate_kohm}}
    }

    # Figures each run must print
    variable required {
        function   {freq_mhz lo_amplitude_mv quad_error_deg power_mw kick_follows}
        rc_probe   {load_ohm div_ohm plate_kohm mim_ff}
        trim_steps {freq_code_0_mhz}
    }

    # Cited, not run here
    variable cited_range      1.85157
    variable cited_range_from "runs/signoff/values.csv, trim_range at tt (commit 38fcc92)"
    variable extracted_range  1.807
    variable gap_code_0       1.054
    variable gap_code_31      1.021
    variable crossings_file   runs/crossings/summary.txt
    # The end of each part that each whole run takes (runs/crossings,
    # section 1; a part at its typical value is left out)
    variable crossing_stacks {
        ss                   {res_high cap_high fet_ss temp_-40C vdd_1.7V}
        ff                   {res_low  cap_low  fet_ff temp_85C  vdd_1.9V}
        ss_85C               {res_high cap_high fet_ss temp_85C  vdd_1.7V}
        ff_85C_1.7V          {res_low  cap_low  fet_ff temp_85C  vdd_1.7V}
        ff_27C_passives_high {res_high cap_high fet_ff}
        ss_27C_passives_low  {res_low  cap_low  fet_ss}
        ff_-40C_1.9V         {res_low  cap_low  fet_ff temp_-40C vdd_1.9V}
    }
    variable crossing_names   {ss ss_85C ff_85C_1.7V ff_27C_passives_high ss_27C_passives_low ff_-40C_1.9V}

    variable queue  {}
    variable active 0
}

# ---------------------------------------------------------------- numbers
proc spread::number {value what} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "$what is not a number: \"$value\""
    }
    return [expr {double($value)}]
}

proc spread::positive {value what} {
    set value [number $value $what]
    if {$value <= 0} {
        error "$what must be positive: $value"
    }
    return $value
}

# Move of one end from the typical point, in percent
proc spread::move_pct {end typical} {
    set end     [positive $end "frequency at the end"]
    set typical [positive $typical "typical frequency"]
    return [expr {100.0 * ($end / $typical - 1.0)}]
}

# Logarithmic span of the two ends of a part, either order
proc spread::span {a b} {
    set a [positive $a "frequency at one end"]
    set b [positive $b "frequency at the other end"]
    return [expr {abs(log($a / $b))}]
}

# Share of the trim range f(0)/f(31) that a part's two ends take:
# ln(f_high/f_low) / ln(range)
proc spread::share {a b range} {
    set range [number $range "trim range"]
    if {$range <= 1.0} {
        error "trim range must exceed 1: $range"
    }
    return [expr {[span $a $b] / log($range)}]
}

# Signed log move from the ss side to the ff side of a part
proc spread::signed {ss_end ff_end} {
    set ss_end [positive $ss_end "frequency at the ss end"]
    set ff_end [positive $ff_end "frequency at the ff end"]
    return [expr {log($ff_end / $ss_end)}]
}

# Points by which one end of a bank clears the limit around the target:
# the top end (code 0) must reach target*(1 - tol), the bottom end
# (code 31) target*(1 + tol). Positive means that the end reaches.
proc spread::end_clear {f side target tolerance} {
    set f         [positive $f "bank end frequency"]
    set target    [positive $target "target frequency"]
    set tolerance [number $tolerance "tolerance"]
    switch -- $side {
        top     { return [expr {100.0 * ($f / $target - 1.0) + $tolerance}] }
        bottom  { return [expr {100.0 * (1.0 - $f / $target) + $tolerance}] }
        default { error "side must be top or bottom: $side" }
    }
}

# Whether the target lies inside the bank from a to b (either order)
# within the tolerance. Returns a dict: fits, top_clear, bottom_clear.
proc spread::fits {a b target tolerance} {
    set a [positive $a "bank end frequency"]
    set b [positive $b "bank end frequency"]
    set top    [expr {max($a, $b)}]
    set bottom [expr {min($a, $b)}]
    set top_clear    [end_clear $top top $target $tolerance]
    set bottom_clear [end_clear $bottom bottom $target $tolerance]
    # a hair of slack, so that an end exactly on its limit fits
    return [dict create fits [expr {$top_clear >= -1e-9 && $bottom_clear >= -1e-9}] \
        top_clear $top_clear bottom_clear $bottom_clear]
}

# ---------------------------------------------------------------- reading the runs
# The figure line of a bench at a corner, "BENCH CORNER: a=1, b=2 ...",
# as a dict of name to the printed text. A line without figures (an
# ngspice error) gives an empty dict; no line at all is an error.
proc spread::figures {text bench corner} {
    set found 0
    set result [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![string match "$bench $corner: *" $line] && ![string match "$bench $corner *: *" $line]} {
            continue
        }
        set found 1
        set body [string range $line [expr {[string first ": " $line] + 2}] end]
        regsub { and [0-9]+ more$} $body {} body
        foreach item [split $body ,] {
            if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)=(\S*)\s*$} $item -> name value]} {
                dict set result $name $value
            }
        }
    }
    if {!$found} {
        error "no figure line for $bench at $corner"
    }
    return $result
}

proc spread::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "no figure $name"
    }
    return [number [dict get $figures $name] $name]
}

# Row verdicts, "row NAME, STATUS on the VIEW: VALUE ...", as a list of
# name, status and value
proc spread::rows {text} {
    set result {}
    foreach line [split $text \n] {
        if {[regexp {^\s*row (\S+), (met|missed)[^:]*: (\S+)} $line -> name status value]} {
            lappend result $name $status $value
        }
    }
    return $result
}

# One run judged from its log and exit code. signoff sim exits non-zero
# when a row misses as well as when a run fails, so a non-zero exit passes
# only with every required figure printed and a missed row to explain it.
proc spread::judge {text bench corner code required} {
    set figures [figures $text $bench $corner]
    foreach name $required {
        if {[catch {figure $figures $name} message]} {
            error "$bench $corner: $message"
        }
    }
    if {$code != 0} {
        set missed 0
        foreach {name status value} [rows $text] {
            if {$status eq "missed"} {
                incr missed
            }
        }
        if {$missed == 0} {
            error "$bench $corner: signoff sim exited $code with no missed row"
        }
    }
    return $figures
}

# The view of a run from signoff's last line, "Schematic of A, B; runs
# in ...": function must take bq_quad extracted, trim_steps the leaf
# cells on the schematic.
proc spread::check_view {text bench} {
    if {![regexp {Schematic of ([^;]*);} $text -> cells]} {
        error "no view line in the log"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $cells]
    switch -- $bench {
        function {
            if {"bq_quad" in $cells} {
                error "bq_quad ran on the schematic"
            }
        }
        trim_steps {
            if {"bq_core" ni $cells || "bq_trim" ni $cells} {
                error "the leaf cells did not run on the schematic"
            }
        }
    }
    return $cells
}

# The value of a row in a log, as a number
proc spread::row_value {text name} {
    foreach {row status value} [rows $text] {
        if {$row eq $name} {
            return [number $value "row $name"]
        }
    }
    error "no row $name"
}

# ---------------------------------------------------------------- the corners of the toml
# The values that a kit file gives each .param at corner_factor = 1
proc spread::kit_values {text} {
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\.param\s+(\w+)\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}} $line -> name base move]} {
            dict set result $name [expr {$base + $move}]
        }
    }
    return $result
}

# The params of each corner of the toml, as corner to name to value
proc spread::toml_params {text} {
    set result [dict create]
    set corner ""
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*name\s*=\s*"([^"]+)"} $line -> name]} {
            set corner $name
            set inside 0
        } elseif {[regexp {^\s*\[corner\.params\]} $line]} {
            set inside 1
            dict set result $corner [dict create]
        } elseif {[regexp {^\s*\[} $line]} {
            set inside 0
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*"\{([^\}]+)\}\+0\*GAUSS\(0,1,1\)"\s*$} $line -> name value]} {
            dict set result $corner $name [number $value "$corner $name"]
        } elseif {$inside && [regexp {^\s*\w+\s*=} $line]} {
            error "params line not in the form \"{VALUE}+0*GAUSS(0,1,1)\": $line"
        }
    }
    return $result
}

# Every .param of the kit file, at its value, and nothing else
proc spread::check_params {params kit} {
    set problems {}
    dict for {name value} $kit {
        if {![dict exists $params $name]} {
            lappend problems "$name missing"
        } elseif {abs([dict get $params $name] - $value) > 1e-6 * abs($value) + 1e-30} {
            lappend problems "$name is [dict get $params $name], the kit gives $value"
        }
    }
    dict for {name value} $params {
        if {![dict exists $kit $name]} {
            lappend problems "$name is not in the kit file"
        }
    }
    return $problems
}

# ---------------------------------------------------------------- runs/crossings
# Rows of one numbered section of runs/crossings/summary.txt whose first
# word is a crossing, as crossing to the list of the other words
proc spread::section_rows {text number names} {
    set inside 0
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([0-9]+)\. } $line -> section]} {
            set inside [expr {$section == $number}]
            continue
        }
        if {!$inside} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] > 1 && [lindex $words 0] in $names} {
            dict set result [lindex $words 0] [lrange $words 1 end]
        }
    }
    return $result
}

# Section 2 (trim steps, schematic): f(0), f(13), f(31), range, steps;
# section 3 (function, extracted): f(13); section 5 (trim search,
# extracted): code and frequency. Every crossing must be in 2 and 3.
proc spread::crossings {text names} {
    set steps    [section_rows $text 2 $names]
    set function [section_rows $text 3 $names]
    set search   [section_rows $text 5 $names]
    set result [dict create]
    foreach name $names {
        if {![dict exists $steps $name]} {
            error "crossing $name missing from section 2"
        }
        if {![dict exists $function $name]} {
            error "crossing $name missing from section 3"
        }
        lassign [dict get $steps $name] f0 f13 f31 range max_step
        set entry [dict create \
            f0  [positive $f0 "$name f(0)"] \
            f13 [positive $f13 "$name f(13)"] \
            f31 [positive $f31 "$name f(31)"] \
            range [positive $range "$name range"] \
            max_step [positive $max_step "$name max step"] \
            f13_extracted [positive [lindex [dict get $function $name] 0] "$name extracted f(13)"]]
        if {[dict exists $search $name]} {
            lassign [dict get $search $name] code freq
            if {$code ni {0 31}} {
                error "crossing $name: the search ended inside the bank (code $code)"
            }
            dict set entry search_code $code
            dict set entry search_mhz [positive $freq "$name searched frequency"]
        }
        dict set result $name $entry
    }
    return $result
}

# ---------------------------------------------------------------- run pool
proc spread::log_path {corner bench} {
    variable work
    return [file join $work ${corner}__$bench.log]
}

proc spread::start {corner bench} {
    variable root
    variable config
    variable work
    variable active
    set folder [file join $work ${corner}__$bench]
    file delete -force $folder
    file mkdir $work
    file delete -force [file rootname [log_path $corner $bench]].rc
    set log [open [log_path $corner $bench] w]
    set toml [expr {$bench eq "trim_steps" ? "signoff/bq_lo.toml" : $config}]
    set command [list signoff sim $toml $bench --corner $corner --samples 0 --out $folder]
    cd $root
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list [namespace current]::collect $channel $log $corner $bench]
    incr active
    puts stderr "started  $corner $bench"
}

proc spread::collect {channel log corner bench} {
    variable active
    puts -nonewline $log [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set code 0
    if {[catch {close $channel} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : -1}]
    }
    close $log
    set file [open [file rootname [log_path $corner $bench]].rc w]
    puts $file $code
    close $file
    puts stderr "finished $corner $bench (exit $code)"
    incr active -1
}

proc spread::run {runs} {
    variable jobs
    variable reuse
    variable queue {}
    variable active
    foreach {corner bench} $runs {
        set rc [file rootname [log_path $corner $bench]].rc
        if {!$reuse || ![file exists $rc]} {
            lappend queue $corner $bench
        }
    }
    while {[llength $queue] > 0 || $active > 0} {
        while {$active < $jobs && [llength $queue] > 0} {
            set queue [lassign $queue corner bench]
            start $corner $bench
        }
        vwait [namespace current]::active
    }
}

proc spread::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spread::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# The log and exit code of a run
proc spread::outcome {corner bench} {
    set log [log_path $corner $bench]
    set text [read_text $log]
    set code [string trim [read_text [file rootname $log].rc]]
    return [list $text $code]
}

# ---------------------------------------------------------------- main
proc spread::all_ends {} {
    variable parts
    variable extra
    set result {}
    foreach {part ends} [concat $parts $extra] {
        foreach {corner label} $ends {
            lappend result $corner
        }
    }
    return $result
}

proc spread::options {arguments} {
    variable work
    variable record
    variable reuse
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --work   { set arguments [lassign $arguments work]
                       set work [file normalize $work] }
            --record { set arguments [lassign $arguments record]
                       set record [file normalize $record] }
            --reuse  { set reuse 1 }
            default  { error "unknown option $option" }
        }
    }
}

proc spread::main {arguments} {
    variable root
    variable config
    variable work
    variable record
    variable kit_files
    variable probe_checks
    variable required
    variable typical
    variable corners
    options $arguments
    cd $root
    set failures {}
    set figures_text ""

    # 1. the params of the split corners against the kit
    set params [toml_params [read_text $config]]
    set kit_root [file join $::env(PDK_ROOT) sky130A libs.tech combined]
    foreach {corner file} $kit_files {
        if {![dict exists $params $corner]} {
            lappend failures "$corner has no params in $config"
            continue
        }
        set kit [kit_values [read_text [file join $kit_root $file]]]
        foreach problem [check_params [dict get $params $corner] $kit] {
            lappend failures "$corner: $problem"
        }
    }
    if {[llength $failures] > 0} {
        puts stderr [join $failures \n]
        return 1
    }

    # 2. the passives at every corner, and the split corners against the
    # kit's own corners
    set probe_corners [concat $typical rc_high rc_low [all_ends] $corners]
    set runs {}
    foreach corner $probe_corners {
        lappend runs $corner rc_probe
    }
    run $runs
    set probes [dict create]
    foreach corner $probe_corners {
        lassign [outcome $corner rc_probe] text code
        append figures_text "$corner rc_probe (exit $code)\n"
        if {[catch {judge $text rc_probe $corner $code [dict get $required rc_probe]} result]} {
            lappend failures $result
            append figures_text "  $result\n"
            continue
        }
        dict set probes $corner $result
        append figures_text [kept_lines $text rc_probe]
    }
    if {[llength $failures] == 0} {
        dict for {corner checks} $probe_checks {
            foreach {reference names} $checks {
                foreach name $names {
                    set value [figure [dict get $probes $corner] $name]
                    set wanted [figure [dict get $probes $reference] $name]
                    if {abs($value / $wanted - 1.0) > 1e-4} {
                        lappend failures "probe $corner: $name is $value, $reference gives $wanted"
                    }
                }
            }
        }
    }
    if {[llength $failures] > 0} {
        file mkdir $record
        write_text [file join $record figures.txt] $figures_text
        puts stderr [join $failures \n]
        return 1
    }

    # 3. the function bench at every end, the typical point and the two
    # corners, and the trim range at tt
    set runs [list $typical trim_steps]
    foreach corner [concat $typical [all_ends] $corners] {
        lappend runs $corner function
    }
    run $runs
    set results [dict create]
    foreach {corner bench} $runs {
        lassign [outcome $corner $bench] text code
        append figures_text "$corner $bench (exit $code)\n"
        if {[catch {judge $text $bench $corner $code [dict get $required $bench]} result]} {
            lappend failures $result
            append figures_text "  $result\n"
            continue
        }
        if {[catch {check_view $text $bench} message]} {
            lappend failures "$bench $corner: $message"
        }
        append figures_text [kept_lines $text $bench]
        if {$code != 0} {
            append figures_text "  signoff sim exited $code: a row above missed, the figures were printed\n"
        }
        dict set results $corner $bench $result
        if {$bench eq "trim_steps"} {
            dict set results $corner range [row_value $text trim_range]
        }
    }
    file mkdir $record
    write_text [file join $record figures.txt] $figures_text
    if {[llength $failures] > 0} {
        puts stderr [join $failures \n]
        return 1
    }

    # 4. the record
    set crossing_text [read_text [file join $root $spread::crossings_file]]
    set crossing [crossings $crossing_text $spread::crossing_names]
    lassign [tables $results $probes $crossing] summary csv
    write_text [file join $record summary.txt] $summary
    write_text [file join $record spread_split.csv] $csv
    puts -nonewline $summary
    return 0
}

# The figure and row lines of a bench in a log
proc spread::kept_lines {text bench} {
    set kept ""
    foreach line [split $text \n] {
        if {[string match "$bench *:*" $line] || [string match "row *" $line]} {
            append kept "  $line\n"
        }
    }
    return $kept
}

# ---------------------------------------------------------------- tables
# Frequency that the parts predict when each takes the given end: the
# typical frequency times each end's ratio to it
proc spread::stack {typical ends} {
    set typical [positive $typical "typical frequency"]
    set result $typical
    foreach end $ends {
        set result [expr {$result * [positive $end "frequency at an end"] / $typical}]
    }
    return $result
}

# Wraps words to lines of at most width characters, indented by three
proc spread::paragraph {words {width 72}} {
    set text ""
    set line "  "
    foreach word [regexp -all -inline {\S+} $words] {
        if {[string length "$line $word"] > $width} {
            append text $line\n
            set line "  "
        }
        append line " $word"
    }
    return "$text$line\n"
}

proc spread::tables {results probes crossing} {
    variable parts
    variable extra
    variable typical
    variable target_mhz
    variable tolerance_pct
    variable cited_range
    variable cited_range_from
    variable extracted_range
    variable gap_code_0
    variable gap_code_31
    variable crossing_stacks

    set f_typ [figure [dict get $results $typical function] freq_mhz]
    set range [dict get $results $typical range]
    set f_ss  [figure [dict get $results ss function] freq_mhz]
    set f_ff  [figure [dict get $results ff function] freq_mhz]
    set f0_tt [figure [dict get $results $typical trim_steps] freq_code_0_mhz]
    set freq [dict create]
    foreach corner [all_ends] {
        dict set freq $corner [figure [dict get $results $corner function] freq_mhz]
    }

    set text ""
    append text "------------------------------------------------------------------------\n"
    append text "runs/spread_split     The untrimmed frequency spread, part by part\n"
    append text "------------------------------------------------------------------------\n"
    append text [paragraph "make spread_split (tools/spread_split.tcl, tools/spread_split.toml)
        ran the function bench of signoff/bq_lo.toml (bq_quad extracted, capacitance only, the
        bench's fixed code 13, both kick signs) through signoff sim with --samples 0, two runs at a
        time, with each part of the spread alone at each of its ends and the rest typical (tt fet,
        res and cap typ, 1.8 V, 27 C), at the typical point itself and at the ss and ff corners of
        signoff/bq_lo.limits.toml. trim_steps ran once at tt for the trim range. figures.txt beside
        this file holds every figure line and row verdict that the runs printed, and
        spread_split.csv the table of section 2." 72]
    append text "\n"

    # ---- 1. what each corner moves
    append text "1. The passives at each corner (tools/spread_split_rc.sp, alone)\n\n"
    append text [paragraph "The kit takes res and cap in a corner only together (both typ, or each
        low or high), so the res and cap corners here keep both typ and set every .param of the
        kit's continuous/parameters_res_<end>.spice or parameters_cap_<end>.spice, which are all
        that its resistor and MIM models read (tools/spread_split.toml; the script checks the values
        against those files). The probe shows that each of these corners moves its own part to the
        value of the kit's own corner (rc_high and rc_low: res and cap both high or both low, at tt
        fet) and leaves the other part at typ."]
    append text "\n"
    append text [format "   %-11s %11s %11s %12s %9s\n" corner "load ohm" "divider ohm" "plate kohm" "MIM fF"]
    foreach corner [concat $typical rc_high rc_low [all_ends] ss ff] {
        set p [dict get $probes $corner]
        append text [format "   %-11s %11.1f %11.1f %12.2f %9.3f\n" $corner \
            [figure $p load_ohm] [figure $p div_ohm] [figure $p plate_kohm] [figure $p mim_ff]]
    }
    set load_tt [figure [dict get $probes $typical] load_ohm]
    set load_move {}
    foreach corner {fet_ss fet_ff temp_-40C temp_85C} {
        lappend load_move [format %+.1f [move_pct [figure [dict get $probes $corner] load_ohm] $load_tt]]
    }
    append text "\n"
    append text [paragraph "load: the core load, res_generic_po 5.6/154.36; divider: the bank divider,
        res_high_po 1.41/4.6; plate: the plate bias, res_xhigh_po 0.35/40; MIM: one 2.75 x 2.75
        timing unit. The fet corner moves the poly width as well, so the core load moves by
        [lindex $load_move 0] % at fet ss and [lindex $load_move 1] % at fet ff, and the temperature
        moves it through its tempco, by [lindex $load_move 2] % at -40 C and [lindex $load_move 3] %
        at 85 C. Those moves belong to the threshold and temperature rows below."]
    append text "\n"

    # ---- 2. the split
    append text "2. The split (function bench, extracted core, code 13)\n\n"
    append text [paragraph [format "Typical point tt: %.2f MHz. The trim range f(0)/f(31) is %.5f at
        tt (ln %.4f), from the code-stepped trim_steps bench run here on the schematic leaf cells
        with the drawn wire loads (f(0) = %.2f MHz); %s gives %.5f as well. share = ln(f at the
        faster end / f at the slower end) / ln(range), the part of the trim range that the part's
        two ends take. The first end of each part is the one that the ss corner takes, the second
        the one that ff takes." $f_typ $range [expr {log($range)}] $f0_tt $cited_range_from $cited_range]]
    append text "\n"
    append text [format "   %-15s %-9s %8s %8s   %-9s %8s %8s %9s\n" part end MHz "move %" end MHz "move %" "share %"]
    set csv "part,end,corner,freq_mhz,move_pct,end,corner,freq_mhz,move_pct,ln_span,share_pct,extra\n"
    set total_share 0.0
    set all_share 0.0
    set all_signed 0.0
    set opposed {}
    foreach {part ends} [concat $parts $extra] {
        lassign $ends ss_corner ss_label ff_corner ff_label
        set f_a [dict get $freq $ss_corner]
        set f_b [dict get $freq $ff_corner]
        set move_a [move_pct $f_a $f_typ]
        set move_b [move_pct $f_b $f_typ]
        set part_share [share $f_a $f_b $range]
        set is_extra [expr {$part eq "supply"}]
        set name [expr {$is_extra ? "supply (extra)" : $part}]
        append text [format "   %-15s %-9s %8.2f %+8.2f   %-9s %8.2f %+8.2f %9.1f\n" \
            $name $ss_label $f_a $move_a $ff_label $f_b $move_b [expr {100.0 * $part_share}]]
        append csv [format "%s,%s,%s,%.3f,%.3f,%s,%s,%.3f,%.3f,%.5f,%.2f,%s\n" $part $ss_label $ss_corner \
            $f_a $move_a $ff_label $ff_corner $f_b $move_b [span $f_a $f_b] [expr {100.0 * $part_share}] \
            [expr {$is_extra ? "yes" : "no"}]]
        if {!$is_extra} {
            set total_share [expr {$total_share + $part_share}]
        }
        set all_share [expr {$all_share + $part_share}]
        set all_signed [expr {$all_signed + [signed $f_a $f_b]}]
        if {$f_a > $f_b} {
            lappend opposed $part
        }
    }
    set corner_share [share $f_ss $f_ff $range]
    append csv [format "corners,ss,ss,%.3f,%.3f,ff,ff,%.3f,%.3f,%.5f,%.2f,no\n" $f_ss [move_pct $f_ss $f_typ] \
        $f_ff [move_pct $f_ff $f_typ] [span $f_ss $f_ff] [expr {100.0 * $corner_share}]]
    append text [format "   %-63s %9.1f\n" "sum of the four parts" [expr {100.0 * $total_share}]]
    append text [format "   %-63s %9.1f\n" "sum of the four parts and the supply" [expr {100.0 * $all_share}]]
    append text [format "   %-15s %-9s %8.2f %+8.2f   %-9s %8.2f %+8.2f %9.1f\n" \
        "whole corners" ss $f_ss [move_pct $f_ss $f_typ] ff $f_ff [move_pct $f_ff $f_typ] [expr {100.0 * $corner_share}]]
    append text "\n"
    append text [paragraph [format "The ss corner is cold and ff hot, and the cold end is the faster one,
        so the corners take %s against the rest. Along the corners' own directions the parts add
        up to ln(f_ff/f_ss) = %.4f, %.1f %% of the range, where the ss and ff runs give %.4f,
        %.1f %%: the corner spread is smaller than the sum of the spans. Against the extracted core's
        range of %.3f at tt (runs/layout, section 3) the corner spread would take %.1f %%." \
        [join $opposed " and "] $all_signed [expr {100.0 * $all_signed / log($range)}] \
        [expr {log($f_ff / $f_ss)}] [expr {100.0 * $corner_share}] $extracted_range \
        [expr {100.0 * $corner_share * log($range) / log($extracted_range)}]]]
    append text "\n"

    # the stacks against whole runs
    append text [paragraph "Each whole run against the product of its parts' moves, f_tt times
        f_end/f_tt for each part at the end that the run takes. The ss and ff runs are these; the
        crossings are the function bench on the extracted core in runs/crossings, section 3
        (cited, not run here)."]
    append text "\n"
    append text [format "   %-21s %-39s %9s %8s %7s\n" run "ends" "parts MHz" "run MHz" "diff %"]
    set worst 0.0
    set stack_runs [list ss [dict get $crossing_stacks ss] $f_ss "" \
                         ff [dict get $crossing_stacks ff] $f_ff ""]
    dict for {name entry} $crossing {
        if {$name eq "ss"} {
            continue
        }
        lappend stack_runs $name [dict get $crossing_stacks $name] [dict get $entry f13_extracted] " *"
    }
    foreach {name ends f_run mark} $stack_runs {
        set values {}
        set labels {}
        foreach corner $ends {
            lappend values [dict get $freq $corner]
            lappend labels [end_label $corner]
        }
        set predicted [stack $f_typ $values]
        append text [format "   %-21s %-39s %9.2f %8.2f %+7.2f%s\n" $name [join $labels ", "] \
            $predicted $f_run [move_pct $f_run $predicted] $mark]
        set worst [expr {max($worst, abs([move_pct $f_run $predicted]))}]
    }
    set slow [dict get $crossing ss_85C f13_extracted]
    set fast [dict get $crossing ff_-40C_1.9V f13_extracted]
    append text "   * runs/crossings, section 3\n\n"
    append text [paragraph [format "The product of the parts' moves comes within %.2f %% of every whole
        run, so the parts act nearly apart from one another and their shares add." $worst]]
    append text "\n"
    append text [paragraph [format "The worst stack is slow and hot against fast and cold: ss_85C at %.2f
        MHz and ff_-40C_1.9V at %.2f MHz span ln %.4f, %.1f %% of the tt trim range, where the
        sign-off corners span %.1f %%." $slow $fast [expr {log($fast / $slow)}] \
        [expr {100.0 * [share $slow $fast $range]}] [expr {100.0 * $corner_share}]]]
    append text "\n"

    # ---- 3. the crossings against the bank
    append text "3. Do the crossings fit inside the bank? (cited from runs/crossings)\n\n"
    append text [paragraph [format "500 MHz lies inside a bank within the specification's 1.5 %% when
        f(0) >= %.1f MHz and f(31) <= %.1f MHz. clear0 and clear31 are the points by which each end
        passes its limit (negative: short of it). f(0), f(13), f(31) and the largest step are the
        code-stepped trim_steps bench on the schematic with the drawn wire loads (runs/crossings,
        section 2); ext f13 is the function bench on the extracted core (section 3)." \
        [expr {$target_mhz * (1 - $tolerance_pct / 100)}] [expr {$target_mhz * (1 + $tolerance_pct / 100)}]]]
    append text "\n"
    append text [format "   %-21s %7s %7s %7s %6s %7s %7s %-9s %7s\n" crossing "f(0)" "f(13)" "f(31)" "step %" clear0 clear31 schematic "ext f13"]
    set schematic_verdict [dict create]
    dict for {name entry} $crossing {
        set fit [fits [dict get $entry f0] [dict get $entry f31] $target_mhz $tolerance_pct]
        dict set schematic_verdict $name [dict get $fit fits]
        append text [format "   %-21s %7.2f %7.2f %7.2f %6.3f %+7.2f %+7.2f %-9s %7.2f\n" $name \
            [dict get $entry f0] [dict get $entry f13] [dict get $entry f31] [dict get $entry max_step] \
            [dict get $fit top_clear] [dict get $fit bottom_clear] \
            [expr {[dict get $fit fits] ? "fits" : "misses"}] [dict get $entry f13_extracted]]
    }
    append text "\n"
    # the check of the estimate at the two measured ends
    set checks {}
    dict for {name entry} $crossing {
        if {[dict exists $entry search_code]} {
            if {[dict get $entry search_code] == 0} {
                set estimate [expr {[dict get $entry f0] / $gap_code_0}]
                set which "f(0)"
            } else {
                set estimate [expr {[dict get $entry f31] / $gap_code_31}]
                set which "f(31)"
            }
            lappend checks [format "%s %.2f MHz at %s against %.2f measured" $which $estimate $name [dict get $entry search_mhz]]
        }
    }
    append text [paragraph [format "The extracted core at the bank ends. meas: the trim search on the
        extracted core (runs/crossings, section 5), which ran at the two tightest crossings and ended
        at a bank end there. est: the schematic figure divided by the gap of schematic over
        extracted at tt, %.3f at code 0 and %.3f at code 31 (runs/layout, section 3); the estimate
        gives %s." $gap_code_0 $gap_code_31 [join $checks " and "]]]
    append text "\n"
    append text [format "   %-21s %12s %7s %12s %7s %-9s\n" crossing "f(0) MHz" clear0 "f(31) MHz" clear31 extracted]
    set verdicts {}
    dict for {name entry} $crossing {
        set top [expr {[dict get $entry f0] / $gap_code_0}]
        set bottom [expr {[dict get $entry f31] / $gap_code_31}]
        set top_note "est"
        set bottom_note "est"
        if {[dict exists $entry search_code]} {
            if {[dict get $entry search_code] == 0} {
                set top [dict get $entry search_mhz]
                set top_note "meas"
            } else {
                set bottom [dict get $entry search_mhz]
                set bottom_note "meas"
            }
        }
        set fit [fits $top $bottom $target_mhz $tolerance_pct]
        append text [format "   %-21s %7.2f %-4s %+7.2f %7.2f %-4s %+7.2f %s\n" $name \
            $top $top_note [dict get $fit top_clear] $bottom $bottom_note [dict get $fit bottom_clear] \
            [expr {[dict get $fit fits] ? "fits" : "misses"}]]
        set on_schematic [expr {[dict get $schematic_verdict $name] ? "fits" : "misses"}]
        set on_extracted [expr {[dict get $fit fits] ? "fits" : "misses"}]
        set basis "both ends estimated"
        if {[dict exists $entry search_code]} {
            set basis [expr {[dict get $entry search_code] == 0 ? "f(0) measured, f(31) estimated" : "f(31) measured, f(0) estimated"}]
        }
        lappend verdicts $name $on_schematic $on_extracted $basis
    }
    append text "\n"
    append text [format "   %-21s %-10s %-10s %s\n" crossing schematic extracted "extracted ends"]
    foreach {name on_schematic on_extracted basis} $verdicts {
        append text [format "   %-21s %-10s %-10s %s\n" $name $on_schematic $on_extracted $basis]
    }
    append text "\n"
    append text [paragraph "A largest step above 3 %, twice the tolerance, means that a code within
        1.5 % of 500 MHz is not certain even inside the bank where such a step falls at 500 MHz;
        the fit above judges the bank ends only."]
    return [list $text $csv]
}

proc spread::end_label {corner} {
    variable parts
    variable extra
    foreach {part ends} [concat $parts $extra] {
        foreach {name label} $ends {
            if {$name eq $corner} {
                return $label
            }
        }
    }
    error "no end $corner"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [spread::main $argv]
}
