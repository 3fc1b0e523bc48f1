`timescale 1ns / 1ps

module ctrl_reset;

  localparam int OUTPUT_BITS = 23;
  localparam int SEED = 20261222;
  localparam int SCRAMBLE_STEPS = 400;
  localparam real HALF_NS = 10.0;
  localparam real REFCLK_HALF_NS = 31.25;
  localparam real RCLK_HALF_NS = 500.0;
  localparam int SEARCH_SAMPLES = 400;
  // covers a unit-delay cell netlist from rst_n to every output
  localparam real SETTLE_NS = 5.0;

  logic rst_n = 1'bx;
  logic sclk = 1'bx;
  logic sdi = 1'bx;
  logic sload = 1'bx;
  logic refclk = 1'bx;
  logic pd = 1'bx;
  logic rclk = 1'bx;
  wire sdo, ren, short;
  wire [3:0] code, code_n, sel, trial, trial_n;

  ossiq_ctrl ctrl (.rst_n, .sclk, .sdi, .sload, .sdo, .refclk, .pd, .rclk, .ren, .trial, .trial_n, .code, .code_n,
                   .short, .sel);

  wire [OUTPUT_BITS-1:0] outputs = {sdo, ren, trial, trial_n, code, code_n, short, sel};
  bit refclk_running = 0;
  bit rclk_running = 0;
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

  always begin
    wait (refclk_running);
    #(REFCLK_HALF_NS) refclk = refclk_running ? !refclk : refclk;
  end

  always begin
    wait (rclk_running);
    #(RCLK_HALF_NS) rclk = rclk_running ? !rclk : rclk;
  end

  task automatic send_word(input logic [11:0] word, input string phase);
    for (int bit_index = 11; bit_index >= 0; bit_index--) begin
      sdi = word[bit_index];
      #(HALF_NS) sclk = 1'b1;
      #(SETTLE_NS) sample(phase);
      #(HALF_NS - SETTLE_NS) sclk = 1'b0;
    end
    #(SETTLE_NS) sload = 1'b1;
    #(HALF_NS) sload = 1'b0;
    #(SETTLE_NS) sample(phase);
  endtask

  initial begin
    // inputs unknown at power-up, then reset asserted
    #(HALF_NS) rst_n = 1'b0;
    #(SETTLE_NS);
    sample("reset with unknown inputs");

    // every input unknown, floating or toggling under reset
    for (int step = 0; step < SCRAMBLE_STEPS; step++) begin
      sclk = any_level();
      sdi = any_level();
      sload = any_level();
      refclk = any_level();
      pd = any_level();
      rclk = any_level();
      #(1 + $unsigned($random(seed)) % 4);
      sample("reset with scrambled inputs");
    end

    // release with sclk, sload and pd low and refclk stopped, while sdi and rclk stay unknown
    sclk = 1'b0;
    sload = 1'b0;
    pd = 1'b0;
    refclk = 1'b0;
    sdi = 1'bx;
    rclk = 1'bx;
    #(SETTLE_NS) rst_n = 1'b1;
    repeat (10) #(SETTLE_NS) sample("release, no clock");

    // refclk on with the loop idle, then a known word shifted and loaded
    refclk_running = 1;
    repeat (10) #(REFCLK_HALF_NS) sample("refclk after release");
    send_word(12'h555, "shift after release");

    // the loop's code on the pins through a search, the replica running once enabled
    rclk = 1'b0;
    rclk_running = 1;
    send_word({1'b0, 1'b0, 1'b1, 9'd0}, "search request");
    repeat (SEARCH_SAMPLES) #(REFCLK_HALF_NS * 7) sample("search");

    $display("ctrl_reset: %0d samples, %0d of %0d output bits unknown", samples, $countones(seen_unknown),
             OUTPUT_BITS);
    $display("ctrl_reset: end");
    $finish;
  end

endmodule
