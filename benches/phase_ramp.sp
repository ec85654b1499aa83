phase_ramp: ramp amplitude of two opposite phase units on a held virtual ground, clocked at 100 mhz
.include ../build/xschem/bias.spice
.param period=10n edge=100p

xbias vdd 0 ibias vdd nbias bias
iref 0 ibias dc 10u
vsupply vdd 0 {vdd}
vsum sum 0 {vdd/2}
vvg vg 0 0.35

* clocks of phase k and phase k+2 through 50 ohm with 100 ps edges
vph ph_source 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vphb phb_source 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rph ph_source ph 50
rphb phb_source phb 50

* each xrc lands on the other unit's intn; the two balances share the star
x0 vdd 0 vg vg intp0 intn0 intn2 ph phb sum sum tap0 nbias vdd starp starn bcm phase_unit
x2 vdd 0 vg vg intp2 intn2 intn0 phb ph sum sum tap2 nbias vdd starp starn bcm phase_unit

.control
save intp0 intn0 vdd
tran 100p 0.5u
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
