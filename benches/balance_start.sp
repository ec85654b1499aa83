balance_start: four averaged phases at 12 dB started with every balance integrating node at a rail, en rising at 0.2 us
.include four_phase.spice
.param ramp=0.4 level=0 rail={level*vdd} edge=100p

bdp0 dp0 0 v = max(0, min({vdd}, {vdd/2} + {vdd/ramp} * (v(intp0) - v(intn0))))
bdp1 dp1 0 v = max(0, min({vdd}, {vdd/2} + {vdd/ramp} * (v(intp1) - v(intn1))))
bdp2 dp2 0 v = max(0, min({vdd}, {vdd/2} + {vdd/ramp} * (v(intp2) - v(intn2))))
bdp3 dp3 0 v = max(0, min({vdd}, {vdd/2} + {vdd/ramp} * (v(intp3) - v(intn3))))

ven en 0 pwl(0 0 0.2u 0 {0.2u+edge} {vdd})
vinp inp_source 0 0.4
vinn inn_source 0 0.3

.ic v(xbalance0.hold)={rail} v(xbalance1.hold)={rail} v(xbalance2.hold)={rail} v(xbalance3.hold)={rail}

.control
set num_threads=1
set wr_singlescale
foreach level 0 1
  alterparam level = $level
  reset
  tran 1n 3u
  wrdata balance_start_{$level}.txt v(xbalance0.hold)-v(xbalance0.q2) v(xbalance1.hold)-v(xbalance1.q2)
  + v(xbalance2.hold)-v(xbalance2.q2) v(xbalance3.hold)-v(xbalance3.q2)
end
.endc
.end
