sweep12: 12 dB setting, two small dc inputs, then sixteen tones on 1.5625 MHz bins
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.include fixture.spice
* tones of 4 mV per side (8 mV differential) with Schroeder phases for a low crest factor
.param f0=1.5625meg start=0.4u dc_step=12.5m a=4m
.func tones(t) {a*(cos(2*pi*1*f0*t) + cos(2*pi*2*f0*t-pi*1/16) + cos(2*pi*3*f0*t-pi*3/16)
+ + cos(2*pi*4*f0*t-pi*6/16) + cos(2*pi*5*f0*t-pi*10/16) + cos(2*pi*6*f0*t-pi*15/16)
+ + cos(2*pi*7*f0*t-pi*21/16) + cos(2*pi*8*f0*t-pi*28/16) + cos(2*pi*9*f0*t-pi*36/16)
+ + cos(2*pi*10*f0*t-pi*45/16) + cos(2*pi*11*f0*t-pi*55/16) + cos(2*pi*12*f0*t-pi*66/16)
+ + cos(2*pi*13*f0*t-pi*78/16) + cos(2*pi*14*f0*t-pi*91/16) + cos(2*pi*15*f0*t-pi*105/16)
+ + cos(2*pi*16*f0*t-pi*120/16))}

vg1 g1_source 0 {vdd}
vg0 g0_source 0 0
ven en_source 0 {vdd}
vtest test_source 0 0
vtclk tclk_source 0 0
vsel1 sel1_source 0 0
vsel0 sel0_source 0 0
binp inp_source 0 v = 0.35 + (time < start/2 ? dc_step : time < start ? -dc_step : tones(time-start))
binn inn_source 0 v = 0.35 - (time < start/2 ? dc_step : time < start ? -dc_step : tones(time-start))

.control
set wr_singlescale
save ph0 heldp heldn
tran 100p 1.25u
rusage tranpoints
wrdata sweep12.txt v(ph0) v(heldp) v(heldn)
.endc
.end
