enable_step: enable at 50 ns, 200 mV input step at 1.05 us, 10 fC kick into phase 1 at 1.2 us
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice

vg1 g1_source 0 0
vg0 g0_source 0 0
ven en_source 0 pwl(0 0 50n 0 {50n+edge} {vdd})
vtest test_source 0 0
vtclk tclk_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
vinp inp_source 0 pwl(0 0.35 1.05u 0.35 {1.05u+edge} 0.45)
vinn inn_source 0 pwl(0 0.35 1.05u 0.35 {1.05u+edge} 0.25)

* 10 fC into one integrator output moves that phase alone, as an offset of its own would, by
* about ten times the period-to-period jitter of its duty
ikick 0 xdut.xcore.intp1 pulse(0 4u 1.2u {edge} {edge} 2.4n 1)

.control
set wr_singlescale
save outp outn xdut.xcore.sump xdut.xcore.sumn xdut.xcore.vgp xdut.xcore.vgn
+ xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3
+ xdut.xcore.intp0 xdut.xcore.intn0 xdut.xcore.intp1 xdut.xcore.intn1
+ xdut.xcore.intp2 xdut.xcore.intn2 xdut.xcore.intp3 xdut.xcore.intn3
tran 100p 3.2u
rusage tranpoints
wrdata enable_step.txt v(outp) v(outn) v(xdut.xcore.sump) v(xdut.xcore.sumn)
+ v(xdut.xcore.vgp) v(xdut.xcore.vgn)
+ v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3)
+ v(xdut.xcore.intp0) v(xdut.xcore.intn0) v(xdut.xcore.intp1) v(xdut.xcore.intn1)
+ v(xdut.xcore.intp2) v(xdut.xcore.intn2) v(xdut.xcore.intp3) v(xdut.xcore.intn3)
.endc
.end
