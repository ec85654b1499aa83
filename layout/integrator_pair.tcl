namespace eval integrator_pair {}

source [file join [file dirname [info script]] integrator.tcl]

proc integrator_pair::draw {} {
    lay::block integrator_pair {vdd intp intn vgp vgn tail} [list \
        [list [list p vdd [list [integrator::input_pair {*}[dict get $integrator::size pair]]]]] \
    ]
}
