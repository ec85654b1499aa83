namespace eval phase_balance {
    # xschem/phase_balance.sch: total w, l and fingers (or copies) of each device,
    # w and l of each resistor and capacitor
    variable size {
        bias_diode {8.0 2.0 1}
        bias_sink {4.0 6.0 1}
        wait_source {0.4 40.0 1}
        wait_sink {1.0 2.0 1}
        wait_cap {14.0 14.0}
        inverter_p {0.5 0.13 1}
        inverter_n {0.5 0.13 1}
        int_tail {0.8 10.0 1}
        int_pair {2.0 8.0 1}
        prop_tail {1.0 2.0 1}
        prop_pair {2.0 2.0 1}
        prop_res {0.5 192.0}
        prop_diode {5.0 1.0 1}
        int_cap {25.8 25.8}
        reset {0.5 0.13 1}
        cm_tail {1.8 10.0 1}
        cm_pair {2.0 4.0 1}
        cm_diode {1.0 12.0 1}
        cm_sink {1.0 12.0 1}
        out_tail {4.0 2.0 1}
        out_pair {2.0 1.0 1}
        out_res {0.5 12.0}
        upper_res {0.5 288.0}
        lower_res {0.5 96.0}
        divider_cap {10.0 10.0}
        filter_res {0.5 385.0}
        filter_cap {8.2 8.2}
    }
    # long resistors are cut into equal straight segments of about this length, in um
    variable segment 48.0
}

# {name model size strips gates}, with the finger width taken from the size
proc phase_balance::device {args} {
    variable size
    return [lay::device $size {*}$args]
}

proc phase_balance::resistor {name key a b} {
    variable size
    variable segment
    lassign [dict get $size $key] w l
    # segments of unequal length, placed side by side, break the salicide block spacing
    set units [expr {round($l / 0.005)}]
    set count [expr {max(1, int(round($l / $segment)))}]
    while {$units % $count} {incr count}
    return [list $name $w $l $count $a $b]
}

proc phase_balance::capacitor {name key top bottom} {
    variable size
    return [list $name {*}[dict get $size $key] $top $bottom]
}

proc phase_balance::draw {} {
    set d phase_balance::device
    set r phase_balance::resistor
    set c phase_balance::capacitor
    lay::block phase_balance {vdd vss dp dn starp starn intp intn bcm nbias en} [list \
        [list \
            [list n vss [list \
                [$d xm24 n cm_diode {bcm vss} {bcm}] \
                [$d xm25 n cm_sink {hold vss} {bcm}] \
                [$d xm19 n prop_diode {qc vss} {qc}] \
                [$d xm2 n bias_sink {pbias vss} {nbias}] \
                [$d xm4 n wait_sink {waiting vss} {nbias}] \
                [$d xm33 n inverter_n {waitingb vss} {waiting}] \
                [$d xm35 n inverter_n {reset vss} {waitingb}] \
                [$d xm20 n reset {hold q1} {reset}] \
            ]] \
            [list c vss [list \
                [$c xc2 filter_cap dpf vss] \
                [$c xc5 filter_cap dnf vss] \
                [$c xc3 filter_cap starp vss] \
                [$c xc6 filter_cap starn vss] \
            ]] \
        ] \
        [list \
            [list p vdd [list \
                [$d xm3 p wait_source {waiting vdd} {vss}] \
                [$d xm5 p int_tail {taila vdd} {pbias}] \
                [$d xm8 p int_tail {tailb vdd} {pbias}] \
                [$d xm21 p cm_tail {tailc vdd} {pbias}] \
            ]] \
        ] \
        [list \
            [list p vdd [list \
                [$d xm6 p int_pair {hold taila} {dpf}] \
                [$d xm7 p int_pair {vss taila} {starp}] \
                [$d xm9 p int_pair {hold tailb} {starn}] \
                [$d xm10 p int_pair {vss tailb} {dnf}] \
                [$d xm22 p cm_pair {vss tailc} {hold}] \
                [$d xm23 p cm_pair {bcm tailc} {q2}] \
                [$d xm1 p bias_diode {pbias vdd} {pbias}] \
                [$d xm13 p prop_tail {tailp vdd} {pbias}] \
                [$d xm14 p prop_pair {q1 tailp} {dpf}] \
                [$d xm15 p prop_pair {q2 tailp} {starp}] \
                [$d xm16 p prop_tail {tailn vdd} {pbias}] \
                [$d xm17 p prop_pair {q1 tailn} {starn}] \
                [$d xm18 p prop_pair {q2 tailn} {dnf}] \
                [$d xm26 p out_tail {outa vdd} {pbias}] \
                [$d xm27 p out_pair {intn outa} {hold}] \
                [$d xm28 p out_tail {outb vdd} {pbias}] \
                [$d xm29 p out_pair {intp outb} {q2}] \
                [$d xm32 p inverter_p {waitingb vdd} {waiting}] \
                [$d xm34 p inverter_p {reset vdd} {waitingb}] \
            ]] \
        ] \
        [list \
            [list rr vss [list \
                [$r xr1 upper_res dp dpd] \
                [$r xr5 upper_res dn dnd] \
            ]] \
            [list rr vss [list \
                [$r xr2 lower_res dpd vss] \
                [$r xr6 lower_res dnd vss] \
            ]] \
            [list rr vss [list \
                [$r xr3 filter_res dpd dpf] \
                [$r xr7 filter_res dnd dnf] \
            ]] \
            [list rr vss [list \
                [$r xr4 filter_res dpd starp] \
                [$r xr8 filter_res dnd starn] \
            ]] \
            [list rr vss [list \
                [$r xr9 prop_res q1 qc] \
                [$r xr10 prop_res q2 qc] \
            ]] \
            [list r vss [list \
                [$r xr11 out_res outa outb] \
            ]] \
            [list c vss [list \
                [$c xc7 int_cap hold q1] \
                [$c xc8 wait_cap vdd waiting] \
                [$c xc1 divider_cap dpd vss] \
                [$c xc4 divider_cap dnd vss] \
            ]] \
        ] \
    ] {vdd vss}
}
