averaged_gain: integrator gain of a phase unit with the averaged ramp of the static benches
.include ../netlist/wire_loads.spice
xbias vdd 0 ibias en nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
ven en 0 {vdd}
vsum sum 0 {vdd/2}
.include averaged_ramp.spice

vdiff diff 0 0
bvgp vgp 0 v = 0.35 + v(diff)/2
bvgn vgn 0 v = 0.35 - v(diff)/2
xintegrator vdd 0 vgp vgn intp intn nbias en integrator
xramp vdd 0 steered steered intp intn nbias pwm_ramp
bsourcep vdd intp i = v(ipwm) / 2
bsourcen vdd intn i = v(ipwm) / 2
bswing intp intn i = v(gswing) * (v(intp) - v(intn))
xslicer vdd 0 intp intn qp qn tap nbias en slicer
xdrivep vdd 0 qp dp sum class_d
xdriven vdd 0 qn dn sum class_d
xwiring intp intn 0 0 unit_wiring

.control
alter vdiff dc = 0.5m
op
let gswing_us = 1e6 * v(gswing)
let kpwm = v(kpwm)
let plus = v(intp) - v(intn)
alter vdiff dc = -0.5m
op
let minus = v(intp) - v(intn)
let averaged_gain_db = 20 * log10(abs(op1.plus - minus) / 1m)
echo "gswing_us = $&op1.gswing_us"
echo "kpwm = $&op1.kpwm"
echo "averaged_gain_db = $&averaged_gain_db"
.endc
.end
