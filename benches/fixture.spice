* supply, references, clocks and logic pins of a whole-amplifier bench; every signal comes
* through 50 ohm with 100 ps edges, and each output is held by a switch and 1 pF
.param period=10n edge=100p tclk_period={period*32/31}

vsupply vdd 0 {vdd}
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

rtclk tclk_source tclk 50
rg1 g1_source g1 50
rg0 g0_source g0 50
ren en_source en 50
rtest test_source test 50
rsel1 sel1_source sel1 50
rsel0 sel0_source sel0 50
rinp inp_source inp 50
rinn inn_source inn 50

xdut vdd 0 inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe dut
xloadp outp heldp ph0 ph2 vdd 0 adc_load
xloadn outn heldn ph0 ph2 vdd 0 adc_load
