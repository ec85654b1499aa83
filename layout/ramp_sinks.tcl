namespace eval ramp_sinks {}

source [file join [file dirname [info script]] pwm_ramp.tcl]

proc ramp_sinks::draw {} {
    lay::block ramp_sinks {vss intp intn nsink} [list \
        [list [list n vss [list [pwm_ramp::ramp_sinks 3.0 10.0]]]] \
    ]
}
