# ------------------------------------------------------------------------
# bq_quad.tcl     Draws bq_quad in Magic with the kit's device generators
# ------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bq_quad.tcl
# (make layout). Writes build/layout/bq_quad.gds.
#
# Core I lies left of the vertical axis and core Q is its mirror image on
# the right. Each side stacks, from the bottom: the bank's pfets on one
# well, its divider resistors, its nfets, the bank switches with their
# plate-bias resistors, the MIM block, the pair with its tails, and the
# loads. The pfet row and the nfet row above the resistors hold the NANDs
# first and then the divider's transistors, from the axis out. The MIM
# block holds every unit cell of the side (coupling units nearest the axis,
# then the bank bit by bit, LSB first, with the kick and timing units in
# the free places) in columns: a metal4 strap joins the top plates of a
# column, and a metal4 line on the via3 pads joins the bottom plates of
# each run of units on one net. Timing nodes and drains leave the block
# upwards, plates and kick units downwards, so the timing-node buses sit
# between the block and the pair, and each bit's plates meet its switch
# on short lines just below the block. Every other terminal drops a straight
# stub onto a metal3 bus of its net beside its row, and nets with buses
# in more than one row are joined by metal2 spines on the axis. In the
# pair row the drains leave upwards and the sources downwards, and the
# gates of each pair device join on a metal1 line across the row (xpair_p
# at the top, xpair_n at the bottom) that runs to the drain spine of its
# net. The top line also takes the xpair_n drains. Device sizes and unit
# counts are read from circuit/*.spice. The fingers of a transistor share
# their diffusion, and the pair and the tails stand in two islands each.

snap internal
source layout/mim_unit.tcl
set U 200                  ;# internal units per um
set pitch 0.7              ;# bus track pitch, um
set busw 0.4               ;# bus width, um

proc u {um} { global U; return [expr {int(round($um * $U))}] }

proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

# ---------------------------------------------------------------- netlist
# Device lines of one subcircuit: name -> {nets model params}
proc read_subckt {file cell} {
    set f [open $file]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    set devs [dict create]; set in 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $line]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $line]} { set in 0 }
        if {!$in || ![regexp -nocase {^x} $line]} continue
        set nets {}; set model ""; set par [dict create]
        foreach tok [lrange $line 1 end] {
            if {[regexp {^(\w+)=(.*)$} $tok -> k v]} { dict set par $k $v
            } elseif {[string match sky130_* $tok]} { set model $tok
            } else { lappend nets $tok }
        }
        dict set devs [lindex $line 0] [list $nets $model $par]
    }
    return $devs
}

# ---------------------------------------------------------------- devices
# Each kind: generator, parameters, half width, half height, terminals and
# shapes drawn over the cell. A terminal is {local_x local_y layer dir}:
# layer m1 or m4, dir up or down. A shape is {layer x1 y1 x2 y2}.
proc devdef {model w l {style {}} {nf 1}} {
    switch -glob $model {
        *nfet_01v8 - *pfet_01v8 - *pfet_01v8_lvt { return [fetdef $model $w $l $nf $style] }
        *res_generic_po {
            set hy [expr {$l / 2.0 + 1.075}]
            return [list $model [list w $w l $l] [expr {$w / 2.0 + 0.565}] [expr {$l / 2.0 + 2.8}] \
                [list a [list 0 $hy m1 up] b [list 0 -$hy m1 down]]]
        }
        *res_high_po - *res_xhigh_po {
            set hy [expr {$l / 2.0 + 1.0}]
            set width [string map {. p} [format %.2f $w]]
            return [list ${model}_$width [list w $w l $l] [expr {$w / 2.0 + 0.565}] [expr {$l / 2.0 + 2.7}] \
                [list a [list 0 $hy m1 up] b [list 0 -$hy m1 down]]]
        }
        *cap_mim_m3_1 {
            global mim
            return [list $model [list w $w l $l] $mim(half_width) $mim(half_height) \
                [list t [list $mim(top_x) 0 m4 down] b [list $mim(bottom_x) 0 m4 down]]]
        }
    }
    error "no drawing for $model"
}

# The NF fingers of a transistor share one diffusion, whose strips 0 to NF
# run from left to right. The odd strips lie between two gates and take
# the drain, or the source of a pair, so that the timing nodes and the
# bank plates carry the smaller junction. Each strip drops its own stub,
# at the end nearest its bus. A pair's drains leave upwards and its
# sources downwards, and their strips carry metal1 at that end only, so
# that the strips do not face each other in metal1. The gate contacts
# carry li only, and the stubs or the pair's gate lines add the contacts
# on the side they use. A split transistor (the bank switches) takes its
# drains up and its sources down as a pair does, but keeps the drains on
# the odd strips, and contacts its gate through its middle finger alone.
proc fetdef {model w l nf style} {
    set pair [expr {"pair" in $style}]
    set split [expr {"split" in $style}]
    set side [expr {"bottom" in $style || "flip" in $style ? -1 : 1}]
    # the generator spaces the fingers of a gate under 0.185 um as if it
    # were that long, and contacts such gates on alternate sides
    set he [expr {$nf > 1 ? ceil(max($l, 0.185) * 100 - 1e-6) / 200.0 : $l / 2.0}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set dx [expr {2 * $he + 0.29}]
    set gy [expr {$side * ($w / 2.0 + ([string match *pfet* $model] ? 0.32 : 0.275))}]
    set sy [expr {max(0.0, $w / 2.0 - 0.25)}]
    set terms {}
    for {set i 0} {$i <= $nf} {incr i} {
        set t [expr {($i % 2) == $pair ? "s" : "d"}]
        set up [expr {$pair || $split ? $t eq "d" : $side < 0}]
        lappend terms $t$i [list [expr {($i - $nf / 2.0) * $dx}] [expr {$up ? $sy : -$sy}] m1 \
            [expr {$up ? "up" : "down"}]]
    }
    # finger 0 has its contact at the bottom; a poly bar on the side of
    # the stubs joins the fingers contacted on the other side
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        if {$alternate && ($k % 2 == 0) != ($side < 0)} continue
        lappend gates $k
    }
    if {$split} { set gates [lindex $gates [expr {[llength $gates] / 2}]] }
    foreach k $gates {
        lappend terms g$k [list [expr {($k + 0.5 - $nf / 2.0) * $dx}] $gy m1 [expr {$side > 0 ? "up" : "down"}]]
    }
    # the bar reaches down onto the 0.13 um end caps of the uncontacted
    # fingers, which end 0.025 um short of a pfet's contact poly
    set shapes {}
    if {$alternate} {
        set x [expr {($nf - 1) * $dx / 2.0 + $l / 2.0}]
        lappend shapes [list poly -$x [expr {$side * ($w / 2.0 + 0.11)}] $x $gy]
    }
    # a diode joins its gate contact to its drain strip in li
    if {"diode" in $style} {
        set x [expr {$dx / 2.0}]
        lappend shapes [list locali [expr {$l / 2.0 - 0.1}] 0 [expr {$x + 0.085}] [expr {$gy + $side * 0.085}]]
    }
    set params [list w $w l $l nf $nf viagate 0]
    if {$pair} { lappend params viadrn -1 viasrc +1 }
    if {$split} { lappend params viadrn +1 viasrc -1 }
    return [list $model $params [expr {($nf * $dx + 1.14) / 2.0}] [expr {$w / 2.0 + 0.9}] $terms $shapes]
}

