namespace eval phase_unit {}

foreach block {ugb_rc pwm_ramp integrator slicer class_d phase_balance} {
    source [file join [file dirname [info script]] $block.tcl]
}

# The five blocks on the ramp nodes gather over one short channel: the balance,
# slicer and integrator below it, and the ramp and ugb_rc upside down above it
# with the drivers. The two large blocks face each other across the channel
# with their ramp-node ports near its middle.
proc phase_unit::draw {} {
    foreach block {ugb_rc pwm_ramp integrator slicer class_d phase_balance} {
        ${block}::draw
    }
    lay::join phase_unit {vdd vss vgp vgn intp intn xrc ph phb sump sumn tap nbias en starp starn bcm} {
        {xbalance phase_balance {vdd vdd vss vss dp dp dn dn starp starp starn starn intp intp intn intn bcm bcm nbias nbias en en}}
        {xslicer slicer {vdd vdd vss vss intp intp intn intn qp qp qn qn tap tap nbias nbias en en}}
        {xintegrator integrator {vdd vdd vss vss vgp vgp vgn vgn intp intp intn intn nbias nbias en en}}
        {xramp pwm_ramp {vdd vdd vss vss ph ph phb phb intp intp intn intn nbias nbias} {row 1}}
        {xrc ugb_rc {a intp b xrc vss vss} {row 1}}
        {xdrivep class_d {vdd vdd vss vss in qp drive dp out sump} {row 1}}
        {xdriven class_d {vdd vdd vss vss in qn drive dn out sumn} {row 1}}
    } {vdd vss}
}
