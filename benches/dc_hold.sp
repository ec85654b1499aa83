dc_hold: 100 mV dc input held for 20 us at 12 dB, held output and the balances' integrating nodes
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice
.param input=0.1

vg1 g1_source 0 {vdd}
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
vtclk tclk_source 0 0
vinp inp_source 0 {0.35 + input/2}
vinn inn_source 0 {0.35 - input/2}

.control
set wr_singlescale
save ph0 heldp heldn
+ xdut.xcore.xphase0.xbalance.hold xdut.xcore.xphase0.xbalance.q2
+ xdut.xcore.xphase1.xbalance.hold xdut.xcore.xphase1.xbalance.q2
+ xdut.xcore.xphase2.xbalance.hold xdut.xcore.xphase2.xbalance.q2
+ xdut.xcore.xphase3.xbalance.hold xdut.xcore.xphase3.xbalance.q2
tran 100p 20u
rusage tranpoints trantime
wrdata dc_hold.txt v(ph0) v(heldp) v(heldn)
+ v(xdut.xcore.xphase0.xbalance.hold)-v(xdut.xcore.xphase0.xbalance.q2)
+ v(xdut.xcore.xphase1.xbalance.hold)-v(xdut.xcore.xphase1.xbalance.q2)
+ v(xdut.xcore.xphase2.xbalance.hold)-v(xdut.xcore.xphase2.xbalance.q2)
+ v(xdut.xcore.xphase3.xbalance.hold)-v(xdut.xcore.xphase3.xbalance.q2)
.endc
.end