set made [dict create]
proc celldef {gen params} {
    global made
    set name [string map {sky130_fd_pr__ "" . p - m + ""} "${gen}_[join [dict values $params] _]"]
    if {[dict exists $made $name]} { return $name }
    set p [dict merge [sky130::${gen}_defaults] $params]
    catch {set p [sky130::${gen}_check $p]}
    cellname create $name
    pushstack $name
    sky130::${gen}_draw $p
    property library sky130
    property gencell $gen
    property parameters $p
    popstack
    dict set made $name 1
    return $name
}

# ---------------------------------------------------------------- placement
# put ROW SIDE MODEL W L NETS: NETS pairs terminal names (d g s, a b, t b)
# with nets. Side I grows left of the axis and is flipped, Q grows right.
# EXTRA flip turns the terminals upside down, and AT places the device at
# that x, clear of the row's cursor, DY lower or higher in its row. NF is
# the transistor's finger count and W the width of one finger.
set devices {}
proc put {row side model w l nets {extra {}} {at {}} {dy 0} {nf 1} {more {}}} {
    global cursor devices lastkey
    set w [expr {double($w)}]; set l [expr {double($l)}]
    lassign [devdef $model $w $l $extra $nf] gen params hw hh terms shapes
    # a pair finger's gate joins a gate line of the row instead of a bus,
    # and so does the drain of a finger whose drain net is the top line's
    if {"top" in $extra || "bottom" in $extra} {
        lappend extra [dict get $nets g]
        set nets [dict remove $nets g]
    }
    if {"online" in $extra} { set nets [dict remove $nets d] }
    if {"diode" in $extra} { set nets [dict remove $nets g] }
    if {"pair" in $extra && "tie" in $extra} { set nets [dict remove $nets g] }
    if {"flip" in $extra && [string match *res* $model]} {
        set flipped {}
        foreach {t term} $terms {
            lassign $term lx ly layer dir
            lappend flipped $t [list $lx [expr {-$ly}] $layer [expr {$dir eq "up" ? "down" : "up"}]]
        }
        set terms $flipped
    }
    # every strip and gate contact of a transistor takes its terminal's net
    set bound {}
    foreach {t term} $terms {
        set n [string index $t 0]
        if {[dict exists $nets $n]} { lappend bound $t [dict get $nets $n] }
    }
    if {$at eq ""} {
        if {![info exists cursor($row,$side)]} { set cursor($row,$side) 0; set lastkey($row,$side) "" }
        set key "$gen [dict remove $params nf]"
        set gap [expr {$lastkey($row,$side) eq $key || $lastkey($row,$side) eq "" ? 0 : 2.0}]
        set at [expr {$cursor($row,$side) + $gap + $hw}]
        set cursor($row,$side) [expr {$at + $hw}]
        set lastkey($row,$side) $key
    }
    lappend devices [list $row $side $gen $params $at $hh $terms $bound $extra $dy [concat $shapes $more] $hw]
}
proc gap {row side um} { global cursor; set cursor($row,$side) [expr {$cursor($row,$side) + $um}] }

# Nets of a netlist device, mapped by the side.
proc mapnets {devs name map side} {
    set m {}
    foreach n [lindex [dict get $devs $name] 0] {
        lappend m [expr {[dict exists $map $n] ? [dict get $map $n] : "$side.$n"}]
    }
    return $m
}

# A netlist device, a transistor in islands of FINGERS fingers.
proc netdev {row side devs name map {extra {}} {fingers 0}} {
    lassign [dict get $devs $name] nets model par
    set m [mapnets $devs $name $map $side]
    set w [dict get $par w]; set l [dict get $par l]
    set nf [expr {[dict exists $par nf] ? [dict get $par nf] : 1}]
    if {!$fingers} { set fingers $nf }
    switch -glob $model {
        *fet* { set t [list d [lindex $m 0] g [lindex $m 1] s [lindex $m 2]]
                put $row $side $model [expr {double($w) / $nf}] $l $t $extra {} 0 $fingers }
        *res* { put $row $side $model $w $l [list a [lindex $m 0] b [lindex $m 1]] $extra }
    }
}
proc dummy {row side model w l {style {}}} {
    switch -glob $model {
        *fet* { put $row $side $model $w $l {d vss g vss s vss} [concat $style tie] }
        *res* { put $row $side $model $w $l {a vss b vss} }
    }
}

