headroom: operating point of one phase unit at a ramp extreme for a held duty, with the servo and the bias
* kpwm of 5, the least that the pwm_gain row allows, gives the largest ramp
.param kpwm=5
* differential ramp of 2 vdd / kpwm peak-to-peak; at duty d the integrator outputs sit (2d-1) vdd/kpwm
* apart on average and reach (2d-1 +- 1) vdd/kpwm at the ramp's extremes, so the far extreme is held
.param average={(2*duty - 1) * vdd / kpwm}
.param extreme={(2*duty - 1 + sgn(2*duty - 1)) * vdd / kpwm}

vsupply vdd 0 {vdd}
iref 0 ibias dc 10u
xbias vdd 0 ibias vdd nbias bias

* the servo holds the virtual ground, so a bench current stands for the ramp's charging current
* and carries the integrator outputs to the extreme. Moving the virtual ground instead saturated
* the input pair and left the outputs 0.05 to 0.16 V short of the extreme.
vvgp vgp 0 0.35
vvgn vgn 0 0.35
vreach reach 0 0
btarget target 0 v = {average} + v(reach) * ({extreme} - {average})
bpush intn intp i = 0.1 * (v(target) - v(intp) + v(intn))

* the cmfb crosses at 1 to 3 mhz, so it keeps the state of the duty's average through each ramp; the
* first operating point finds that state and the second holds it while the outputs reach the extreme
vfreeze freeze 0 0
vgrip grip 0 0
bfreeze xintegrator.cmfb 0 i = v(grip) * (v(xintegrator.cmfb) - v(freeze))

* both ramp switches on stand for the ramp current, which flows into one node for half a period
* and no static state can carry
vph ph 0 0
vphb phb 0 0

xintegrator vdd 0 vgp vgn intp intn nbias vdd integrator
xramp vdd 0 ph phb intp intn nbias pwm_ramp
xslicer vdd 0 intp intn qp qn tap nbias vdd slicer
xdrivep vdd 0 qp dp sump class_d
xdriven vdd 0 qn dn sumn class_d

* every phase holds the same duty at a dc output, so the balance sees its own drive averages
* and a star whose other three arms, each a drive divided by four behind 237.5k, agree with it
vdutyp dutyp 0 {duty * vdd}
vdutyn dutyn 0 {(1 - duty) * vdd}
xbalance vdd 0 dutyp dutyn starp starn intp intn bcm nbias vdd phase_balance
vstarp armp 0 {duty * vdd / 4}
vstarn armn 0 {(1 - duty) * vdd / 4}
rstarp armp starp 79.2k
rstarn armn starn 79.2k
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
let average_cmfb = v(xintegrator.cmfb)
alter vfreeze dc = average_cmfb
alter vgrip dc = 1
alter vreach dc = 1
op
let held_diff_v = v(intp) - v(intn)
let target_diff_v = v(target)
print held_diff_v target_diff_v
show all : vds vdss ids
.endc
.end
