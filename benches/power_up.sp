power_up: supply ramped from 0 with en tied high, 100 mV dc input at 12 dB, held output after settling
.include ../netlist/phase_unit.spice
.include ../netlist/newsa_core.spice
.include dut_idle.spice
.include adc_load.spice
.param period=10n edge=100p ramp_time=0.4u input=0.1

* the fixture's pins with a ramped supply; en follows the supply
vsupply vdd 0 pwl(0 0 {ramp_time} {vdd})
iref 0 ibias dc 10u
vvcm vcm_source 0 0.35
rvcm vcm_source vcm 50

vph0 ph0_source 0 pulse(0 {vdd} {0.0*period} {edge} {edge} {period/2-edge} {period})
vph1 ph1_source 0 pulse(0 {vdd} {0.25*period} {edge} {edge} {period/2-edge} {period})
vph2 ph2_source 0 pulse(0 {vdd} {0.5*period} {edge} {edge} {period/2-edge} {period})
vph3 ph3_source 0 pulse(0 {vdd} {0.75*period} {edge} {edge} {period/2-edge} {period})
rph0 ph0_source ph0 50
rph1 ph1_source ph1 50
rph2 ph2_source ph2 50
rph3 ph3_source ph3 50

rtclk 0 tclk 50
rg1 vdd g1 50
rg0 0 g0 50
ren vdd en 50
rtest 0 test 50
rsel1 0 sel1 50
rsel0 0 sel0 50
vinp inp_source 0 {0.35 + input/2}
vinn inn_source 0 {0.35 - input/2}
rinp inp_source inp 50
rinn inn_source inn 50

xdut vdd 0 inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe dut
xloadp outp heldp ph0 ph2 vdd 0 adc_load
xloadn outn heldn ph0 ph2 vdd 0 adc_load

.control
set wr_singlescale
save ph0 heldp heldn
tran 100p 1.2u
rusage tranpoints trantime
wrdata power_up.txt v(ph0) v(heldp) v(heldn)
.endc
.end