set core   [read_subckt circuit/bq_core.spice bq_core]
set trim   [read_subckt circuit/bq_trim.spice bq_trim]
set couple [read_subckt circuit/bq_couple.spice bq_couple]

# ---------------------------------------------------------------- core
# Nets of each core as bq_quad connects it.
set coremap(I) {d_p i_p d_n i_n s_p si_p s_n si_n kick_p kick kick_n vss vbn vbn vdd vdd vss vss}
set coremap(Q) {d_p q_p d_n q_n s_p sq_p s_n sq_n kick_p vss kick_n vss vbn vbn vdd vdd vss vss}
set trimmap(I) {s_p si_p s_n si_n trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0 en en vdd vdd vss vss}
set trimmap(Q) {s_p sq_p s_n sq_n trim4 trim4 trim3 trim3 trim2 trim2 trim1 trim1 trim0 trim0 en en vdd vdd vss vss}
set couplemap  {i_p i_p i_n i_n q_p q_p q_n q_n si_p si_p si_n si_n sq_p sq_p sq_n sq_n}

proc draw_core {side} {
    global core coremap
    set map $coremap($side)
    # pair and tails: each device in two islands of half its fingers, p n
    # n p about a common centroid, dummies at the ends
    foreach {a b extra} {xpair_p xpair_n pair xtail_p xtail_n {}} {
        lassign [dict get $core $a] nets model par
        set nf [dict get $par nf]
        set fw [expr {double([dict get $par w]) / $nf}]; set fl [dict get $par l]
        dummy nmos $side $model $fw $fl $extra
        foreach n [list $a $b $b $a] {
            set style [expr {$extra eq "" ? "" : ($n eq $a ? {pair top} : {pair bottom online})}]
            netdev nmos $side $core $n $map $style [expr {$nf / 2}]
        }
        dummy nmos $side $model $fw $fl $extra
    }
    # loads: the netlist's series segments xload_p1.. and xload_n1.., from
    # the drain, interleaved, dummies at the ends. The drain and vdd ends
    # of each chain sit at the bottom of the row, next to the pair, so that
    # the drain stub is short, and the drain end is the segment nearest the
    # axis, so that the drain bus is short too.
    set count [llength [lsearch -all -regexp [dict keys $core] {^xload_p\d+$}]]
    if {$count % 2 || $count != [llength [lsearch -all -regexp [dict keys $core] {^xload_n\d+$}]]} {
        error "bq_core: the loads need equal, even numbers of segments"
    }
    lassign [dict get $core xload_p1] nets model par
    set w [dict get $par w]; set sl [dict get $par l]
    dummy load $side $model $w $sl
    foreach n {p n} { set lower($n) [dict get $map d_$n] }
    for {set k 1} {$k <= $count} {incr k} {
        foreach n {p n} {
            lassign [dict get $core xload_$n$k] nets model par
            set ends [mapnets $core xload_$n$k $map $side]
            set at [lsearch -exact $ends $lower($n)]
            if {$at < 0} { error "bq_core: xload_$n$k does not continue the load from $lower($n)" }
            set upper [lindex $ends [expr {1 - $at}]]
            if {$k % 2} { put load $side $model [dict get $par w] [dict get $par l] [list a $upper b $lower($n)]
            } else {      put load $side $model [dict get $par w] [dict get $par l] [list a $lower($n) b $upper] }
            set lower($n) $upper
        }
    }
    foreach n {p n} {
        if {$lower($n) ne "vdd"} { error "bq_core: the load of d_$n ends on $lower($n), not vdd" }
    }
    dummy load $side $model $w $sl
}

# ---------------------------------------------------------------- bank
proc draw_bank {side} {
    global trim trimmap
    set map $trimmap($side)
    # NAND nfets
    foreach bit {0 1 2 3 4} {
        netdev nmosb $side $trim xnand_na$bit $map
        netdev nmosb $side $trim xnand_nb$bit $map
    }
    lassign [dict get $trim xnand_na0] nets model par
    dummy nmosb $side $model [dict get $par w] [dict get $par l]
    # NAND pfets, then a dummy that ties the row's well to vdd
    foreach bit {0 1 2 3 4} {
        netdev pmos $side $trim xnand_pa$bit $map
        netdev pmos $side $trim xnand_pb$bit $map
    }
    lassign [dict get $trim xnand_pb4] nets model par
    put pmos $side $model [dict get $par w] [dict get $par l] {d vdd g vdd s vdd} welltie
    draw_divider $side
    draw_switches $side
}

# ---------------------------------------------------------------- switch row
# Each bit's switch stands right under the bit's MIM columns, its gate
# contacted at the bottom. The bit's bias resistors hang below it, one
# beside each end, plate a's on the side of its columns, and their plate
# stubs rise beside the switch to the plate lines below the block. The
# strips of each plate join on a metal2 bar, plate a's at one end of the
# strips and plate b's at the other, and each bar runs out to its own
# resistor's stub. The plates thus meet only across the gates, and their
# lines leave the switch on opposite sides.
set resgap 0.3
proc switch_fingers {bit} {
    global trim
    lassign [dict get $trim xswitch$bit] nets model par
    set nf [dict get $par nf]
    return [list $model [expr {double([dict get $par w]) / $nf}] [dict get $par l] $nf]
}
proc bit_width {bit} {
    global trim resgap
    lassign [switch_fingers $bit] model w l nf
    lassign [dict get $trim xbias_a$bit] nets rmodel par
    set rw [lindex [devdef $rmodel [dict get $par w] [dict get $par l]] 2]
    return [expr {2 * ([lindex [devdef $model $w $l flip $nf] 2] + $resgap + $rw)}]
}
proc group_width {bits} {
    set width -2.0
    foreach bit $bits { set width [expr {$width + [bit_width $bit] + 2.0}] }
    return $width
}

