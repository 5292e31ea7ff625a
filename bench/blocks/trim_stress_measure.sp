* ------------------------------------------------------------------------
* trim_stress_measure.sp     Worst trim switch voltages, codes 31 and 0
* ------------------------------------------------------------------------
* The including deck sets the code parameter and provides v(trim0) to
* v(trim4) and the inner nodes of xdut.xquad.xtrim_i and xtrim_q.

.control
set num_threads=1

* Code 31 holds every switch on, code 0 every switch off. The source of a
* switch is whichever plate is lower at that instant. A missing vector
* leaves its switch uncounted, and the figures are printed only when all
* ten switches were read at both codes.
* Each run starts disabled (operating point with en low, every bank node
* at the rest level) and runs 200 ns past the disable edge at 200 ns. The
* bank's highest nodes peak within 2 ns of either edge, and after the
* disable edge the plates creep from their enabled levels toward the rest
* level over microseconds.
* The highest bank node is taken over the divider from its head switch to
* its foot, the rest stack, both rails, the NAND outputs and their inner
* nodes and every plate, through the whole run. It is printed only when
* all 34 nodes of both banks were read at both codes.
let on_vgs_max = -10
let off_margin = 10
let plate_max  = -10
let plate_min  = 10
let measured   = 0
let node_max   = -10
let nodes_read = 0

foreach run_code 31 0
    alterparam code = $run_code
    reset
    tran 5p 400n 0 10p

    foreach core i q
        foreach bit 4 3 2 1 0
            let measured = measured + (length(v(trim{$bit})) gt 0) * (length(v(xdut.xquad.xtrim_{$core}.plate_a{$bit})) gt 0) * (length(v(xdut.xquad.xtrim_{$core}.plate_b{$bit})) gt 0)
            let gate   = v(trim{$bit})
            let side_a = v(xdut.xquad.xtrim_{$core}.plate_a{$bit})
            let side_b = v(xdut.xquad.xtrim_{$core}.plate_b{$bit})
            let source = (side_a + side_b - abs(side_a - side_b))/2
            let upper  = (side_a + side_b + abs(side_a - side_b))/2
            let vgs_peak   = vecmax(gate - source)
            let margin_low = vecmin(source - gate)
            let upper_peak = vecmax(upper)
            let source_low = vecmin(source)
            if $run_code = 31
                if vgs_peak gt on_vgs_max
                    let on_vgs_max = vgs_peak
                end
            else
                if margin_low lt off_margin
                    let off_margin = margin_low
                end
            end
            if upper_peak gt plate_max
                let plate_max = upper_peak
            end
            if source_low lt plate_min
                let plate_min = source_low
            end
        end

        * divider, rest stack and rails
        foreach node divider_top divider_0 divider_1 divider_2 divider_3 bias_hi divider_5 divider_6 divider_7 divider_8 bias_lo divider_10 divider_foot rest_1
            let nodes_read = nodes_read + (length(v(xdut.xquad.xtrim_{$core}.{$node})) gt 0)
            let node_peak  = vecmax(v(xdut.xquad.xtrim_{$core}.{$node}))
            if node_peak gt node_max
                let node_max = node_peak
            end
        end

        * NAND outputs, their inner nodes and the plates
        foreach bit 4 3 2 1 0
            foreach node complement nand_mid plate_a plate_b
                let nodes_read = nodes_read + (length(v(xdut.xquad.xtrim_{$core}.{$node}{$bit})) gt 0)
                let node_peak  = vecmax(v(xdut.xquad.xtrim_{$core}.{$node}{$bit}))
                if node_peak gt node_max
                    let node_max = node_peak
                end
            end
        end
    end
end

if measured = 20
    echo "on_vgs_max_v = $&on_vgs_max"
    echo "off_margin_v = $&off_margin"
    echo "plate_max_v = $&plate_max"
    echo "plate_min_v = $&plate_min"
else
    echo "trim_stress: $&measured of 20 switch readings found, no figures"
end
if nodes_read = 136
    echo "bank_node_max_v = $&node_max"
else
    echo "trim_stress: $&nodes_read of 136 bank node readings found, no bank figure"
end
.endc
