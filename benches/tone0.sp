tone0: 0 dB setting, 1.0 V differential peak-to-peak at 1.5625 MHz, held samples
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice
.param tone=1.5625meg amplitude=0.25

vg1 g1_source 0 0
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
vinp inp_source 0 sin(0.35 {amplitude} {tone})
vinn inn_source 0 sin(0.35 {-amplitude} {tone})

.control
set wr_singlescale
save ph0 heldp heldn xdut.tap0 xdut.tap1 xdut.tap2 xdut.tap3
tran 100p 2.3u
rusage tranpoints
wrdata tone0.txt v(ph0) v(heldp) v(heldn) v(xdut.tap0) v(xdut.tap1) v(xdut.tap2) v(xdut.tap3)
.endc
.end
