* the amplifier with its production-test counter in d_cosim
.subckt dut vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe
xnewsa vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe newsa
.ends dut
