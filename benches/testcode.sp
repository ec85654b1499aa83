testcode: 12 dB setting, test mode on phase 0, inputs 0, +100 mV and -100 mV for one frame each
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include ../netlist/newsa.spice
.include dut_counting.spice
.include adc_load.spice
.include fixture.spice

vg1 g1_source 0 {vdd}
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 pwl(0 0 20n 0 {20n+edge} {vdd})
vtclk tclk_source 0 pulse(0 {vdd} 1n {edge} {edge} {tclk_period/2-edge} {tclk_period})
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
* frame 0 carries the synchroniser fill; frames 1 to 3 count the tap from 352, 682 and 1013 ns,
* and each input step falls in the 10 ns gap between two counting windows, less the loop's lag
vinp inp_source 0 pwl(0 0.35 660n 0.35 {660n+edge} 0.40 990n 0.40 {990n+edge} 0.30)
vinn inn_source 0 pwl(0 0.35 660n 0.35 {660n+edge} 0.30 990n 0.30 {990n+edge} 0.40)

.control
set wr_singlescale
save tclk tdo tframe
tran 100p 1.46u
rusage tranpoints
wrdata testcode.txt v(tclk) v(tframe) v(tdo)
.endc
.end
