balance_loop: loop gain of the phase balance on four averaged phases at 12 dB, both balance modes and the common mode of the integrating nodes
.include four_phase.spice
.param p0=1 p1=-1 p2=1 p3=-1 break=1 dead=1e-18

ven en 0 {vdd}
vinp inp_source 0 0.35
vinn inn_source 0 0.35

* Each drive is formed from its integrator outputs less their ac part along the pattern p, plus
* the pattern times the test source: the pattern's loop is open at ac and closed at dc, and the
* main loop, which sees only the mean of the four, stays closed.
ediff0 diff0 0 intp0 intn0 1
ediff1 diff1 0 intp1 intn1 1
ediff2 diff2 0 intp2 intn2 1
ediff3 diff3 0 intp3 intn3 1
rhold0 diff0 held0 1
rhold1 diff1 held1 1
rhold2 diff2 held2 1
rhold3 diff3 held3 1
chold0 held0 0 1
chold1 held1 0 1
chold2 held2 0 1
chold3 held3 0 1
bpattern pattern 0 v = {break} * ({p0} * (v(diff0) - v(held0)) + {p1} * (v(diff1) - v(held1))
+ + {p2} * (v(diff2) - v(held2)) + {p3} * (v(diff3) - v(held3))) / ({p0}*{p0} + {p1}*{p1} + {p2}*{p2} + {p3}*{p3})
vtest test 0 dc 0 ac {break}
bdp0 dp0 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(diff0) + {p0} * (v(test) - v(pattern))))))
bdp1 dp1 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(diff1) + {p1} * (v(test) - v(pattern))))))
bdp2 dp2 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(diff2) + {p2} * (v(test) - v(pattern))))))
bdp3 dp3 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(diff3) + {p3} * (v(test) - v(pattern))))))

* common mode of the integrating nodes: Blackman's impedance at the shared node bcm, closed and
* with the integrating nodes held by 1 F, T = Zdead/Zclosed - 1
icommon 0 bcm dc 0 ac {1 - break}
cdead0 xbalance0.hold 0 {dead}
cdead1 xbalance1.hold 0 {dead}
cdead2 xbalance2.hold 0 {dead}
cdead3 xbalance3.hold 0 {dead}

.control
set num_threads=1
op
let kpwm_value = v(kpwm)
echo "kpwm = $&kpwm_value"
let gswing_us = 1e6 * v(gswing)
echo "gswing_us = $&gswing_us"

* (+,-,+,-): phases k and k+2 together, ugb_rc loaded
ac dec 40 1e3 1e9
let loop = -v(pattern) / v(test)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
let low = magnitude[0]
meas ac crossover_together_hz when magnitude=1 fall=last
meas ac phase_together find phase when magnitude=1 fall=last
let margin_together_deg = 180 + phase_together
let low_together = low

* (+,0,-,0): phases k and k+2 apart, ugb_rc idle
alterparam p1 = 0
alterparam p2 = -1
alterparam p3 = 0
reset
ac dec 40 1e3 1e9
let loop = -v(pattern) / v(test)
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
let low = magnitude[0]
meas ac crossover_apart_hz when magnitude=1 fall=last
meas ac phase_apart find phase when magnitude=1 fall=last
let margin_apart_deg = 180 + phase_apart
let low_apart = low

alterparam break = 0
reset
ac dec 40 1e3 1e9
let zclosed = v(bcm)
alterparam dead = 1
reset
ac dec 40 1e3 1e9
let loop = v(bcm) / ac3.zclosed - 1
let magnitude = abs(loop)
let phase = 180/pi*cph(loop)
let low = magnitude[0]
meas ac crossover_common_hz when magnitude=1 fall=last
meas ac phase_common find phase when magnitude=1 fall=last
let margin_common_deg = 180 + phase_common
let low_common = low

echo "crossover_together_hz = $&ac1.crossover_together_hz"
echo "margin_together_deg = $&ac1.margin_together_deg"
echo "low_gain_together = $&ac1.low_together"
echo "crossover_apart_hz = $&ac2.crossover_apart_hz"
echo "margin_apart_deg = $&ac2.margin_apart_deg"
echo "low_gain_apart = $&ac2.low_apart"
echo "crossover_common_hz = $&crossover_common_hz"
echo "margin_common_deg = $&margin_common_deg"
echo "low_gain_common = $&low_common"
.endc
.end
