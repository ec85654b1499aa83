* one of four interleaved phases: integrator, ramp, slicer, two class-d drivers, balance and the
* bandwidth-limiting rc to the opposite phase (port xrc goes to intn of phase k+2); starp, starn
* and bcm are shared by the four balances
.subckt phase_unit vdd vss vgp vgn intp intn xrc ph phb sump sumn tap nbias en starp starn bcm
xintegrator vdd vss vgp vgn intp intn nbias en integrator
xramp vdd vss ph phb intp intn nbias pwm_ramp
xslicer vdd vss intp intn qp qn tap nbias en slicer
xdrivep vdd vss qp dp sump class_d
xdriven vdd vss qn dn sumn class_d
xbalance vdd vss dp dn starp starn intp intn bcm nbias en phase_balance
xrc intp xrc vss ugb_rc
.ends phase_unit
