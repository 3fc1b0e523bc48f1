`timescale 1ns / 1ps

module ossiq_tone_tb;

  localparam real PI = 3.141592653589793;
  localparam real SETTLE_NS = 6000.0;
  localparam int CYCLES = 10;

  real in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic [3:0] code = 4'd6;
  logic short = 1'b0;
  real frequency = 2.5e6;
  real q_sign = 1.0;

  ossiq_filter dut (.*);

  // the inputs change and the outputs are read off the model's steps, so nothing races
  initial begin
    #0.5;
    forever begin
      in_i = $cos(2.0 * PI * frequency * $realtime * 1.0e-9);
      in_q = q_sign * $sin(2.0 * PI * frequency * $realtime * 1.0e-9);
      #1.0;
    end
  end

  // amplitude of each output after settling, by correlation over whole cycles
  task automatic measure(input real sign, output real amplitude_i, output real amplitude_q);
    real sum_ci, sum_si, sum_cq, sum_sq, phase;
    int count;
    q_sign = sign;
    #(SETTLE_NS);
    count = $rtoi(CYCLES * 1.0e9 / frequency + 0.5);
    sum_ci = 0.0; sum_si = 0.0; sum_cq = 0.0; sum_sq = 0.0;
    repeat (count) begin
      #1.0;
      phase = 2.0 * PI * frequency * $realtime * 1.0e-9;
      sum_ci += out_i * $cos(phase); sum_si += out_i * $sin(phase);
      sum_cq += out_q * $cos(phase); sum_sq += out_q * $sin(phase);
    end
    amplitude_i = 2.0 * $sqrt(sum_ci * sum_ci + sum_si * sum_si) / count;
    amplitude_q = 2.0 * $sqrt(sum_cq * sum_cq + sum_sq * sum_sq) / count;
  endtask

  initial begin : run
    int value;
    real wanted_i, wanted_q, image_i, image_q;
    if ($value$plusargs("code=%d", value)) code = value[3:0];
    if ($value$plusargs("short=%d", value)) short = value[0];
    void'($value$plusargs("frequency=%f", frequency));
    #0.25;

    // Q lagging I is the wanted tone, Q leading the image
    measure(1.0, wanted_i, wanted_q);
    measure(-1.0, image_i, image_q);

    $display("code = %0d", code);
    $display("wanted_i = %.9e", wanted_i);
    $display("wanted_q = %.9e", wanted_q);
    $display("image_i = %.9e", image_i);
    $display("image_q = %.9e", image_q);
    $display("gain_i_db = %.6f", 20.0 * $log10(wanted_i));
    $display("gain_q_db = %.6f", 20.0 * $log10(wanted_q));
    $display("irr_i_db = %.6f", 20.0 * $log10(wanted_i / image_i));
    $display("irr_q_db = %.6f", 20.0 * $log10(wanted_q / image_q));
    $finish;
  end

endmodule
