offset: dc trip point of the integrator with its cmfb driving the slicer, and the servo sinks at 0 dB
* the slicer output is loaded by its class-d driver; the ramp is left out since it is zero on average
xbias vdd 0 ibias vdd nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
vdiff diff 0 0
bvgp vgp 0 v = 0.35 + v(diff)/2
bvgn vgn 0 v = 0.35 - v(diff)/2
xintegrator vdd 0 vgp vgn intp intn nbias vdd integrator
xslicer vdd 0 intp intn qp qn tap nbias vdd slicer
xdrivep vdd 0 qp dp sump class_d
xdriven vdd 0 qn dn sumn class_d
vsump sump 0 {vdd/2}
vsumn sumn 0 {vdd/2}

* servo in its network, summing nodes held at vdd/2 through the four routs in parallel
xservo vdd 0 vgp2 vgn2 vcm nbias vdd vcm_servo
xnetwork vdd 0 inp2 inn2 vgp2 vgn2 sump2 sumn2 0 0 gain_network
vvcm vcm 0 0.35
vinp inp2 0 0.35
vinn inn2 0 0.35
vsum2 sum2 0 {vdd/2}
rsump sum2 sump2 1k
rsumn sum2 sumn2 1k

.control
op
let servo_mv = 2000 * (v(vgp2) - v(vgn2))
dc vdiff -40m 40m 0.02m
meas dc trip when v(qp) = v(qn)
let offset_mv = 1000 * trip
let offset_total_mv = offset_mv + op1.servo_mv
let servo_mv = op1.servo_mv
echo "offset_mv = $&offset_mv"
echo "offset_total_mv = $&offset_total_mv"
echo "servo_mv = $&servo_mv"
.endc
.end
