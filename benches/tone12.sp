tone12: 12 dB setting, 0.2 V differential peak-to-peak at 1 MHz, held samples and supply power
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice
.param tone=1meg amplitude=0.05

vg1 g1_source 0 {vdd}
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
save ph0 heldp heldn vdd vsupply#branch
tran 100p 1.2u
rusage tranpoints
wrdata tone12.txt v(ph0) v(heldp) v(heldn) v(vdd) i(vsupply)
.endc
.end
