enable_step: enable at 0.1 us, 200 mV input step at 2.1 us, phase 1 clock high time 0.1 ns longer from 2.4 us
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include ../netlist/newsa.spice
.include adc_load.spice
.include fixture.spice

vg1 g1_source 0 0
vg0 g0_source 0 0
ven en_source 0 pwl(0 0 0.1u 0 {0.1u+edge} {vdd})
vtest test_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
* rises as ph1 falls, so ph1 falls 0.1 ns later from 2.4 us on
vph1_stretch ph1_stretch 0 pulse(0 {vdd} {2.4u+0.75*period} {edge} {edge} 1f {period})
vinp inp_source 0 pwl(0 0.35 2.1u 0.35 {2.1u+edge} 0.45)
vinn inn_source 0 pwl(0 0.35 2.1u 0.35 {2.1u+edge} 0.25)

.control
set wr_singlescale
save outp outn xdut.xcore.vgp xdut.xcore.vgn xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3
+ xdut.xcore.intp0 xdut.xcore.intn0 xdut.xcore.intp1 xdut.xcore.intn1
+ xdut.xcore.intp2 xdut.xcore.intn2 xdut.xcore.intp3 xdut.xcore.intn3
tran 100p 3.2u
wrdata enable_step.txt v(outp) v(outn) v(xdut.xcore.vgp) v(xdut.xcore.vgn)
+ v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3)
+ v(xdut.xcore.intp0) v(xdut.xcore.intn0) v(xdut.xcore.intp1) v(xdut.xcore.intn1)
+ v(xdut.xcore.intp2) v(xdut.xcore.intn2) v(xdut.xcore.intp3) v(xdut.xcore.intn3)
.endc
.end
