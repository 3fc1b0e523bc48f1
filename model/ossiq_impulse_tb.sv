`timescale 1ns / 1ps

module ossiq_impulse_tb;

  real in_i = 0.0, in_q = 0.0, out_i, out_q;
  logic [3:0] code = 4'd6;
  logic short = 1'b0;

  ossiq_filter dut (.*);

  // a 1 V pulse seen by exactly one model step, then the outputs once a step, both read
  // half a step away from the model's own edges
  task automatic pulse(input bit on_q, input int length, input integer fd);
    if (on_q) in_q = 1.0; else in_i = 1.0;
    #1.0;
    in_i = 0.0;
    in_q = 0.0;
    repeat (length) begin
      #0.25;
      $fdisplay(fd, "%.12e %.12e", out_i, out_q);
      #0.75;
    end
  endtask

  initial begin : run
    int value, length;
    string path;
    integer fd;
    length = 12000;
    if ($value$plusargs("code=%d", value)) code = value[3:0];
    void'($value$plusargs("length=%d", length));
    if (!$value$plusargs("out=%s", path)) $fatal(1, "ossiq_impulse_tb: no +out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "ossiq_impulse_tb: cannot write %s", path);

    // I alone, then Q alone once the first response has died away
    #0.5;
    pulse(1'b0, length, fd);
    pulse(1'b1, length, fd);
    $fclose(fd);
    $finish;
  end

endmodule
