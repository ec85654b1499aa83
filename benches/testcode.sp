testcode: 12 dB setting, test mode on phase 0, inputs 0, +100 mV and -100 mV for two frames each
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include ../netlist/newsa.spice
.include adc_load.spice
.include fixture.spice

vg1 g1_source 0 {vdd}
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 pwl(0 0 0.3u 0 {0.3u+edge} {vdd})
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
vph1_stretch ph1_stretch 0 0
* inputs change a little ahead of frames 3 and 5, so frames 2, 4 and 6 are settled
vinp inp_source 0 pwl(0 0.35 0.95u 0.35 {0.95u+edge} 0.40 1.62u 0.40 {1.62u+edge} 0.30)
vinn inn_source 0 pwl(0 0.35 0.95u 0.35 {0.95u+edge} 0.30 1.62u 0.30 {1.62u+edge} 0.40)

.control
set wr_singlescale
save tclk tdo tframe
tran 100p 2.4u
wrdata testcode.txt v(tclk) v(tframe) v(tdo)
.endc
.end
