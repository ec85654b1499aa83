gains: 0, 6 and 12 dB settings in turn at 1 MHz, 0.8 V differential peak-to-peak out
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice
.param tone=1meg

vg1 g1_source 0 pwl(0 0 2.2u 0 {2.2u+edge} {vdd})
vg0 g0_source 0 pwl(0 0 1.1u 0 {1.1u+edge} {vdd} 2.2u {vdd} {2.2u+edge} 0)
ven en_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
binp inp_source 0 v = 0.35 + (time < 1.1u ? 0.2 : time < 2.2u ? 0.1 : 0.05) * sin(2*pi*tone*time)
binn inn_source 0 v = 0.35 - (time < 1.1u ? 0.2 : time < 2.2u ? 0.1 : 0.05) * sin(2*pi*tone*time)

.control
set wr_singlescale
save ph0 heldp heldn
tran 100p 3.3u
rusage tranpoints
wrdata gains.txt v(ph0) v(heldp) v(heldn)
.endc
.end