# Plate bars of a split switch: pads and vias on every strip, and one
# metal2 bar a plate from its strips to its resistor's stub, plate a's at
# -X and plate b's at X. The odd strips carry DRAIN, the even ones SOURCE.
proc plate_bars {terms drain source x} {
    set shapes {}
    foreach {t term} $terms {
        lassign $term lx ly
        set net [expr {[string index $t 0] eq "d" ? $drain : [string index $t 0] eq "s" ? $source : ""}]
        if {$net eq ""} continue
        lappend shapes [list metal1 [expr {$lx - 0.13}] [expr {$ly - 0.16}] [expr {$lx + 0.13}] [expr {$ly + 0.16}]]
        lappend shapes [list via1 [expr {$lx - 0.13}] [expr {$ly - 0.13}] [expr {$lx + 0.13}] [expr {$ly + 0.13}]]
        lappend strips($net) $lx $ly
    }
    foreach net [list $drain $source] {
        set xs [list [expr {[string match *plate_b* $net] ? $x : -$x}]]
        foreach {lx ly} $strips($net) { lappend xs $lx; set y $ly }
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.13}]; set x2 [expr {[lindex $xs end] + 0.13}]
        # a bar must pass the other plate's pads at the far end of the strips
        foreach other [list $drain $source] {
            if {$other eq $net} continue
            foreach {lx ly} $strips($other) {
                if {$lx > $x1 && $lx < $x2 && abs($ly - $y) < 0.46} {
                    error "bank switch: the $net bar meets the $other pad at $lx"
                }
            }
        }
        lappend shapes [list metal2 $x1 [expr {$y - 0.16}] $x2 [expr {$y + 0.16}]]
    }
    return $shapes
}

proc draw_switches {side} {
    global trim trimmap bankx bankorder cursor resgap
    foreach bits $bankorder {
        set start [expr {$bankx($side,$bits) - [group_width $bits] / 2.0}]
        if {[info exists cursor(switch,$side)]} {
            set start [expr {max($start, $cursor(switch,$side) + 2.0)}]
        }
        foreach bit $bits {
            lassign [switch_fingers $bit] model w l nf
            lassign [devdef $model $w $l {flip split} $nf] gen params hw hh terms
            set centre [expr {$start + [bit_width $bit] / 2.0}]
            lassign [mapnets $trim xswitch$bit $trimmap($side) $side] drain gate source
            # an odd finger count ends in a source strip on plate a's side
            # and a drain strip on plate b's, so the plates swap there; the
            # two diffusions are then equal
            if {$nf % 2} { lassign [list $source $drain] drain source }
            set bars [plate_bars $terms $drain $source [expr {$hw + $resgap}]]
            put switch $side $model $w $l [list g $gate] {flip split} $centre 0 $nf $bars
            foreach name [list xbias_a$bit xbias_b$bit] x [list -1 1] {
                lassign [dict get $trim $name] nets rmodel par
                set m [mapnets $trim $name $trimmap($side) $side]
                put switch $side $rmodel [dict get $par w] [dict get $par l] [list a [lindex $m 0] b [lindex $m 1]] \
                    flip [expr {$centre + $x * ($hw + $resgap)}] [expr {-2 * $hh - 1.0}]
            }
            set cursor(switch,$side) [expr {$start + [bit_width $bit]}]
            set start [expr {$cursor(switch,$side) + 2.0}]
        }
    }
}

# Plate-bias divider: its units, in the netlist's order, at the end of the
# resistor row, kept apart so that it can be redrawn alone. Its transistors
# (the head and foot switches, the rest diodes and the inverter for the
# head) follow at the ends of the pfet and nfet rows in the order below.
# A diode ties its gate to its drain in place and takes no gate stub. The
# head and the rest diode stand flipped, their strips up, so that en_b
# keeps to the buses below the pfet row and divider_top to those above.
set divider_fets {
    xdivider_head   flip
    xrest_diode     flip
    xinverter_p     {}
    xdivider_switch {}
    xrest_stack_*   {}
    xinverter_n     {}
}
proc draw_divider {side} {
    global trim trimmap cursor divider_fets
    if {[info exists cursor(res,$side)]} { gap res $side 2.0 }
    foreach name [lsort -dictionary [dict keys $trim xdivider*]] {
        if {![string match *fet* [lindex [dict get $trim $name] 1]]} {
            netdev res $side $trim $name $trimmap($side)
        }
    }
    foreach {pattern style} $divider_fets {
        foreach name [lsort -dictionary [dict keys $trim $pattern]] {
            lassign [dict get $trim $name] nets model
            set extra $style
            if {[lindex $nets 0] eq [lindex $nets 1]} { lappend extra diode }
            netdev [expr {[string match *pfet* $model] ? "pmos" : "nmosb"}] $side $trim $name $trimmap($side) $extra
        }
    }
}

# ---------------------------------------------------------------- MIM block
# A column is {strap SEGMENTS}: the top-plate net and, from the bottom up,
# runs of units {net count dir} on one bottom-plate net. A run with dir up
# leaves the block at its top on the pad line; runs with dir down leave at
# its bottom, the lowest on the pad line and the others on bypass tracks
# beside it.

