namespace eval phase_unit {}

source [file join [file dirname [info script]] slicer.tcl]
source [file join [file dirname [info script]] class_d.tcl]

# Signal flow runs left to right: integrator with the ramp, slicer, the two
# class_d drivers. ugb_rc and the balance low-pass go beside the drivers once
# drawn; until then the unit holds the blocks that are drawn, and dp, dn and
# the integrator nodes end at the block edges.
proc phase_unit::draw {} {
    slicer::draw
    class_d::draw
    lay::join phase_unit {vdd vss vgp vgn intp intn xrc ph phb sump sumn tap nbias en} {
        {xslicer slicer {vdd vdd vss vss intp intp intn intn qp qp qn qn tap tap nbias nbias en en}}
        {xdrivep class_d {vdd vdd vss vss in qp drive dp out sump}}
        {xdriven class_d {vdd vdd vss vss in qn drive dn out sumn}}
    } {vdd vss}
}
