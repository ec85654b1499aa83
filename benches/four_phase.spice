* four phase units with averaged duties around the gain network at 12 dB; the including deck forms
* each drive average dp<k> from its integrator outputs, as the slicer and class-d do over a period,
* and drives en
.include ../netlist/wire_loads.spice
vsupply vdd 0 {vdd}
iref 0 ibias dc 10u
xbias vdd 0 ibias en nbias bias
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50
xservo vdd 0 vgp vgn vcm nbias en vcm_servo
xnetwork vdd 0 inp inn vgp vgn sump sumn 0 vdd gain_network
rinp inp_source inp 50
rinn inn_source inn 50

* averaged ramp (averaged_ramp.spice) in place of the clocked one
.include averaged_ramp.spice

xintegrator0 vdd 0 vgp vgn intp0 intn0 nbias en integrator
xintegrator1 vdd 0 vgp vgn intp1 intn1 nbias en integrator
xintegrator2 vdd 0 vgp vgn intp2 intn2 nbias en integrator
xintegrator3 vdd 0 vgp vgn intp3 intn3 nbias en integrator
xramp0 vdd 0 steered steered intp0 intn0 nbias pwm_ramp
xramp1 vdd 0 steered steered intp1 intn1 nbias pwm_ramp
xramp2 vdd 0 steered steered intp2 intn2 nbias pwm_ramp
xramp3 vdd 0 steered steered intp3 intn3 nbias pwm_ramp
bsourcep0 vdd intp0 i = v(ipwm) / 2
bsourcen0 vdd intn0 i = v(ipwm) / 2
bsourcep1 vdd intp1 i = v(ipwm) / 2
bsourcen1 vdd intn1 i = v(ipwm) / 2
bsourcep2 vdd intp2 i = v(ipwm) / 2
bsourcen2 vdd intn2 i = v(ipwm) / 2
bsourcep3 vdd intp3 i = v(ipwm) / 2
bsourcen3 vdd intn3 i = v(ipwm) / 2
bswing0 intp0 intn0 i = v(gswing) * (v(intp0) - v(intn0))
bswing1 intp1 intn1 i = v(gswing) * (v(intp1) - v(intn1))
bswing2 intp2 intn2 i = v(gswing) * (v(intp2) - v(intn2))
bswing3 intp3 intn3 i = v(gswing) * (v(intp3) - v(intn3))
xrc0 intp0 intn2 0 ugb_rc
xrc1 intp1 intn3 0 ugb_rc
xrc2 intp2 intn0 0 ugb_rc
xrc3 intp3 intn1 0 ugb_rc

* slicer inputs, and the drawn wiring of each unit and of the xrc routes between them
cslicerp0 intp0 0 20f
cslicern0 intn0 0 20f
cslicerp1 intp1 0 20f
cslicern1 intn1 0 20f
cslicerp2 intp2 0 20f
cslicern2 intn2 0 20f
cslicerp3 intp3 0 20f
cslicern3 intn3 0 20f
xwiring0 intp0 intn0 intn2 0 unit_wiring
xwiring1 intp1 intn1 intn3 0 unit_wiring
xwiring2 intp2 intn2 intn0 0 unit_wiring
xwiring3 intp3 intn3 intn1 0 unit_wiring
xroute0 intn2 0 xrc_route
xroute1 intn3 0 xrc_route
xroute2 intn0 0 xrc_route
xroute3 intn1 0 xrc_route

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