# A bypass track stands 1.5 um from the pad line, against 0.75 um at the
# least, to halve its coupling to the run it passes. Columns hold one
# bypass at most.
proc column_width {segments} {
    global colpitch
    return [expr {$colpitch + ([llength [lsearch -all -index 2 $segments down]] > 1 ? 0.15 : 0)}]
}
proc unitsof {devs pattern} {
    return [lsort -dictionary [dict keys $devs $pattern]]
}
proc draw_block {side} {
    global core coremap trim trimmap couple couplemap devices colpitch rowpitch blockhh blocklines bankx bankorder mim
    # coupling paths on the axis, the path that quadrature pairs with the
    # other side's innermost path innermost
    set paths [expr {$side eq "I" ? {xcrossed_p xcrossed_n} : {xdirect_p xdirect_n}}]
    set columns {}
    set count 0
    foreach path $paths {
        set names [unitsof $couple ${path}*]
        set count [expr {max($count, [llength $names])}]
        lassign [mapnets $couple [lindex $names 0] $couplemap $side] top bottom
        lappend columns [list $top [list [list $bottom [llength $names] up]]]
    }
    set rows [expr {max(8, $count)}]
    set columns [linsert $columns end [list vss [list [list vss $rows down]]]]
    # bank: each group's s_p columns and then its s_n columns, so that both
    # plates of a bit leave the block side by side above the bit's switch.
    # Runs that do not fill a column are packed two to a column at most:
    # the kick unit under the largest run (a plate beside the kick line takes
    # about 1 fF from it) and the two smallest runs together, the LSB at the
    # bottom. Timing units fill the free tops. The kick's group is drawn
    # nearest the axis.
    foreach pn {p n} {
        set node($pn) [lindex [mapnets $core xkick_$pn $coremap($side) $side] 0]
        set kick($pn) [lindex [mapnets $core xkick_$pn $coremap($side) $side] 1]
        set timing($pn) 0
        foreach name [unitsof $core xtime_*] {
            lassign [mapnets $core $name $coremap($side) $side] top bottom
            if {$top eq $node($pn)} { incr timing($pn); set other($pn) $bottom }
        }
        set partial {}
        for {set bit 4} {$bit >= 0} {incr bit -1} {
            set names [unitsof $trim xcap_${pn}${bit}_*]
            set plate [lindex [mapnets $trim [lindex $names 0] $trimmap($side) $side] 1]
            set count [llength $names]
            set half($pn,$bit) {}
            while {$count >= $rows} { lappend half($pn,$bit) [list [list $plate $rows down]]; incr count -$rows }
            if {$count} { lappend partial [list $bit $plate $count] }
        }
        set partial [lsort -integer -decreasing -index 2 $partial]
        set cols {}
        lassign [lindex $partial end-1] upper; lassign [lindex $partial end] lower
        foreach run $partial {
            lassign $run bit plate count
            if {$bit == $lower && $count + [lindex $partial end-1 2] <= $rows} continue
            set segments [list [list $plate $count down]]
            set bits $bit
            if {$run eq [lindex $partial 0] && $count < $rows} {
                set segments [linsert $segments 0 [list $kick($pn) 1 down]]
                set kickbit $bit
            }
            if {$bit == $upper && [lindex $partial end 2] + $count <= $rows} {
                set segments [linsert $segments 0 [list [lindex $partial end 1] [lindex $partial end 2] down]]
                set bits [list $lower $upper]
            }
            lappend cols [list $bits $segments]
        }
        foreach col $cols {
            lassign $col bits segments
            set used 0
            foreach segment $segments { incr used [lindex $segment 1] }
            set free [expr {min($rows - $used, $timing($pn))}]
            if {$free} { lappend segments [list $other($pn) $free up]; incr timing($pn) -$free }
            lappend half($pn,$bits) $segments
        }
        if {$timing($pn)} { lappend half($pn,[lindex $cols end 0]) [list [list $other($pn) $timing($pn) up]] }
    }
    set bankorder {}
    foreach key [lsort -dictionary [array names half p,*]] {
        set bits [string range $key 2 end]
        if {[llength $half($key)]} { lappend bankorder $bits }
    }
    set bankorder [concat [lsearch -all -inline $bankorder $kickbit] [lsearch -all -inline -not $bankorder $kickbit]]
    foreach bits $bankorder {
        set group {}
        foreach pn {p n} { foreach segments $half($pn,$bits) { lappend group [list $node($pn) $segments] } }
        set width 0
        foreach column $group { set width [expr {$width + [column_width [lindex $column 1]]}] }
        set spare [expr {max(0.0, [group_width $bits] + 2.0 - $width) / 2.0}]
        lappend columns [list gap $spare] [list mark $bits [expr {$width / 2.0}]]
        set columns [concat $columns $group [list [list gap $spare]]]
    }
    lappend columns [list vss [list [list vss $rows down]]]

    # geometry: columns outward from the axis, rows from the bottom
    set hh [expr {$rows * $rowpitch / 2.0 + 0.3}]
    set blockhh $hh
    set terms {}; set nets {}; set n 0
    set x 0
    lassign [devdef sky130_fd_pr__cap_mim_m3_1 2.75 2.75] gen params
    foreach column $columns {
        lassign $column strap segments
        if {$strap eq "gap"} { set x [expr {$x + $segments}]; continue }
        if {$strap eq "mark"} { set bankx($side,$segments) [expr {$x + [lindex $column 2]}]; continue }
        set uc [expr {$x + 2.455}]
        set x [expr {$x + [column_width $segments]}]
        set ylow ""; set row 0; set track 0
        set used 0
        foreach segment $segments { incr used [lindex $segment 1] }
        foreach segment $segments {
            lassign $segment net count dir
            # up runs sit at the top of the column
            if {$dir eq "up"} { set row [expr {$rows - $count}] }
            set ys {}
            for {set i 0} {$i < $count} {incr i} {
                set dy [expr {-$rows * $rowpitch / 2.0 + ($row + 0.5) * $rowpitch}]
                lappend devices [list block $side $gen $params $uc 0 {} {} {} $dy]
                lappend ys $dy
                incr row
            }
            if {$ylow eq ""} { set ylow [lindex $ys 0] }
            set y1 [expr {[lindex $ys 0] - $mim(pad_end)}]; set y2 [expr {[lindex $ys end] + $mim(pad_end)}]
            set px [expr {$uc + $mim(bottom_x)}]
            set p1 [expr {$px - $mim(pad_half)}]; set p2 [expr {$px + $mim(pad_half)}]
            if {$dir eq "up"} {
                lappend blocklines [list $side metal4 $p1 $y1 $p2 $hh]
                set lx $px
            } elseif {$track == 0} {
                lappend blocklines [list $side metal4 $p1 -$hh $p2 $y2]
                set lx $px
            } else {
                set lx [expr {$px + 1.5 * $track}]
                set y0 [lindex $ys 0]
                lappend blocklines [list $side metal4 $p1 $y1 $p2 $y2]
                lappend blocklines [list $side metal4 $px [expr {$y0 - 0.2}] [expr {$lx + 0.15}] [expr {$y0 + 0.2}]]
                lappend blocklines [list $side metal4 [expr {$lx - 0.15}] -$hh [expr {$lx + 0.15}] [expr {$y0 + 0.2}]]
            }
            if {$dir eq "down"} { incr track }
            lappend terms t$n [list $lx [expr {$dir eq "up" ? $hh : -$hh}] m4 $dir]
            lappend nets t$n $net
            incr n
        }
        # the strap: dummy columns tie theirs to vss below the block
        set sx [expr {$uc + $mim(top_x)}]
        set sdir [expr {$strap eq "vss" ? "down" : "up"}]
        lappend blocklines [list $side metal4 [expr {$sx - $mim(strap_half)}] \
            [expr {$sdir eq "up" ? $ylow - $mim(strap_end) : -$hh}] [expr {$sx + $mim(strap_half)}] \
            [expr {$sdir eq "up" ? $hh : $ylow + ($used - 1) * $rowpitch + $mim(strap_end)}]]
        lappend terms t$n [list $sx [expr {$sdir eq "up" ? $hh : -$hh}] m4 $sdir]
        lappend nets t$n $strap
        incr n
    }
    lappend devices [list block $side "" {} 0 $hh $terms $nets {} 0]
}

