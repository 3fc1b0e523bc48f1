`timescale 1ns / 1ps

module ctrl_bench;

  localparam logic [8:0] RESET_WORD = {4'd6, 1'b0, 4'd0};

  // 50 MHz sclk, data and sload moved 2 ns clear of the sclk edges as the tester does
  localparam real HALF_NS = 10.0;
  localparam real GAP_NS = 2.0;
  localparam real LOAD_NS = 20.0;

  localparam real PI = 3.141592653589793;
  localparam real TONE_VOLTS = 0.1;
  localparam real SETTLE_NS = 3000.0;
  localparam int WINDOW_NS = 2000;

  // model response limits
  localparam real GAIN_MIN_DB = 5.0;
  localparam real GAIN_MAX_DB = 7.0;
  localparam real IMAGE_MIN_DB = 28.0;
  localparam real CODE_MOVE_MIN_DB = 4.0;
  localparam real SHORT_MAX_DB = -40.0;

  localparam real END_NS = 200000.0;

  logic rst_n = 1'bx;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sload = 1'b0;
  logic sdo;
  logic short;
  logic [3:0] code, code_n, sel;

  real in_i = 0.0, in_q = 0.0, out_i, out_q;
  real tone_hz = 0.0;
  real tone_sign = 1.0;

  ossiq_ctrl ctrl (.rst_n, .sclk, .sdi, .sload, .sdo, .code, .code_n, .short, .sel);
  ossiq_filter filter (.in_i, .in_q, .code, .short, .out_i, .out_q);

  int failures = 0;
  int checks = 0;
  logic [8:0] shift_model = RESET_WORD;
  logic [8:0] latch_model = RESET_WORD;
  bit load_due = 0;

  // checks

  task automatic expect_equal(input string what, input logic [8:0] got, input logic [8:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %b, expected %b", what, $realtime, got, want);
    end
  endtask

  task automatic expect_range(input string what, input real value, input real low, input real high);
    checks++;
    if (!(value >= low && value <= high)) begin
      failures++;
      $display("FAIL %s: %0.2f dB, expected %0.2f to %0.2f dB", what, value, low, high);
    end
  endtask

  task automatic check_latch(input string what);
    expect_equal({what, ", latch"}, {code, short, sel}, latch_model);
    expect_equal({what, ", code_n"}, {5'd0, code_n}, {5'd0, ~latch_model[8:5]});
  endtask

  task automatic check_sdo(input string what);
    expect_equal({what, ", sdo"}, {8'd0, sdo}, {8'd0, shift_model[8]});
  endtask

  // serial port

  // one bit, falling edge to falling edge, with any pending load pulsed in its low phase
  task automatic clock_bit(input logic value);
    #(GAP_NS);
    sdi = value;
    if (load_due) begin
      load_due = 0;
      sload = 1'b1;
      latch_model = shift_model;
      #(GAP_NS) check_latch("load in a running clock");
      #(HALF_NS - 3 * GAP_NS) sload = 1'b0;
      #(GAP_NS);
    end else begin
      #(HALF_NS - GAP_NS);
    end

    sclk = 1'b1;
    shift_model = {shift_model[7:0], value};
    #(GAP_NS);
    check_sdo("shift");
    check_latch("shift");
    #(HALF_NS - GAP_NS) sclk = 1'b0;
  endtask

  task automatic shift_word(input logic [8:0] word);
    for (int bit_index = 8; bit_index >= 0; bit_index--)
      clock_bit(word[bit_index]);
  endtask

  // sload raised after the last falling edge, sclk held low
  task automatic load_stopped(input string what);
    #(GAP_NS) sload = 1'b1;
    latch_model = shift_model;
    #(GAP_NS) check_latch({what, ", sload high"});
    #(LOAD_NS - GAP_NS) sload = 1'b0;
    #(GAP_NS) check_latch({what, ", sload low"});
    check_sdo(what);
  endtask

  // complement first so that every latch bit and every shift stage moves
  task automatic send_pair(input logic [8:0] word, input bit running);
    shift_word(~word);
    if (running) load_due = 1;
    else load_stopped("stopped clock, complement");
    shift_word(word);
    if (running) load_due = 1;
    else load_stopped("stopped clock, word");
  endtask

  // a running load lands in the next low phase, so one more bit carries it
  task automatic flush_load();
    if (load_due) clock_bit(1'b0);
  endtask

  task automatic load_word(input logic [3:0] new_code, input logic new_short, input logic [3:0] new_sel);
    shift_word({new_code, new_short, new_sel});
    load_stopped("model setting");
  endtask

  // resets

  task automatic reset_pulse(input string what);
    #(GAP_NS) rst_n = 1'b0;
    shift_model = RESET_WORD;
    latch_model = RESET_WORD;
    #(GAP_NS);
    check_latch({what, ", rst_n low"});
    check_sdo({what, ", rst_n low"});
    #(HALF_NS) rst_n = 1'b1;
    #(GAP_NS);
    check_latch({what, ", rst_n high"});
    check_sdo({what, ", rst_n high"});
  endtask

  // filter model

  always #0.5 begin
    in_i = TONE_VOLTS * $cos(2.0 * PI * tone_hz * $realtime * 1.0e-9);
    in_q = tone_sign * TONE_VOLTS * $sin(2.0 * PI * tone_hz * $realtime * 1.0e-9);
  end

  // gain of out_i + j out_q at the drive's own frequency, +hz or -hz, over whole cycles
  task automatic tone_gain(input real hz, input real sign, output real gain_db);
    real phase, real_part, imag_part, magnitude;
    tone_hz = hz;
    tone_sign = sign;
    #(SETTLE_NS);

    real_part = 0.0;
    imag_part = 0.0;
    for (int step = 0; step < WINDOW_NS; step++) begin
      #1;
      phase = 2.0 * PI * hz * $realtime * 1.0e-9;
      real_part += out_i * $cos(phase) + sign * out_q * $sin(phase);
      imag_part += out_q * $cos(phase) - sign * out_i * $sin(phase);
    end

    magnitude = $sqrt(real_part * real_part + imag_part * imag_part) / WINDOW_NS / TONE_VOLTS;
    gain_db = magnitude > 1.0e-12 ? 20.0 * $log10(magnitude) : -240.0;
    $display("model: code %0d short %0d, %0.1f MHz, gain %0.2f dB", code, short, sign * hz / 1.0e6, gain_db);
  endtask

  task automatic check_model();
    real wanted_db, image_db, high_tuned_db, high_low_code_db, upper_tuned_db, upper_high_code_db;
    real shorted_db, restored_db;

    load_word(4'd6, 1'b0, 4'd0);
    tone_gain(2.5e6, 1.0, wanted_db);
    tone_gain(2.5e6, -1.0, image_db);
    expect_range("model gain at +2.5 MHz, code 6", wanted_db, GAIN_MIN_DB, GAIN_MAX_DB);
    expect_range("model image rejection, code 6", wanted_db - image_db, IMAGE_MIN_DB, 1000.0);

    // a lower code moves the centre up, a higher code moves it down
    tone_gain(4.5e6, 1.0, high_tuned_db);
    tone_gain(3.5e6, 1.0, upper_tuned_db);
    load_word(4'd0, 1'b0, 4'd0);
    tone_gain(4.5e6, 1.0, high_low_code_db);
    expect_range("model rise at +4.5 MHz, code 6 to 0", high_low_code_db - high_tuned_db,
                 CODE_MOVE_MIN_DB, 1000.0);
    load_word(4'd15, 1'b0, 4'd0);
    tone_gain(3.5e6, 1.0, upper_high_code_db);
    expect_range("model fall at +3.5 MHz, code 6 to 15", upper_tuned_db - upper_high_code_db,
                 CODE_MOVE_MIN_DB, 1000.0);

    load_word(4'd6, 1'b1, 4'd0);
    tone_gain(2.5e6, 1.0, shorted_db);
    expect_range("model gain with the input short on", shorted_db, -1000.0, SHORT_MAX_DB);
    load_word(4'd6, 1'b0, 4'd0);
    tone_gain(2.5e6, 1.0, restored_db);
    expect_range("model gain with the short off again", restored_db, GAIN_MIN_DB, GAIN_MAX_DB);
    tone_hz = 0.0;
  endtask

  // sequences

  initial begin : sequences
    logic [8:0] words[$];
    logic [8:0] pattern;

    // power-up in reset, then a load with no new data keeps the reset word
    #(GAP_NS) rst_n = 1'b0;
    #(GAP_NS);
    check_latch("power-up, rst_n low");
    check_sdo("power-up, rst_n low");
    #(HALF_NS) rst_n = 1'b1;
    load_stopped("load after reset, no new data");

    // the reset word leaves on sdo while the first word shifts in
    shift_word(9'h155);
    load_stopped("first word");

    // every latch bit and sdo at both levels, both load orders
    words = '{9'h000, 9'h1ff, 9'h155, 9'h0aa, RESET_WORD};
    for (int bit_index = 0; bit_index < 9; bit_index++) words.push_back(9'd1 << bit_index);
    pattern = 9'h05b;
    for (int count = 0; count < 6; count++) begin
      pattern = {pattern[7:0], pattern[8] ^ pattern[4]};
      words.push_back(pattern);
    end
    foreach (words[index]) send_pair(words[index], index % 2);
    flush_load();

    // reset in the middle of a word, with no sclk edge
    shift_word(9'h1ff);
    load_stopped("before the reset");
    for (int bit_index = 0; bit_index < 4; bit_index++) clock_bit(1'b1);
    reset_pulse("reset mid-word");
    load_stopped("load after a mid-word reset");

    // sload high while rst_n rises
    shift_word(9'h0f3);
    load_stopped("before the reset with sload high");
    #(GAP_NS) sload = 1'b1;
    latch_model = shift_model;
    reset_pulse("sload high through the reset");
    #(HALF_NS) sload = 1'b0;
    #(GAP_NS) check_latch("sload high through the reset, sload low");
    shift_word(9'h000);
    load_stopped("after the reset with sload high");

    check_model();

    $display("ctrl_bench: %0d checks, %0d failures", checks, failures);
    $display("ctrl_bench: end");
    $finish;
  end

  initial begin
    #(END_NS);
    $display("ctrl_bench: no end by %0.0f ns", END_NS);
    $fatal(1);
  end

endmodule
