balance_kick: 10 fC kicks into the four phases in the together pattern (+,-,+,-) at 0.6 us, 12 dB, zero input
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice

vg1 g1_source 0 {vdd}
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
vinp inp_source 0 0.35
vinn inn_source 0 0.35

* phases k and k+2 kicked alike, which loads ugb_rc, and the four kicks sum to zero so that the
* main loop sees none of it
ikick0 0 xdut.xcore.intp0 pulse(0 4u 0.6u {edge} {edge} 2.4n 1)
ikick1 xdut.xcore.intp1 0 pulse(0 4u 0.6u {edge} {edge} 2.4n 1)
ikick2 0 xdut.xcore.intp2 pulse(0 4u 0.6u {edge} {edge} 2.4n 1)
ikick3 xdut.xcore.intp3 0 pulse(0 4u 0.6u {edge} {edge} 2.4n 1)

.control
set wr_singlescale
save xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3
tran 100p 2.6u
rusage tranpoints
wrdata balance_kick.txt v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3)
.endc
.end
