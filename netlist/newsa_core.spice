* four phase units on one virtual ground, the gain network, the servo, the bias and the
* output filters; phase k is clocked by ph k and ph k+2 and its rc lands on intn of phase k+2
.include wire_loads.spice
.subckt newsa_core vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en tap3 tap2 tap1 tap0
xbias vdd vss ibias en nbias bias
xservo vdd vss vgp vgn vcm nbias en vcm_servo
xnetwork vdd vss inp inn vgp vgn sump sumn g0 g1 gain_network
xphase0 vdd vss vgp vgn intp0 intn0 intn2 ph0 ph2 sump sumn tap0 nbias en starp starn bcm phase_unit
xphase1 vdd vss vgp vgn intp1 intn1 intn3 ph1 ph3 sump sumn tap1 nbias en starp starn bcm phase_unit
xphase2 vdd vss vgp vgn intp2 intn2 intn0 ph2 ph0 sump sumn tap2 nbias en starp starn bcm phase_unit
xphase3 vdd vss vgp vgn intp3 intn3 intn1 ph3 ph1 sump sumn tap3 nbias en starp starn bcm phase_unit
xwires vss vgp vgn sump sumn intp0 intn0 intp1 intn1 intp2 intn2 intp3 intn3 starp starn bcm wire_loads
xfilterp sump outp vss post_filter
xfiltern sumn outn vss post_filter
.ends newsa_core
