namespace eval integrator {}

# Input pair as one row of fingers around shared tail strips. Fingers come in
# drain-sharing twins, and the twins run A B B A, so that both sides share the
# centroid (exactly when ng is a multiple of 4) and intp and intn get the same
# number of drain strips. Each end has a dummy finger with drain, gate and
# source on tail, which the checks drop as a shorted device.
proc integrator::input_pair {wtotal l ng} {
    if {$ng % 2} {error "input pair: ng must be even, got $ng"}
    set wf [expr {$wtotal / double($ng)}]
    set order {}
    while {[llength $order] < $ng} {lappend order a b b a}
    set order [lrange $order 0 [expr {$ng - 1}]]
    set strips {tail tail}
    set gates {tail}
    foreach side $order {
        set drain [expr {$side eq "a" ? "intp" : "intn"}]
        set gate [expr {$side eq "a" ? "vgp" : "vgn"}]
        lappend strips $drain tail
        lappend gates $gate $gate
    }
    lappend strips tail
    lappend gates tail
    return [list xm1_xm2 sg13_lv_pmos $wf $l [llength $gates] $strips $gates]
}
