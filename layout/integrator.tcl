namespace eval integrator {
    # xschem/integrator.sch: total w, l and fingers of each device
    variable size {
        pair {12.0 0.5 4}
        load {11.2 10.0 1}
        tail {24.0 1.0 12}
        bias_sink {1.0 1.0 1}
        bias_diode {6.0 1.0 3}
        bias_off {0.5 0.13 1}
        load_source {4.8 1.0 2}
        load_diode {9.6 10.0 1}
        cm_tail {7.2 1.0 3}
        cm_sense {12.0 1.0 2}
        cm_ref {4.0 1.0 1}
        cm_diode {8.0 8.0 1}
        cm_sink {8.0 8.0 1}
        lp_tail {0.9 6.0 1}
        lp_pair {2.0 1.0 1}
        lp_res {0.5 192.0}
        lp_cap {7.0 7.0 1}
    }
}

# Input pair as one row of fingers around shared tail strips. Fingers come in
# drain-sharing twins, and the twins run A B B A, so that both sides share the
# centroid (exactly when ng is a multiple of 4) and intp and intn get the same
# number of drain strips. Each end has a dummy finger with drain, gate and
# source on tail, which the checks drop as a shorted device.
proc integrator::input_pair {wtotal l ng} {
    if {$ng % 2} {error "input pair: ng must be even, got $ng"}
    set wf [expr {$wtotal / double($ng)}]
    set order {}
    while {[llength $order] < $ng} {lappend order a b b a}
    set order [lrange $order 0 [expr {$ng - 1}]]
    set strips {tail tail}
    set gates {tail}
    foreach side $order {
        set drain [expr {$side eq "a" ? "intp" : "intn"}]
        set gate [expr {$side eq "a" ? "vgp" : "vgn"}]
        lappend strips $drain tail
        lappend gates $gate $gate
    }
    lappend strips tail
    lappend gates tail
    foreach k {1 2} {
        lappend lay::dummies integrator \
            "XD$k tail tail tail vdd sg13_lv_pmos w=${wf}u l=${l}u ng=1 m=1"
    }
    return [list xm1_xm2 sg13_lv_pmos $wf $l [llength $gates] $strips $gates]
}

# {name model size strips gates}, with the finger width taken from the size
proc integrator::device {args} {
    variable size
    return [lay::device $size {*}$args]
}

proc integrator::draw {} {
    variable size
    set d integrator::device
    lay::block integrator {vdd vss vgp vgn intp intn nbias en} [list \
        [list \
            [list n vss [list \
                [$d xm3 n load {intp vss} {nload}] \
                [$d xm4 n load {intn vss} {nload}] \
                [$d xm10 n load_diode {nload vss} {nload}] \
                [$d xm6 n bias_sink {pbias vss} {nbias}] \
            ]] \
            [list n vss [list \
                [$d xm17 n cm_diode {cmfb vss} {cmfb}] \
                [$d xm18 n cm_sink {intp vss} {cmfb}] \
                [$d xm19 n cm_sink {intn vss} {cmfb}] \
            ]] \
        ] \
        [list \
            [list p vdd [list \
                [integrator::input_pair {*}[dict get $size pair]] \
            ]] \
            [list p vdd [list \
                [$d xm5 p tail [lay::alternate 12 vdd tail] {pbias}] \
                [$d xm7 p bias_diode {vdd pbias vdd pbias} {pbias}] \
                [$d xm8 p bias_off {pbias vdd} {en}] \
                [$d xm9 p load_source {vdd nload vdd} {pbias}] \
                [$d xm20 p lp_tail {xtail vdd} {pbias}] \
            ]] \
        ] \
        [list \
            [list p vdd [list \
                [$d xm11 p cm_tail {vdd ctailp vdd ctailp} {pbias}] \
                [$d xm12 p cm_sense {vss ctailp vss} {intp}] \
                [$d xm13 p cm_ref {cmfb ctailp} {vgp}] \
                [$d xm14 p cm_tail {vdd ctailn vdd ctailn} {pbias}] \
                [$d xm15 p cm_sense {vss ctailn vss} {intn}] \
                [$d xm16 p cm_ref {cmfb ctailn} {vgn}] \
                [$d xm21 p lp_pair {intp xtail} {lowpassn}] \
                [$d xm22 p lp_pair {intn xtail} {lowpassp}] \
            ]] \
            [list p vdd [list \
                [$d xm23 p lp_cap {vdd vdd} {lowpassn}] \
                [$d xm24 p lp_cap {vdd vdd} {lowpassp}] \
            ]] \
            [list rr vss [list \
                [list xr1 {*}[dict get $size lp_res] 8 intn lowpassn] \
                [list xr2 {*}[dict get $size lp_res] 8 intp lowpassp] \
            ]] \
        ] \
    ] {vdd vss}
}