set blocklines {}
foreach side {I Q} { draw_core $side; draw_block $side; draw_bank $side }

# ---------------------------------------------------------------- buses
set rowstack {pmos res nmosb switch block nmos load}
set spinew 0
# world x of a device's local point
proc wx {side uc lx} { return [expr {($side eq "I" ? -1 : 1) * ($uc + $lx)}] }

# The switch row's plate terminals land on the plate lines under the block.
proc busrow {row dir} { return [expr {"$row,$dir" eq "switch,up" ? "block,down" : "$row,$dir"}] }
# bus demand per row and direction: net -> {xmin xmax}
proc measure_spans {} {
    global devices span netbuses
    array unset span
    set netbuses {}
    foreach d $devices {
        lassign $d row side gen params uc hh terms nets extra
        foreach {t net} $nets {
            lassign [dict get $terms $t] lx ly layer dir
            set x [wx $side $uc $lx]
            set k "[busrow $row $dir],$net"
            if {[info exists span($k)]} {
                lassign $span($k) a b
                set span($k) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            } else { set span($k) [list $x $x] }
            dict lappend netbuses $net $k
        }
    }
}
measure_spans
proc mirrornet {net} {
    set m [string map {i_p q_p i_n q_n si_p sq_p si_n sq_n q_p i_p q_n i_n sq_p si_p sq_n si_n} $net]
    if {[regexp {^([IQ])\.(.*)$} $net -> sd rest]} { set m "[expr {$sd eq "I" ? "Q" : "I"}].$rest" }
    return $m
}
proc quiet {net} { return [regexp {^s?[iq]_[pn]$} $net] }
# nets whose buses keep their neighbouring tracks clear: the quiet ones
# and the bank plates, whose wire does not follow the MIM
proc kept {net} { return [expr {[quiet $net] || [regexp {\.plate_[ab]\d+$} $net]}] }
# nets with more than one bus get a spine on the axis
set spines {}
dict for {net ks} $netbuses {
    if {[llength [lsort -unique $ks]] > 1} { lappend spines $net }
}
# spines of nets common to both sides in the middle, each net of core I's
# side and its mirror net at equal distances left and right
set spines [lsort $spines]
set shared {}; set pairs {}; set others {}
foreach net $spines {
    set m [mirrornet $net]
    if {$m eq $net} { lappend shared $net
    } elseif {[lsearch $spines $m] >= 0} {
        if {[regexp {^(I\.|i_|si_)} $net]} { lappend pairs $net }
    } else { lappend others $net }
}
set ns [llength $shared]
set i 0
foreach net $shared { set spinex($net) [expr {(-$ns / 2.0 + $i + 0.5) * $pitch}]; incr i }
# drains and timing nodes take three pitches, so that no other spine runs
# beside them closer than two
set x [expr {$ns / 2.0 * $pitch}]
set i 0
foreach net [concat $pairs $others] {
    set slot [expr {[quiet $net] ? 3 * $pitch : $pitch}]
    set spinex($net) [expr {-($x + $slot / 2.0)}]
    if {$i < [llength $pairs]} { set spinex([mirrornet $net]) [expr {$x + $slot / 2.0}] }
    set x [expr {$x + $slot}]
    incr i
}
set half $x
# move every device out by the spine column
set off [expr {$half + 2.0}]
set moved {}
foreach d $devices { lset d 4 [expr {[lindex $d 4] + $off}]; lappend moved $d }
set devices $moved
foreach d $devices { if {[lindex $d 0] eq "block" && [lindex $d 2] eq ""} { set blockuc([lindex $d 1]) [lindex $d 4] } }
measure_spans
foreach k [array names span] {
    set net [lindex [split $k ,] 2]
    if {[info exists spinex($net)]} {
        lassign $span($k) a b
        set span($k) [list [expr {min($a, $spinex($net))}] [expr {max($b, $spinex($net))}]]
    }
}
# pack the buses of each row side into tracks; a bus of core I's side and
# its mirror bus of core Q's side take the same track, so that the routes
# are mirror images too
proc fits {occ a b} {
    foreach iv $occ { lassign $iv c d; if {$a < $d + 1.5 && $c < $b + 1.5} { return 0 } }
    return 1
}
foreach row $rowstack { foreach dir {up down} {
    set items {}
    foreach k [array names span "$row,$dir,*"] {
        lappend items [list $k {*}$span($k) [expr {![kept [lindex [split $k ,] 2]]}]] }
    # drains, timing nodes and plates take the tracks nearest the row, so
    # that their stubs are short and no other stub runs beside them
    set occ {}
    foreach it [lsort -integer -index 3 [lsort -real -index 1 $items]] {
        lassign $it k a b
        if {[info exists track($k)]} continue
        set group [list [list $k $a $b]]
        set mk "$row,$dir,[mirrornet [lindex [split $k ,] 2]]"
        if {$mk ne $k && [info exists span($mk)] && ![info exists track($mk)]
            && [fits [list [list $a $b]] {*}$span($mk)]} {
            lappend group [list $mk {*}$span($mk)]
        }
        # a drain, timing-node or plate bus keeps the tracks on either side
        # of it clear over its length; a plate may take the track nearest
        # the block, whose edge holds plates and straps only
        set net [lindex [split $k ,] 2]
        set wide [kept $net]
        set first [quiet $net]
        for {set t $first} {1} {incr t} {
            while {[llength $occ] <= $t + $wide} { lappend occ {} }
            set ok 1
            foreach g $group { lassign $g gk ga gb
                for {set n [expr {max(0, $t - $wide)}]} {$n <= $t + $wide} {incr n} {
                    if {![fits [lindex $occ $n] $ga $gb]} { set ok 0 } } }
            if {$ok} break
        }
        foreach g $group {
            lassign $g gk ga gb
            set track($gk) $t
            for {set n [expr {max(0, $t - $wide)}]} {$n <= $t + $wide} {incr n} {
                lset occ $n [concat [lindex $occ $n] [list [list $ga $gb]]] }
        }
    }
    set ntracks($row,$dir) [llength $occ]
}}
# stack the rows
set y 0
foreach row $rowstack {
    set hh 0
    foreach d $devices { if {[lindex $d 0] eq $row} { set hh [expr {max($hh, [lindex $d 5])}] } }
    set y [expr {$y + 1.0 + $ntracks($row,down) * $pitch + $hh}]
    set rowy($row) $y
    set rowhh($row) $hh
    set y [expr {$y + $hh + 1.0 + $ntracks($row,up) * $pitch}]
}
proc busy {row dir t} {
    global rowy rowhh pitch
    if {$dir eq "up"} { return [expr {$rowy($row) + $rowhh($row) + 0.5 + ($t + 0.5) * $pitch}] }
    return [expr {$rowy($row) - $rowhh($row) - 0.5 - ($t + 0.5) * $pitch}]
}

