ramp: ramp amplitude of two opposite phase units clocked at 100 mhz
.include ../netlist/wire_loads.spice
.param period=10n edge=100p
xbias vdd 0 ibias vdd nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
vsum sum 0 {vdd/2}

* clocks of phase k and phase k+2 through 50 ohm with 100 ps edges
vph ph_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vphb phb_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rph ph_source ph 50
rphb phb_source phb 50

* phases k and k+2 on a held virtual ground, each rc landing on the other's intn; the two
* balances share the star, as in the phase_ramp bench of the drawn unit
vvg vg 0 0.35
xintegrator0 vdd 0 vg vg intp0 intn0 nbias vdd integrator
xramp0 vdd 0 ph phb intp0 intn0 nbias pwm_ramp
xslicer0 vdd 0 intp0 intn0 qp0 qn0 tap0 nbias vdd slicer
xdrivep0 vdd 0 qp0 dp0 sum class_d
xdriven0 vdd 0 qn0 dn0 sum class_d
xbalance0 vdd 0 dp0 dn0 starp starn intp0 intn0 bcm nbias vdd phase_balance
xrc0 intp0 intn2 0 ugb_rc
xintegrator2 vdd 0 vg vg intp2 intn2 nbias vdd integrator
xramp2 vdd 0 phb ph intp2 intn2 nbias pwm_ramp
xslicer2 vdd 0 intp2 intn2 qp2 qn2 tap2 nbias vdd slicer
xdrivep2 vdd 0 qp2 dp2 sum class_d
xdriven2 vdd 0 qn2 dn2 sum class_d
xbalance2 vdd 0 dp2 dn2 starp starn intp2 intn2 bcm nbias vdd phase_balance
xrc2 intp2 intn0 0 ugb_rc

* drawn wiring inside each unit, and the xrc routes between them as in the amplifier
xwiring0 intp0 intn0 intn2 0 unit_wiring
xwiring2 intp2 intn2 intn0 0 unit_wiring
xroute0 intn2 0 xrc_route
xroute2 intn0 0 xrc_route

.control
save intp0 intn0 vdd
tran 100p 0.5u
rusage trantime
let ramp = v(intp0) - v(intn0)
meas tran ramp_high max ramp from=0.4u to=0.5u
meas tran ramp_low min ramp from=0.4u to=0.5u
meas tran supply avg v(vdd) from=0.4u to=0.5u
let ramp_mv = 1000 * (ramp_high - ramp_low)
let k_pwm = 2 * supply / (ramp_high - ramp_low)
echo "ramp_mv = $&ramp_mv"
echo "k_pwm = $&k_pwm"
.endc
.end
