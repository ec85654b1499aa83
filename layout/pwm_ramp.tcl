namespace eval pwm_ramp {}

# ramp sinks of pwm_ramp, ABBA on shared vss strips, each side split in two fingers
proc pwm_ramp::ramp_sinks {wtotal l} {
    set wf [expr {$wtotal / 2.0}]
    return [list xm6_xm7 sg13_lv_nmos $wf $l 4 {intp vss intn vss intp} {nsink nsink nsink nsink}]
}
