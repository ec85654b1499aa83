namespace eval ramp_sinks {}

source [file join [file dirname [info script]] pwm_ramp.tcl]

proc ramp_sinks::draw {} {
    lassign [dict get $pwm_ramp::size sink] w l ng
    lay::block ramp_sinks {vss intp intn nsink} [list \
        [list [list n vss [list [pwm_ramp::ramp_sinks $w $l $ng]]]] \
    ]
}
