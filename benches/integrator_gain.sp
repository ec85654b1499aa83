integrator_gain: in-circuit integrator gain of a clocked phase unit and of the averaged one of the static benches
.include ../netlist/wire_loads.spice
.param period=10n edge=100p step=0.5m
xbias vdd 0 ibias vdd nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
vsum sum 0 {vdd/2}
ven en 0 {vdd}

* clocks through 50 ohm with 100 ps edges
vph ph_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vphb phb_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rph ph_source ph 50
rphb phb_source phb 50

* both units stepped by plus and minus step at the virtual ground, without their rc. The clocked
* unit settles through its cross pairs' low-pass filters, in 0.5 us at typical but several
* microseconds at slow_hot, so each step is held for 9.9 us and read over its last 0.5 us.
.param averaged=1
vdiff diff 0 pwl(0 0 0.1u 0 {0.1u+edge} {step} 10u {step} {10u+edge} {-step})
bvgp vgp 0 v = 0.35 + v(diff)/2
bvgn vgn 0 v = 0.35 - v(diff)/2

* clocked unit
xintegrator1 vdd 0 vgp vgn intp1 intn1 nbias vdd integrator
xramp1 vdd 0 ph phb intp1 intn1 nbias pwm_ramp
xslicer1 vdd 0 intp1 intn1 qp1 qn1 tap1 nbias vdd slicer
xdrivep1 vdd 0 qp1 dp1 sum class_d
xdriven1 vdd 0 qn1 dn1 sum class_d
xwiring1 intp1 intn1 0 0 unit_wiring

* averaged unit
.include averaged_ramp.spice
xintegrator3 vdd 0 vgp vgn intp3 intn3 nbias vdd integrator
xramp3 vdd 0 steered steered intp3 intn3 nbias pwm_ramp
bsourcep3 vdd intp3 i = v(ipwm) / 2
bsourcen3 vdd intn3 i = v(ipwm) / 2
bswing3 intp3 intn3 i = {averaged} * v(gswing) * (v(intp3) - v(intn3))
xslicer3 vdd 0 intp3 intn3 qp3 qn3 tap3 nbias vdd slicer
xdrivep3 vdd 0 qp3 dp3 sum class_d
xdriven3 vdd 0 qn3 dn3 sum class_d
xwiring3 intp3 intn3 0 0 unit_wiring

.control
alter vdiff dc = 0.5m
op
let gswing_us = 1e6 * v(gswing)
let averaged_plus = v(intp3) - v(intn3)
alter vdiff dc = -0.5m
op
let averaged_minus = v(intp3) - v(intn3)
let averaged_gain_db = 20 * log10(abs(op1.averaged_plus - averaged_minus) / 1m)
echo "gswing_us = $&op1.gswing_us"
echo "averaged_gain_db = $&averaged_gain_db"

* the replicas' feedback through gswing stopped a transient at slow_hot, so the averaged unit,
* whose gain the operating points above give, runs without it
alterparam averaged = 0
reset
save intp1 intn1
tran 100p 20u
rusage trantime
let output = v(intp1) - v(intn1)
meas tran plus avg output from=9.5u to=10u
meas tran plus_early avg output from=9u to=9.5u
meas tran minus avg output from=19.5u to=20u
let integrator_gain_db = 20 * log10(abs(plus - minus) / 1m)
let tail_mv = 1000 * abs(plus - plus_early)
echo "integrator_gain_db = $&integrator_gain_db"
echo "tail_mv = $&tail_mv"
.endc
.end
