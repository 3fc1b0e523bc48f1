`timescale 1ns / 1ps

module ossiq_replica #(
  parameter real T_UNIT_NS = 49.6,
  parameter int SEED = 1
) (
  input  logic       enable,
  input  logic [3:0] code,
  output logic       rclk
);

  localparam real FIXED_UNITS = 14.5;

  // rc follows a straight line from rc_start at start_ns, so a drift goes on while the replica is off
  real rc_start = 1.0;
  real drift_per_ms = 0.0;
  realtime start_ns = 0.0;
  bit running = 1'b0;

  function automatic real rc_now();
    return rc_start + drift_per_ms * ($realtime - start_ns) * 1.0e-6;
  endfunction

  function automatic real period_ns(input int trial_code);
    return rc_now() * T_UNIT_NS * (FIXED_UNITS + trial_code);
  endfunction

  task automatic set_rc(input real rc);
    rc_start = rc;
    drift_per_ms = 0.0;
    start_ns = $realtime;
  endtask

  task automatic set_drift(input real per_ms);
    rc_start = rc_now();
    drift_per_ms = per_ms;
    start_ns = $realtime;
  endtask

  int seed = SEED;

  initial rclk = 1'b0;

  // a start-up delay drawn afresh at each enable, so the edges keep no fixed phase to refclk
  always @(posedge enable) begin
    running = 1'b0;
    #(period_ns(code) * ($unsigned($random(seed)) % 1000) / 1000.0);
    running = enable === 1'b1;
  end

  // the half period is taken at each edge, so a new code shows within one period
  always begin : oscillate
    wait (running && enable === 1'b1 && !$isunknown(code));
    #(period_ns(code) / 2.0);
    rclk = enable === 1'b1 && running ? !rclk : 1'b0;
  end

  always @(enable)
    if (enable !== 1'b1) begin
      running = 1'b0;
      rclk = 1'b0;
    end

endmodule
