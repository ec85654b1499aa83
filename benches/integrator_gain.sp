integrator_gain: in-circuit integrator gain of a clocked phase unit
.include ../netlist/wire_loads.spice
.param period=10n edge=100p step=0.5m
xbias vdd 0 ibias vdd nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
vsum sum 0 {vdd/2}

* clocks through 50 ohm with 100 ps edges
vph ph_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vphb phb_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rph ph_source ph 50
rphb phb_source phb 50

* stepped by plus and minus step at the virtual ground, without its rc. The unit settles through
* its cross pairs' low-pass filters, in 0.5 us at typical but several microseconds at slow_hot,
* so each step is held for 9.9 us and read over its last 0.5 us.
vdiff diff 0 pwl(0 0 0.1u 0 {0.1u+edge} {step} 10u {step} {10u+edge} {-step})
bvgp vgp 0 v = 0.35 + v(diff)/2
bvgn vgn 0 v = 0.35 - v(diff)/2
xintegrator vdd 0 vgp vgn intp intn nbias vdd integrator
xramp vdd 0 ph phb intp intn nbias pwm_ramp
xslicer vdd 0 intp intn qp qn tap nbias vdd slicer
xdrivep vdd 0 qp dp sum class_d
xdriven vdd 0 qn dn sum class_d
xwiring intp intn 0 0 unit_wiring

.control
save intp intn
tran 100p 20u
rusage trantime
let output = v(intp) - v(intn)
meas tran plus avg output from=9.5u to=10u
meas tran plus_early avg output from=9u to=9.5u
meas tran minus avg output from=19.5u to=20u
let integrator_gain_db = 20 * log10(abs(plus - minus) / 1m)
let tail_mv = 1000 * abs(plus - plus_early)
echo "integrator_gain_db = $&integrator_gain_db"
echo "tail_mv = $&tail_mv"
.endc
.end
