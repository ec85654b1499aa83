namespace eval integrator_pair {}

source [file join [file dirname [info script]] integrator.tcl]

proc integrator_pair::draw {} {
    lay::block integrator_pair {vdd intp intn vgp vgn tail} [list \
        [list [list p vdd [list [integrator::input_pair 16.0 0.7 4]]]] \
    ]
}
