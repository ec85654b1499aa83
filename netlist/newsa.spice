* the amplifier with its production-test counter; the counter is co-simulated through d_cosim
.subckt newsa vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en test sel1 sel0 tclk tdo tframe
xcore vdd vss inp inn outp outn vcm ibias ph0 ph1 ph2 ph3 g1 g0 en tap3 tap2 tap1 tap0 newsa_core

* logic inputs at half the nominal supply; the model's first entry is the vector's top bit
atest_in [tap3 tap2 tap1 tap0 sel1 sel0 test tclk] [d7 d6 d5 d4 d3 d2 d1 d0] logic_in
.model logic_in adc_bridge in_low=0.54 in_high=0.54 rise_delay=10p fall_delay=10p
acounter [d7 d6 d5 d4 d3 d2 d1 d0] [q1 q0] null test_counter
.model test_counter d_cosim simulation="$ROOT/build/cosim/test_counter.so"
atest_out [q1 q0] [tframe tdo] logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15
.ends newsa
