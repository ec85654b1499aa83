namespace eval integrator {}

# Input pair as one row of fingers, ABBA repeated, so that both sides share
# the centroid, with a dummy finger at each end. A dummy's two strips are the
# end drain, so it is a shorted device with its gate at vdd.
proc integrator::input_pair {wtotal l ng} {
    if {$ng % 2} {error "input pair: ng must be even, got $ng"}
    set wf [expr {$wtotal / double($ng)}]
    set strips {intp intp}
    set gates {vdd}
    for {set k 0} {$k < $ng / 2} {incr k} {
        lappend strips tail intn tail intp
        lappend gates vgp vgn vgn vgp
    }
    lappend strips intp
    lappend gates vdd
    return [list xm1_xm2 sg13_lv_pmos $wf $l [llength $gates] $strips $gates]
}
