namespace eval phase_unit {}

foreach block {ugb_rc pwm_ramp integrator slicer class_d phase_balance} {
    source [file join [file dirname [info script]] $block.tcl]
}

# Blocks stand left to right in signal order, with ugb_rc at the end where
# xrc leaves and the balance beside the drivers whose outputs it reads.
proc phase_unit::draw {} {
    foreach block {ugb_rc pwm_ramp integrator slicer class_d phase_balance} {
        ${block}::draw
    }
    lay::join phase_unit {vdd vss vgp vgn intp intn xrc ph phb sump sumn tap nbias en starp starn bcm} {
        {xrc ugb_rc {a intp b xrc vss vss}}
        {xramp pwm_ramp {vdd vdd vss vss ph ph phb phb intp intp intn intn nbias nbias}}
        {xintegrator integrator {vdd vdd vss vss vgp vgp vgn vgn intp intp intn intn nbias nbias en en}}
        {xslicer slicer {vdd vdd vss vss intp intp intn intn qp qp qn qn tap tap nbias nbias en en}}
        {xdrivep class_d {vdd vdd vss vss in qp drive dp out sump}}
        {xdriven class_d {vdd vdd vss vss in qn drive dn out sumn}}
        {xbalance phase_balance {vdd vdd vss vss dp dp dn dn starp starp starn starn intp intp intn intn bcm bcm nbias nbias en en}}
    } {vdd vss}
}
