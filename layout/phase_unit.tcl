namespace eval phase_unit {}

source [file join [file dirname [info script]] slicer.tcl]
source [file join [file dirname [info script]] class_d.tcl]

# Blocks stand left to right in signal order. The integrator and the ramp go
# left of the slicer, and ugb_rc and the balance low-pass beside the drivers,
# once they are drawn. Until then dp and dn end at the drivers' top edges.
proc phase_unit::draw {} {
    slicer::draw
    class_d::draw
    lay::join phase_unit {vdd vss vgp vgn intp intn xrc ph phb sump sumn tap nbias en} {
        {xslicer slicer {vdd vdd vss vss intp intp intn intn qp qp qn qn tap tap nbias nbias en en}}
        {xdrivep class_d {vdd vdd vss vss in qp drive dp out sump}}
        {xdriven class_d {vdd vdd vss vss in qn drive dn out sumn}}
    } {vdd vss}
}
