`timescale 1ns / 1ps

// d_cosim reorders scalar ports, so the co-simulated top takes one vector each way
module test_counter_cosim (
    input  logic [7:0] pins_in,
    output logic [1:0] pins_out
);

  test_counter counter (
      .tclk  (pins_in[0]),
      .test  (pins_in[1]),
      .sel0  (pins_in[2]),
      .sel1  (pins_in[3]),
      .tap0  (pins_in[4]),
      .tap1  (pins_in[5]),
      .tap2  (pins_in[6]),
      .tap3  (pins_in[7]),
      .tdo   (pins_out[0]),
      .tframe(pins_out[1])
  );

endmodule
