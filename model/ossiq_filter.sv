`timescale 1ns / 1ps

module ossiq_filter #(
  parameter real STEP_NS = 1.0
) (
  input  real        in_i,
  input  real        in_q,
  input  logic [3:0] code,
  input  logic       short,
  output real        out_i,
  output real        out_q
);

  localparam real PI = 3.141592653589793;
  localparam real FIXED_UNITS = 15.0;
  localparam real W_O = 2.0 * PI * 1.5e6;
  localparam real W_C = 2.0 * PI * 2.5e6;
  localparam int PARAMETER_COUNT = 21;

  // rates in rad/s at code_measured, signed as they enter each integrator
  real code_measured = 6.0;

  // a testbench may clear this to stop the steps through long runs that need no filter
  bit stepping = 1'b1;

  real s1_in_i = -2.0 * W_O,  s1_in_q = -2.0 * W_O;
  real s1_damp_i = -W_O,      s1_damp_q = -W_O;
  real s1_cross_i = -W_C,     s1_cross_q = W_C;

  real b1_in_i = -W_O,        b1_in_q = -W_O;
  real b1_damp_i = -W_O,      b1_damp_q = -W_O;
  real b1_back_i = W_O,       b1_back_q = W_O;
  real b1_cross_i = -W_C,     b1_cross_q = W_C;

  real b2_in_i = -W_O,        b2_in_q = -W_O;
  real b2_damp_i = 0.0,       b2_damp_q = 0.0;
  real b2_cross_i = -W_C,     b2_cross_q = W_C;

  // stage 1, int1 and int2 outputs
  real s1_i = 0.0, s1_q = 0.0, b1_i = 0.0, b1_q = 0.0, b2_i = 0.0, b2_q = 0.0;

  assign out_i = b2_i;
  assign out_q = b2_q;

  // parameter file, one "name value" pair a line, every name exactly once
  initial begin : load
    string path, name;
    real value;
    integer fd, count;
    string seen[$];
    if ($value$plusargs("model_params=%s", path)) begin
      fd = $fopen(path, "r");
      if (fd == 0) $fatal(1, "ossiq_filter: cannot open %s", path);
      while (!$feof(fd)) begin
        count = $fscanf(fd, "%s %f\n", name, value);
        if (count != 2) $fatal(1, "ossiq_filter: unreadable line in %s", path);
        foreach (seen[j])
          if (seen[j] == name) $fatal(1, "ossiq_filter: %s given twice in %s", name, path);
        seen.push_back(name);
        if (name == "code_measured") code_measured = value;
        else if (name == "s1_in_i") s1_in_i = value;
        else if (name == "s1_in_q") s1_in_q = value;
        else if (name == "s1_damp_i") s1_damp_i = value;
        else if (name == "s1_damp_q") s1_damp_q = value;
        else if (name == "s1_cross_i") s1_cross_i = value;
        else if (name == "s1_cross_q") s1_cross_q = value;
        else if (name == "b1_in_i") b1_in_i = value;
        else if (name == "b1_in_q") b1_in_q = value;
        else if (name == "b1_damp_i") b1_damp_i = value;
        else if (name == "b1_damp_q") b1_damp_q = value;
        else if (name == "b1_back_i") b1_back_i = value;
        else if (name == "b1_back_q") b1_back_q = value;
        else if (name == "b1_cross_i") b1_cross_i = value;
        else if (name == "b1_cross_q") b1_cross_q = value;
        else if (name == "b2_in_i") b2_in_i = value;
        else if (name == "b2_in_q") b2_in_q = value;
        else if (name == "b2_damp_i") b2_damp_i = value;
        else if (name == "b2_damp_q") b2_damp_q = value;
        else if (name == "b2_cross_i") b2_cross_i = value;
        else if (name == "b2_cross_q") b2_cross_q = value;
        else $fatal(1, "ossiq_filter: unknown parameter %s in %s", name, path);
      end
      $fclose(fd);
      if (seen.size() != PARAMETER_COUNT)
        $fatal(1, "ossiq_filter: %0d of %0d parameters in %s", seen.size(), PARAMETER_COUNT, path);
    end
  end

  // every rate is a conductance over the bank's capacitance, so it scales with the unit count
  function automatic real code_scale(input logic [3:0] c);
    return (FIXED_UNITS + code_measured) / (FIXED_UNITS + c);
  endfunction

  // complex integrators, I and Q cross-coupled
  task automatic slopes(input real k, input real ui, input real uq,
                        input real x0, input real x1, input real x2,
                        input real x3, input real x4, input real x5,
                        output real d0, output real d1, output real d2,
                        output real d3, output real d4, output real d5);
    d0 = k * (s1_in_i * ui + s1_damp_i * x0 + s1_cross_i * x1);
    d1 = k * (s1_in_q * uq + s1_damp_q * x1 + s1_cross_q * x0);
    d2 = k * (b1_in_i * x0 + b1_damp_i * x2 + b1_back_i * x4 + b1_cross_i * x3);
    d3 = k * (b1_in_q * x1 + b1_damp_q * x3 + b1_back_q * x5 + b1_cross_q * x2);
    d4 = k * (b2_in_i * x2 + b2_damp_i * x4 + b2_cross_i * x5);
    d5 = k * (b2_in_q * x3 + b2_damp_q * x5 + b2_cross_q * x4);
  endtask

  // fourth-order runge-kutta, inputs held over the step
  always begin : step
    real h, k, ui, uq;
    real a0, a1, a2, a3, a4, a5, b0, b1, b2, b3, b4, b5;
    real c0, c1, c2, c3, c4, c5, e0, e1, e2, e3, e4, e5;
    wait (stepping);
    #(STEP_NS);

    // an unknown code would scale every rate to infinity and leave the states at nan for good,
    // so the states hold until the controller drives known levels
    if (!$isunknown(code) && !$isunknown(short)) begin
      h = STEP_NS * 1.0e-9;
      k = code_scale(code);
      ui = short ? 0.0 : in_i;
      uq = short ? 0.0 : in_q;

      slopes(k, ui, uq, s1_i, s1_q, b1_i, b1_q, b2_i, b2_q, a0, a1, a2, a3, a4, a5);
      slopes(k, ui, uq, s1_i + h / 2 * a0, s1_q + h / 2 * a1, b1_i + h / 2 * a2,
             b1_q + h / 2 * a3, b2_i + h / 2 * a4, b2_q + h / 2 * a5, b0, b1, b2, b3, b4, b5);
      slopes(k, ui, uq, s1_i + h / 2 * b0, s1_q + h / 2 * b1, b1_i + h / 2 * b2,
             b1_q + h / 2 * b3, b2_i + h / 2 * b4, b2_q + h / 2 * b5, c0, c1, c2, c3, c4, c5);
      slopes(k, ui, uq, s1_i + h * c0, s1_q + h * c1, b1_i + h * c2,
             b1_q + h * c3, b2_i + h * c4, b2_q + h * c5, e0, e1, e2, e3, e4, e5);

      s1_i += h / 6 * (a0 + 2 * b0 + 2 * c0 + e0);
      s1_q += h / 6 * (a1 + 2 * b1 + 2 * c1 + e1);
      b1_i += h / 6 * (a2 + 2 * b2 + 2 * c2 + e2);
      b1_q += h / 6 * (a3 + 2 * b3 + 2 * c3 + e3);
      b2_i += h / 6 * (a4 + 2 * b4 + 2 * c4 + e4);
      b2_q += h / 6 * (a5 + 2 * b5 + 2 * c5 + e5);
    end
  end

endmodule
