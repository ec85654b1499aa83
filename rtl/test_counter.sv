`timescale 1ns / 1ps

module test_counter (
    input  logic tclk,
    input  logic test,
    input  logic sel1,
    input  logic sel0,
    input  logic tap3,
    input  logic tap2,
    input  logic tap1,
    input  logic tap0,
    output logic tdo,
    output logic tframe
);

  // reset release synchroniser
  logic [1:0] release_sync;
  always_ff @(posedge tclk or negedge test)
    if (!test) release_sync <= 2'b00;
    else release_sync <= {release_sync[0], 1'b1};

  logic run_n;
  assign run_n = release_sync[1];

  // phase select
  logic tap_selected;
  always_comb
    case ({sel1, sel0})
      2'b00:   tap_selected = tap0;
      2'b01:   tap_selected = tap1;
      2'b10:   tap_selected = tap2;
      default: tap_selected = tap3;
    endcase

  // tap synchroniser
  logic [1:0] tap_sync;
  always_ff @(posedge tclk or negedge run_n)
    if (!run_n) tap_sync <= 2'b00;
    else tap_sync <= {tap_sync[0], tap_selected};

  logic sample;
  assign sample = tap_sync[1];

  // frame counter, accumulator and shift register
  logic [4:0] slot;
  logic [5:0] sum;
  logic [5:0] shift;
  logic [2:0] bits_left;

  always_ff @(posedge tclk or negedge run_n)
    if (!run_n) begin
      slot      <= '0;
      sum       <= '0;
      shift     <= '0;
      bits_left <= '0;
    end else begin
      slot <= slot + 5'd1;
      if (slot == 5'd31) begin
        sum       <= '0;
        shift     <= sum + {5'd0, sample};
        bits_left <= 3'd6;
      end else begin
        sum <= sum + {5'd0, sample};
        if (bits_left != 3'd0) begin
          shift     <= {shift[4:0], 1'b0};
          bits_left <= bits_left - 3'd1;
        end
      end
    end

  assign tdo    = shift[5];
  assign tframe = bits_left != 3'd0;

endmodule
