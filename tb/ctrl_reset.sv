`timescale 1ns / 1ps

module ctrl_reset;

  localparam int OUTPUT_BITS = 14;
  localparam int SEED = 20261222;
  localparam int SCRAMBLE_STEPS = 400;
  localparam real HALF_NS = 10.0;
  // covers a unit-delay cell netlist from rst_n to every output
  localparam real SETTLE_NS = 5.0;

  logic rst_n = 1'bx;
  logic sclk = 1'bx;
  logic sdi = 1'bx;
  logic sload = 1'bx;
  wire sdo;
  wire short;
  wire [3:0] code, code_n, sel;

  ossiq_ctrl ctrl (.rst_n, .sclk, .sdi, .sload, .sdo, .code, .code_n, .short, .sel);

  wire [OUTPUT_BITS-1:0] outputs = {sdo, code, code_n, short, sel};
  logic [OUTPUT_BITS-1:0] seen_unknown = '0;
  int samples = 0;
  int seed = SEED;

  task automatic sample(input string phase);
    samples++;
    for (int index = 0; index < OUTPUT_BITS; index++)
      if ($isunknown(outputs[index]) && !seen_unknown[index]) begin
        seen_unknown[index] = 1'b1;
        $display("ctrl_reset: output bit %0d unknown in %s at %0.1f ns", index, phase, $realtime);
      end
  endtask

  function automatic logic any_level();
    case ($unsigned($random(seed)) % 4)
      0: return 1'b0;
      1: return 1'b1;
      2: return 1'bx;
      default: return 1'bz;
    endcase
  endfunction

  initial begin
    // inputs unknown at power-up, then reset asserted
    #(HALF_NS) rst_n = 1'b0;
    #(SETTLE_NS);
    sample("reset with unknown inputs");

    // sclk, sdi and sload unknown, floating or toggling under reset
    for (int step = 0; step < SCRAMBLE_STEPS; step++) begin
      sclk = any_level();
      sdi = any_level();
      sload = any_level();
      #(1 + $unsigned($random(seed)) % 4);
      sample("reset with scrambled inputs");
    end

    // release with sclk low and sload low, while sdi stays unknown
    sclk = 1'b0;
    sload = 1'b0;
    sdi = 1'bx;
    #(SETTLE_NS) rst_n = 1'b1;
    repeat (10) #(SETTLE_NS) sample("release, no clock");

    // a known word shifted and loaded
    for (int bit_index = 0; bit_index < 9; bit_index++) begin
      sdi = bit_index[0];
      #(HALF_NS) sclk = 1'b1;
      #(SETTLE_NS) sample("shift after release");
      #(HALF_NS - SETTLE_NS) sclk = 1'b0;
    end
    #(SETTLE_NS) sload = 1'b1;
    #(HALF_NS) sload = 1'b0;
    #(SETTLE_NS) sample("load after release");

    $display("ctrl_reset: %0d samples, %0d of %0d output bits unknown", samples, $countones(seen_unknown),
             OUTPUT_BITS);
    $display("ctrl_reset: end");
    $finish;
  end

endmodule
