headroom: operating point of one phase unit, the servo and the bias, with the integrator held at its trip point
vsupply vdd 0 {vdd}
iref 0 ibias dc 10u
xbias vdd 0 ibias vdd nbias bias

* the main loop holds the virtual ground; this phase's balance loop holds its own duty, which
* the bench forms from the integrator outputs as the ramp and slicer do on average
vvgp vgp 0 0.35
vvgn vgn 0 0.35
bdutyp dutyp 0 v = max(0, min({vdd}, {vdd/2} + {vdd/0.4} * (v(intp) - v(intn))))
bdutyn dutyn 0 v = {vdd} - v(dutyp)
* both ramp switches on stand for the average of the two clock phases
vph ph 0 0
vphb phb 0 0
xintegrator vdd 0 vgp vgn intp intn nbias vdd integrator
xramp vdd 0 ph phb intp intn nbias pwm_ramp
xslicer vdd 0 intp intn qp qn tap nbias vdd slicer
xdrivep vdd 0 qp dp sump class_d
xdriven vdd 0 qn dn sumn class_d
xbalance vdd 0 dutyp dutyn starp starn intp intn bcm nbias vdd phase_balance
* the other three star arms, each a drive of vdd/2 divided by four behind 237.5k
vstar star 0 {vdd/8}
rstarp star starp 79.2k
rstarn star starn 79.2k
vsum sum 0 {vdd/2}
rsump sum sump 1k
rsumn sum sumn 1k

* servo in its network at the 0 dB setting
xservo vdd 0 vgp2 vgn2 vcm nbias vdd vcm_servo
xnetwork vdd 0 inp2 inn2 vgp2 vgn2 sump2 sumn2 0 0 gain_network
vvcm vcm 0 0.35
vinp inp2 0 0.35
vinn inn2 0 0.35
rsump2 sum sump2 1k
rsumn2 sum sumn2 1k

.control
op
show all : vds vdss ids
.endc
.end
