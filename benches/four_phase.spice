* four phase units with averaged duties around the gain network at 12 dB; the including deck forms
* each drive average dp<k> from its integrator outputs, as the slicer and class-d do over a period,
* and drives en
vsupply vdd 0 {vdd}
iref 0 ibias dc 10u
xbias vdd 0 ibias en nbias bias
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50
xservo vdd 0 vgp vgn vcm nbias en vcm_servo
xnetwork vdd 0 inp inn vgp vgn sump sumn 0 vdd gain_network
rinp inp_source inp 50
rinn inn_source inn 50

* both ramp switches on stand for the average of the two clock phases
vph ph 0 0

xintegrator0 vdd 0 vgp vgn intp0 intn0 nbias en integrator
xintegrator1 vdd 0 vgp vgn intp1 intn1 nbias en integrator
xintegrator2 vdd 0 vgp vgn intp2 intn2 nbias en integrator
xintegrator3 vdd 0 vgp vgn intp3 intn3 nbias en integrator
xramp0 vdd 0 ph ph intp0 intn0 nbias pwm_ramp
xramp1 vdd 0 ph ph intp1 intn1 nbias pwm_ramp
xramp2 vdd 0 ph ph intp2 intn2 nbias pwm_ramp
xramp3 vdd 0 ph ph intp3 intn3 nbias pwm_ramp
xrc0 intp0 intn2 0 ugb_rc
xrc1 intp1 intn3 0 ugb_rc
xrc2 intp2 intn0 0 ugb_rc
xrc3 intp3 intn1 0 ugb_rc

* slicer inputs; extra stands for drawn capacitance on the integrator outputs
.param extra=0
cslicerp0 intp0 0 {20f + extra}
cslicern0 intn0 0 {20f + extra}
cslicerp1 intp1 0 {20f + extra}
cslicern1 intn1 0 {20f + extra}
cslicerp2 intp2 0 {20f + extra}
cslicern2 intn2 0 {20f + extra}
cslicerp3 intp3 0 {20f + extra}
cslicern3 intn3 0 {20f + extra}

bdn0 dn0 0 v = {vdd} - v(dp0)
bdn1 dn1 0 v = {vdd} - v(dp1)
bdn2 dn2 0 v = {vdd} - v(dp2)
bdn3 dn3 0 v = {vdd} - v(dp3)

* class-d output resistors
xroutp0 dp0 sump 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutn0 dn0 sumn 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutp1 dp1 sump 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutn1 dn1 sumn 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutp2 dp2 sump 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutn2 dn2 sumn 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutp3 dp3 sump 0 rppd w=1e-6 l=15.2e-6 m=1 b=0
xroutn3 dn3 sumn 0 rppd w=1e-6 l=15.2e-6 m=1 b=0

xbalance0 vdd 0 dp0 dn0 starp starn intp0 intn0 bcm nbias en phase_balance
xbalance1 vdd 0 dp1 dn1 starp starn intp1 intn1 bcm nbias en phase_balance
xbalance2 vdd 0 dp2 dn2 starp starn intp2 intn2 bcm nbias en phase_balance
xbalance3 vdd 0 dp3 dn3 starp starn intp3 intn3 bcm nbias en phase_balance