# ---------------------------------------------------------------- drawing
cellname create bq_quad
load bq_quad
box values 0 0 0 0
foreach d $devices {
    lassign $d row side gen params uc hh terms nets extra dy shapes
    set x [wx $side $uc 0]; set y [expr {$rowy($row) + $dy}]
    # the switch row hangs from its top edge
    if {$row eq "switch"} { set y [expr {$rowy($row) + $rowhh($row) - $hh + $dy}] }
    if {$gen ne ""} {
        set cell [celldef $gen $params]
        box values [u $x] [u $y] [u $x] [u $y]
        if {$side eq "I"} { getcell $cell h child 0 0 parent [u $x] [u $y]
        } else {            getcell $cell child 0 0 parent [u $x] [u $y] }
    }
    foreach shape $shapes {
        lassign $shape layer x1 y1 x2 y2
        rect $layer [wx $side $uc $x1] [expr {$y + $y1}] [wx $side $uc $x2] [expr {$y + $y2}]
    }
    # stubs
    foreach {t net} $nets {
        lassign [dict get $terms $t] lx ly layer dir
        set sx [wx $side $uc $lx]; set sy [expr {$y + $ly}]
        set by [busy {*}[split [busrow $row $dir] ,] $track([busrow $row $dir],$net)]
        # stubs run past both of their vias, for the enclosures
        set e [expr {$by > $sy ? 0.16 : -0.16}]
        if {$layer eq "m1"} {
            if {[string match g* $t]} {
                rect mcon [expr {$sx - 0.085}] [expr {$sy - 0.085}] [expr {$sx + 0.085}] [expr {$sy + 0.085}]
                rect metal1 [expr {$sx - 0.25}] [expr {$sy - 0.13}] [expr {$sx + 0.25}] [expr {$sy + 0.13}]
            } else {
                rect metal1 [expr {$sx - 0.13}] [expr {$sy - 0.16}] [expr {$sx + 0.13}] [expr {$sy + 0.16}]
            }
            rect metal2 [expr {$sx - 0.13}] [expr {$sy - $e}] [expr {$sx + 0.13}] [expr {$by + $e}]
            rect metal2 [expr {$sx - 0.16}] [expr {$by - 0.21}] [expr {$sx + 0.16}] [expr {$by + 0.21}]
            rect via1 [expr {$sx - 0.13}] [expr {$sy - 0.13}] [expr {$sx + 0.13}] [expr {$sy + 0.13}]
            rect via2 [expr {$sx - 0.16}] [expr {$by - 0.16}] [expr {$sx + 0.16}] [expr {$by + 0.16}]
        } else {
            rect metal4 [expr {$sx - 0.2}] $sy [expr {$sx + 0.2}] [expr {$by + 2 * $e}]
            rect via3 [expr {$sx - 0.16}] [expr {$by - 0.16}] [expr {$sx + 0.16}] [expr {$by + 0.16}]
        }
    }
    # source and drain of a dummy on one bus: bridge their via pads
    if {[dict exists $nets s0] && [dict get $nets s0] eq [dict get $nets d1] && "pair" ni $extra} {
        set by [busy $row down $track($row,down,[dict get $nets s0])]
        set sdx [lindex [dict get $terms d1] 0]
        rect metal2 [wx $side $uc -$sdx] [expr {$by - 0.21}] [wx $side $uc $sdx] [expr {$by + 0.21}]
    }
    # a dummy nfet ties its source strip to its guard ring, in li
    if {"tie" in $extra} {
        set l [dict get $params l]
        rect locali [wx $side $uc [expr {-$l / 2.0 - 0.145}]] [expr {$y - 0.1}] \
            [wx $side $uc [expr {-$l / 2.0 - 0.715}]] [expr {$y + 0.1}]
    }
    # a pair dummy ties its gate to the top side of its guard ring, in li,
    # to keep the gate lines clear
    if {"tie" in $extra && "pair" in $extra} {
        set gy [lindex [dict get $terms g0] 1]
        rect locali [wx $side $uc -0.085] [expr {$y + $gy}] [wx $side $uc 0.085] [expr {$y + $hh - 0.1}]
    }
    # the well tie: the outer ring side of the last pfet, to its source strip
    if {"welltie" in $extra} {
        set l [dict get $params l]
        rect locali [wx $side $uc [expr {$l / 2.0 + 0.145}]] [expr {$y - 0.1}] \
            [wx $side $uc [expr {$l / 2.0 + 0.715}]] [expr {$y + 0.1}]
    }
}
# gate lines of the pair rows
foreach d $devices {
    lassign $d row side gen params uc hh terms nets extra
    if {"pair" ni $extra || $gen eq ""} continue
    set pos [lsearch -inline {top bottom} [lindex $extra 1]]
    foreach {t term} $terms {
        lassign $term lx ly
        set x [wx $side $uc $lx]
        if {[string match g* $t] && $pos ne ""} { lappend gates($side,$pos) $x [lindex $extra end]; set gatey $ly }
        if {[string match d* $t] && "online" in $extra} { lappend drainpads($side) $x [expr {$rowy($row) + $ly}] }
    }
}
foreach key [array names gates] {
    lassign [split $key ,] side pos
    set gy [expr {$rowy(nmos) + ($pos eq "top" ? 1 : -1) * abs($gatey)}]
    set xs {}
    foreach {x net} $gates($key) {
        rect mcon [expr {$x - 0.085}] [expr {$gy - 0.085}] [expr {$x + 0.085}] [expr {$gy + 0.085}]
        lappend xs $x
    }
    # the top line also joins the drains of its own net, which take no
    # stub; each line runs to its net's spine on the axis
    if {$pos eq "top"} {
        foreach {x y} $drainpads($side) {
            rect metal1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $gy
            lappend xs $x
        }
    }
    set x $spinex($net)
    rect via1 [expr {$x - 0.13}] [expr {$gy - 0.13}] [expr {$x + 0.13}] [expr {$gy + 0.13}]
    rect metal1 [expr {$x - 0.13}] [expr {$gy - 0.16}] [expr {$x + 0.13}] [expr {$gy + 0.16}]
    lappend xs [expr {$x + ($x > 0 ? 0.1 : -0.1)}]
    set xs [lsort -real $xs]
    rect metal1 [expr {[lindex $xs 0] - 0.25}] [expr {$gy - 0.13}] [expr {[lindex $xs end] + 0.25}] [expr {$gy + 0.13}]
}

