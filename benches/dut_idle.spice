* the amplifier with test mode held off: the counter is held cleared and its input bridges
* draw no current, so the core stands alone and the deck carries no event-driven device
.subckt dut vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe
xcore vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en tap3 tap2 tap1 tap0 newsa_core
rtdo tdo vss 1meg
rtframe tframe vss 1meg
.ends dut
