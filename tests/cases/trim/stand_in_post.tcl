# ------------------------------------------------------------------------
# stand_in_post.tcl     Stand-in LO measurement for trim tests
# ------------------------------------------------------------------------

proc rising_crossings {times values} {
    set crossings {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set before [lindex $values [expr {$i - 1}]]
        set after  [lindex $values $i]
        if {$before < 0 && $after >= 0} {
            set t0 [lindex $times [expr {$i - 1}]]
            set t1 [lindex $times $i]
            lappend crossings [expr {$t0 + ($t1 - $t0) * -$before / ($after - $before)}]
        }
    }
    return $crossings
}

if {[llength $argv] != 2} {
    puts stderr "usage: stand_in_post.tcl BENCH WAVEFILE"
    exit 1
}
set wave_file [lindex $argv 1]
if {[catch {open $wave_file} channel]} {
    puts stderr "cannot open $wave_file"
    exit 1
}
set header [gets $channel]
if {[join $header " "] ne "time lo0 lo90 lo180 lo270"} {
    puts stderr "unexpected header in $wave_file"
    exit 1
}

# Waveform columns
set times {}
set lo0   {}
set lo90  {}
while {[gets $channel line] >= 0} {
    if {[llength $line] != 5} continue
    lappend times [lindex $line 0]
    lappend lo0   [lindex $line 1]
    lappend lo90  [lindex $line 2]
}
close $channel

set edges_i [rising_crossings $times $lo0]
set edges_q [rising_crossings $times $lo90]
if {[llength $edges_i] < 3 || [llength $edges_q] < 3} {
    puts stderr "too few cycles in $wave_file"
    exit 1
}

# Frequency, phase and amplitude
set period [expr {([lindex $edges_i end] - [lindex $edges_i 0]) / ([llength $edges_i] - 1)}]
set phase_sum 0.0
set phase_count 0
foreach edge $edges_q {
    foreach reference $edges_i {
        if {$reference <= $edge && $edge - $reference < $period} {
            set phase_sum [expr {$phase_sum + 360.0 * ($edge - $reference) / $period}]
            incr phase_count
        }
    }
}
set phase [expr {$phase_sum / $phase_count}]
set peak 0.0
foreach value $lo0 {
    if {abs($value) > $peak} { set peak [expr {abs($value)}] }
}

puts [format "freq_mhz = %.4f"        [expr {1e-6 / $period}]]
puts [format "iq_phase_deg = %.4f"    $phase]
puts [format "quad_error_deg = %.4f"  [expr {abs($phase - 90.0)}]]
puts [format "lo_amplitude_mv = %.1f" [expr {1000.0 * $peak}]]