# one well along each side's pfet row, 2 um high on its centre line, so
# that the one well tie also holds the pfets beyond the gaps that the row
# leaves between devices of different sizes
foreach side {I Q} {
    set xs {}
    foreach d $devices {
        lassign $d row dside gen params uc hh terms nets extra dy shapes hw
        if {$row eq "pmos" && $dside eq $side} { lappend xs [wx $side $uc -$hw] [wx $side $uc $hw] }
    }
    set xs [lsort -real $xs]
    rect nwell [lindex $xs 0] [expr {$rowy(pmos) - 1.0}] [lindex $xs end] [expr {$rowy(pmos) + 1.0}]
}

# lines of the MIM blocks
foreach line $blocklines {
    lassign $line side layer x1 y1 x2 y2
    rect $layer [wx $side $blockuc($side) $x1] [expr {$rowy(block) + $y1}] \
        [wx $side $blockuc($side) $x2] [expr {$rowy(block) + $y2}]
}
# buses and spines
foreach k [array names span] {
    lassign [split $k ,] row dir net
    lassign $span($k) a b
    set by [busy $row $dir $track($k)]
    set h [expr {$busw / 2.0}]
    if {$b - $a < 0.6} { set a [expr {($a + $b) / 2.0 - 0.3}]; set b [expr {$a + 0.6}] }
    rect metal3 [expr {$a - 0.3}] [expr {$by - $h}] [expr {$b + 0.3}] [expr {$by + $h}]
    lappend busat($net) $by
    if {![info exists labelat($net)]} { set labelat($net) [list $a $by] }
}
foreach net $spines {
    set x $spinex($net)
    set ys [lsort -real $busat($net)]
    rect metal2 [expr {$x - 0.15}] [expr {[lindex $ys 0] - 0.3}] [expr {$x + 0.15}] [expr {[lindex $ys end] + 0.3}]
    foreach by $ys {
        rect via2 [expr {$x - 0.16}] [expr {$by - 0.16}] [expr {$x + 0.16}] [expr {$by + 0.16}]
    }
}
# port labels on their buses
foreach net {i_p i_n q_p q_n kick trim4 trim3 trim2 trim1 trim0 en vbn vdd vss} {
    lassign $labelat($net) x by
    box values [u $x] [u [expr {$by - 0.1}]] [u [expr {$x + 0.2}]] [u [expr {$by + 0.1}]]
    label $net c metal3
}

foreach row $rowstack { puts "row $row y [format %.2f $rowy($row)] tracks down $ntracks($row,down) up $ntracks($row,up)" }
set same 0; set differ {}
foreach k [array names track] {
    lassign [split $k ,] row dir net
    set mk "$row,$dir,[mirrornet $net]"
    if {$mk eq $k || ![info exists track($mk)]} continue
    if {$track($mk) == $track($k)} { incr same } else { lappend differ $k }
}
puts "mirror buses on equal tracks: $same, on others: [llength $differ] $differ"
select top cell
puts "bq_quad: [llength $devices] devices, bbox [box values] (internal units, 200/um)"
file mkdir build/layout
gds write build/layout/bq_quad.gds
quit -noprompt
