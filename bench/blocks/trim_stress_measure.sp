* ------------------------------------------------------------------------
* trim_stress_measure.sp     Worst trim switch voltages, codes 31 and 0
* ------------------------------------------------------------------------
* The including deck sets the code parameter and provides v(trim0) to
* v(trim4) and the inner plates of xdut.xquad.xtrim_i and xtrim_q.

.control
set num_threads=1

* Code 31 holds every switch on, code 0 every switch off. The source of a
* switch is whichever plate is lower at that instant. A missing vector
* leaves its switch uncounted, and the figures are printed only when all
* ten switches were read at both codes.
* Each run starts disabled (operating point with en low) and runs 200 ns
* past the disable edge at 200 ns. With the divider gated by en the plates
* rest at vdd, which they reach within 50 ns of that edge (tt, 1.9 V:
* lowest plate 1.8997 V at 250 ns, 1.9000 V from 300 ns).
let on_vgs_max = -10
let off_margin = 10
let plate_max  = -10
let plate_min  = 10
let measured   = 0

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
.endc
