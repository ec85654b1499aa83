namespace eval pwm_ramp {
    # xschem/pwm_ramp.sch: total w, l and fingers of each device, w and l of each capacitor
    variable size {
        ref_sink {1.0 1.0 1}
        ref_diode {2.0 1.0 1}
        source {15.3 1.0 6}
        steer {3.0 0.2 1}
        sink {40.0 20.0 4}
        sink_source {7.65 1.0 3}
        sink_diode {40.0 20.0 4}
        ramp_cap {1.6 1.6}
        lp_tail {0.5 2.0 1}
        lp_pair {8.0 1.0 2}
        lp_res {0.5 192.0}
        lp_cap {10.3 10.3}
        kick_load {1.0 4.0 1}
        kick_sense {2.0 4.0 1}
        kick {2.0 0.5 1}
    }
}

# {name model size strips gates}, with the finger width taken from the size
proc pwm_ramp::device {args} {
    variable size
    return [lay::device $size {*}$args]
}

# ramp sinks of pwm_ramp, ABBA on shared vss strips, ng fingers a side
proc pwm_ramp::ramp_sinks {wtotal l ng} {
    if {$ng % 2} {error "ramp sinks: ng must be even, got $ng"}
    set wf [expr {$wtotal / double($ng)}]
    set strips {intp}
    for {set k 0} {$k < $ng} {incr k} {
        lappend strips vss [expr {$k % 2 ? "intp" : "intn"}]
    }
    set gates [lrepeat [expr {2 * $ng}] nsink]
    return [list xm6_xm7 sg13_lv_nmos $wf $l [llength $gates] $strips $gates]
}

proc pwm_ramp::draw {} {
    variable size
    set d pwm_ramp::device
    lassign [dict get $size sink] sink_w sink_l sink_ng
    lassign [dict get $size sink_diode] diode_w diode_l diode_ng
    lay::block pwm_ramp {vdd vss ph phb intp intn nbias} [list \
        [list \
            [list n vss [list \
                [pwm_ramp::ramp_sinks $sink_w $sink_l $sink_ng] \
            ]] \
        ] \
        [list \
            [list n vss [list \
                [$d xm9 n sink_diode [lay::alternate $diode_ng vss nsink] {nsink}] \
                [$d xm1 n ref_sink {pref vss} {nbias}] \
                [$d xm14 n kick_sense {kick vss} {nsink}] \
                [$d xm15 n kick {vdd nsink} {kick}] \
            ]] \
            [list p vdd [list \
                [$d xm2 p ref_diode {pref vdd} {pref}] \
                [$d xm3 p source {vdd steer vdd steer vdd steer vdd} {pref}] \
                [$d xm8 p sink_source {vdd nsink vdd nsink} {pref}] \
                [$d xm10 p lp_tail {xtail vdd} {pref}] \
                [$d xm11 p lp_pair {intp xtail intp} {lowpassn}] \
                [$d xm12 p lp_pair {intn xtail intn} {lowpassp}] \
                [$d xm13 p kick_load {kick vdd} {pref}] \
            ]] \
            [list p vdd [list \
                [$d xm4 p steer {intp steer} {phb}] \
                [$d xm5 p steer {intn steer} {ph}] \
            ]] \
        ] \
        [list \
            [list rr vss [list \
                [list xr1 {*}[dict get $size lp_res] 8 intn lowpassn] \
                [list xr2 {*}[dict get $size lp_res] 8 intp lowpassp] \
            ]] \
            [list c vss [list \
                [list xc1 {*}[dict get $size ramp_cap] intp vss] \
                [list xc2 {*}[dict get $size ramp_cap] intn vss] \
                [list xc3 {*}[dict get $size lp_cap] lowpassn vss] \
                [list xc4 {*}[dict get $size lp_cap] lowpassp vss] \
            ]] \
        ] \
    ] {vdd vss}
}
