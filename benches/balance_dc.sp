balance_dc: four averaged phases in the closed main loop at 12 dB, outputs at minus full scale, zero and plus full scale
.include four_phase.spice
.param swing={0.9*vdd/4} level=0

* the integrator outputs differ by less than vdd, so the clamp changes no solution; it keeps a
* wild Newton iterate from overflowing to -inf, which voided a mismatch run at slow_cold
bdp0 dp0 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(intp0) - v(intn0)))))
bdp1 dp1 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(intp1) - v(intn1)))))
bdp2 dp2 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(intp2) - v(intn2)))))
bdp3 dp3 0 v = max(0, min({vdd}, {vdd/2} + v(kpwm) / 2 * max(-{vdd}, min({vdd}, v(intp3) - v(intn3)))))

* the amplifier inverts, so a negative input gives the positive output
ven en 0 {vdd}
vinp inp_source 0 {0.35 - level*swing/2}
vinn inn_source 0 {0.35 + level*swing/2}

.control
set num_threads=1
foreach level -1 0 1
  alterparam level = $level
  reset
  op
  echo "operating point at level $level"
  let out = v(sump) - v(sumn)
  let hold0 = v(xbalance0.hold) - v(xbalance0.q2)
  let hold1 = v(xbalance1.hold) - v(xbalance1.q2)
  let hold2 = v(xbalance2.hold) - v(xbalance2.q2)
  let hold3 = v(xbalance3.hold) - v(xbalance3.q2)
  let mean = (hold0 + hold1 + hold2 + hold3) / 4
  print out hold0 hold1 hold2 hold3 mean
  print v(dp0) v(dp1) v(dp2) v(dp3) v(starp) v(starn) v(bcm)
  show all : vds vdss ids
end
.endc
.end
