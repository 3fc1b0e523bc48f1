`timescale 1ns / 1ps

module ctrl_bench;

  localparam int WORD_BITS = 12;
  localparam logic [11:0] RESET_WORD = {1'b1, 1'b0, 1'b0, 4'd6, 1'b0, 4'd0};
  localparam logic [3:0] RESET_CODE = 4'd6;

  // 50 MHz sclk, data and sload moved 2 ns clear of the sclk edges as the tester does
  localparam real HALF_NS = 10.0;
  localparam real GAP_NS = 2.0;
  localparam real LOAD_NS = 20.0;
  // sclk held low after a load whose status is read
  localparam real READ_WAIT_NS = 1000.0;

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

  // loop, with the interval shortened to 125 us
  localparam real REFCLK_NS = 62.5;
  localparam int INTERVAL = 2000;
  localparam real INTERVAL_NS = INTERVAL * REFCLK_NS;
  localparam int TARGET = 259;
  localparam int PERIODS = 16;
  localparam int DISCARD = 2;
  localparam int HYSTERESIS = 3;
  localparam int RISES_PER_TRIAL = DISCARD + 1 + PERIODS;
  // a count lies within one of its real value; a drift moves it by up to one more during a check
  localparam real COUNT_SLACK = 1.05;
  localparam real DRIFT_SLACK = 2.5;
  localparam real SEARCH_MAX_NS = 400000.0;
  localparam real PD_LAG_NS = 2.0;

  localparam real END_NS = 30.0e6;

  logic rst_n = 1'bx;
  logic sclk = 1'b0;
  logic sdi = 1'b0;
  logic sload = 1'b0;
  logic refclk = 1'b0;
  logic pd = 1'b0;
  logic sdo, rclk, ren, short;
  logic [3:0] code, code_n, sel, trial, trial_n;

  real in_i = 0.0, in_q = 0.0, out_i, out_q;
  real tone_hz = 0.0;
  real tone_sign = 1.0;
  bit refclk_running = 0;

  ossiq_ctrl #(.INTERVAL(INTERVAL)) ctrl (.rst_n, .sclk, .sdi, .sload, .sdo, .refclk, .pd, .rclk, .ren, .trial,
                                         .trial_n, .code, .code_n, .short, .sel);
  ossiq_filter filter (.in_i, .in_q, .code, .short, .out_i, .out_q);
  ossiq_replica replica (.enable(ren), .code(trial), .rclk);

  int failures = 0;
  int checks = 0;
  logic [11:0] shift_model = RESET_WORD;
  logic [11:0] shift_known = '1;
  logic [11:0] latch_model = RESET_WORD;
  logic [10:0] status_model = {RESET_CODE, 7'd0};
  bit status_known = 1;
  bit capture_due = 0;
  bit shifted_model = 0;
  logic [3:0] loop_model = RESET_CODE;
  bit load_due = 0;

  function automatic logic [11:0] word(input bit forced, input bit background, input bit request,
                                       input logic [3:0] new_code, input bit new_short, input logic [3:0] new_sel);
    return {forced, background, request, new_code, new_short, new_sel};
  endfunction

  // checks

  task automatic expect_equal(input string what, input logic [11:0] got, input logic [11:0] want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL %s at %0.1f ns: %b, expected %b", what, $realtime, got, want);
    end
  endtask

  task automatic expect_true(input string what, input bit condition);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL %s at %0.1f ns", what, $realtime);
    end
  endtask

  task automatic expect_range(input string what, input real value, input real low, input real high);
    checks++;
    if (!(value >= low && value <= high)) begin
      failures++;
      $display("FAIL %s: %0.2f dB, expected %0.2f to %0.2f dB", what, value, low, high);
    end
  endtask

  // code pins follow the word while forced, else the loop
  task automatic check_latch(input string what);
    logic [3:0] want_code;
    want_code = latch_model[11] ? latch_model[8:5] : loop_model;
    expect_equal({what, ", latch"}, {3'd0, code, short, sel}, {3'd0, want_code, latch_model[4:0]});
    expect_equal({what, ", code_n"}, {8'd0, code_n}, {8'd0, ~want_code});
  endtask

  task automatic check_sdo(input string what);
    if (shift_known[11]) expect_equal({what, ", sdo"}, {11'd0, sdo}, {11'd0, shift_model[11]});
  endtask

  // serial port

  // no status capture before the first bit after reset
  task automatic model_load();
    latch_model = shift_model;
    if (shifted_model) capture_due = 1;
  endtask

  // the first rising edge after a load replaces bits 11:1 by the status
  task automatic model_shift(input logic value);
    shifted_model = 1;
    if (capture_due) begin
      shift_model = {status_model, value};
      shift_known = {{11{status_known}}, 1'b1};
      capture_due = 0;
    end else begin
      shift_model = {shift_model[10:0], value};
      shift_known = {shift_known[10:0], 1'b1};
    end
  endtask

  // one bit, falling edge to falling edge, with any pending load pulsed in its low phase
  task automatic clock_bit(input logic value);
    #(GAP_NS);
    sdi = value;
    if (load_due) begin
      load_due = 0;
      sload = 1'b1;
      model_load();
      #(GAP_NS) check_latch("load in a running clock");
      #(HALF_NS - 3 * GAP_NS) sload = 1'b0;
      #(GAP_NS);
    end else begin
      #(HALF_NS - GAP_NS);
    end

    sclk = 1'b1;
    model_shift(value);
    #(GAP_NS);
    check_sdo("shift");
    check_latch("shift");
    #(HALF_NS - GAP_NS) sclk = 1'b0;
  endtask

  task automatic shift_word(input logic [11:0] bits);
    for (int bit_index = WORD_BITS - 1; bit_index >= 0; bit_index--)
      clock_bit(bits[bit_index]);
  endtask

  // sload raised after the last falling edge, sclk held low
  task automatic load_stopped(input string what);
    #(GAP_NS) sload = 1'b1;
    model_load();
    #(GAP_NS) check_latch({what, ", sload high"});
    #(LOAD_NS - GAP_NS) sload = 1'b0;
    #(GAP_NS) check_latch({what, ", sload low"});
    check_sdo(what);
  endtask

  // complement first so that every latch bit and every shift stage moves
  task automatic send_pair(input logic [11:0] bits, input bit running);
    shift_word(~bits);
    if (running) load_due = 1;
    else load_stopped("stopped clock, complement");
    shift_word(bits);
    if (running) load_due = 1;
    else load_stopped("stopped clock, word");
  endtask

  // a running load lands in the next low phase, so one more bit carries it
  task automatic flush_load();
    if (load_due) clock_bit(1'b0);
  endtask

  task automatic load_word(input logic [11:0] bits, input string what);
    shift_word(bits);
    load_stopped(what);
  endtask

  // a load, a wait, then the same word again while the status taken at the load is shifted out
  task automatic read_status(input logic [11:0] bits, input logic [10:0] want, input string what);
    load_word(bits, {what, ", status load"});
    status_model = want;
    status_known = 1;
    #(READ_WAIT_NS);
    shift_word(bits);
    status_known = 0;
    load_stopped({what, ", after the read"});
  endtask

  // resets

  task automatic reset_pulse(input string what);
    #(GAP_NS) rst_n = 1'b0;
    shift_model = RESET_WORD;
    shift_known = '1;
    latch_model = RESET_WORD;
    loop_model = RESET_CODE;
    capture_due = 0;
    shifted_model = 0;
    #(GAP_NS);
    check_latch({what, ", rst_n low"});
    check_sdo({what, ", rst_n low"});
    #(HALF_NS) rst_n = 1'b1;
    #(GAP_NS);
    check_latch({what, ", rst_n high"});
    check_sdo({what, ", rst_n high"});
  endtask

  // filter model

  always begin
    wait (tone_hz != 0.0);
    #0.5;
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

    load_word(word(1, 0, 0, 4'd6, 0, 4'd0), "model setting");
    tone_gain(2.5e6, 1.0, wanted_db);
    tone_gain(2.5e6, -1.0, image_db);
    expect_range("model gain at +2.5 MHz, code 6", wanted_db, GAIN_MIN_DB, GAIN_MAX_DB);
    expect_range("model image rejection, code 6", wanted_db - image_db, IMAGE_MIN_DB, 1000.0);

    // a lower code moves the centre up, a higher code moves it down
    tone_gain(4.5e6, 1.0, high_tuned_db);
    tone_gain(3.5e6, 1.0, upper_tuned_db);
    load_word(word(1, 0, 0, 4'd0, 0, 4'd0), "model setting");
    tone_gain(4.5e6, 1.0, high_low_code_db);
    expect_range("model rise at +4.5 MHz, code 6 to 0", high_low_code_db - high_tuned_db,
                 CODE_MOVE_MIN_DB, 1000.0);
    load_word(word(1, 0, 0, 4'd15, 0, 4'd0), "model setting");
    tone_gain(3.5e6, 1.0, upper_high_code_db);
    expect_range("model fall at +3.5 MHz, code 6 to 15", upper_tuned_db - upper_high_code_db,
                 CODE_MOVE_MIN_DB, 1000.0);

    load_word(word(1, 0, 0, 4'd6, 1, 4'd0), "model setting");
    tone_gain(2.5e6, 1.0, shorted_db);
    expect_range("model gain with the input short on", shorted_db, -1000.0, SHORT_MAX_DB);
    load_word(word(1, 0, 0, 4'd6, 0, 4'd0), "model setting");
    tone_gain(2.5e6, 1.0, restored_db);
    expect_range("model gain with the short off again", restored_db, GAIN_MIN_DB, GAIN_MAX_DB);
    tone_hz = 0.0;
  endtask

  // replica and loop

  always begin
    wait (refclk_running);
    #(REFCLK_NS / 2) refclk = ~refclk;
  end

  // count the replica gives at a trial code now, from the model's own period
  function automatic real expected_count(input int trial_code);
    return PERIODS * replica.period_ns(trial_code) / REFCLK_NS;
  endfunction

  // codes the search can end on; a count within one of TARGET can go either way
  function automatic logic [15:0] search_codes();
    logic [15:0] partial, next;
    real count_now;
    partial = 16'd1;
    for (int bit_index = 3; bit_index >= 0; bit_index--) begin
      next = '0;
      for (int prefix = 0; prefix < 16; prefix++)
        if (partial[prefix]) begin
          count_now = expected_count(prefix | (1 << bit_index));
          if (count_now < TARGET + COUNT_SLACK) next[prefix | (1 << bit_index)] = 1'b1;
          if (count_now > TARGET + 1.0 - COUNT_SLACK) next[prefix] = 1'b1;
        end
      partial = next;
    end
    return partial;
  endfunction

  // no background step is due at this code, within slack counts
  function automatic bit in_band(input int loop_code, input real slack);
    bit down, up;
    down = loop_code > 0 && expected_count(loop_code) > TARGET + HYSTERESIS + slack;
    up = loop_code < 15 && expected_count(loop_code) <= TARGET + HYSTERESIS - slack &&
         expected_count(loop_code + 1) <= TARGET - HYSTERESIS - slack;
    return !down && !up;
  endfunction

  // complement and measurement length of every trial
  int rises = 0;
  bit measure_checks = 0;
  realtime check_starts[$];
  int steps_since_start = 0;
  int step_count = 0;
  logic [3:0] last_code;
  bit follow_steps = 0;
  real step_slack = COUNT_SLACK;

  always @(trial or trial_n)
    if (refclk_running) begin
      #0.1 expect_true("trial_n is the complement of trial", trial_n === ~trial);
    end

  always @(posedge rclk) begin
    rises++;
    expect_true("rclk runs only with ren high", ren === 1'b1);
  end

  always @(posedge ren) begin
    rises = 0;
    check_starts.push_back($realtime);
    steps_since_start = 0;
  end

  task automatic end_trial();
    if (measure_checks && pd === 1'b0)
      expect_true($sformatf("%0d replica rises in a trial, expected %0d", rises, RISES_PER_TRIAL),
                  rises == RISES_PER_TRIAL);
    rises = 0;
  endtask

  always @(negedge ren) end_trial();

  always @(trial)
    if (ren === 1'b1) end_trial();

  int code_changes = 0;

  always @(code) code_changes++;

  // background steps, one code at a time, one at most between check starts, each one due
  always @(code)
    if (follow_steps) begin
      expect_true($sformatf("loop code steps by one, %0d to %0d", last_code, code),
                  code == last_code + 1 || code + 1 == last_code);
      expect_true("at most one step between check starts", steps_since_start == 0);
      if (code + 1 == last_code)
        expect_true($sformatf("step down from %0d is due, count %0.1f", last_code, expected_count(last_code)),
                    expected_count(last_code) > TARGET + HYSTERESIS - step_slack);
      else
        expect_true($sformatf("step up from %0d is due, count %0.1f", last_code, expected_count(code)),
                    expected_count(code) <= TARGET - HYSTERESIS + step_slack);
      steps_since_start++;
      step_count++;
      last_code = code;
      loop_model = code;
    end

  // the first search after ren rises, within the worst search time
  task automatic wait_search(input string what);
    realtime start;
    start = $realtime;
    while (ren !== 1'b1 && $realtime - start < 1000.0) #10;
    expect_true({what, ", ren rises"}, ren === 1'b1);
    while (ren !== 1'b0 && $realtime - start < SEARCH_MAX_NS) #100;
    expect_true({what, ", search ends"}, ren === 1'b0);
    #(4 * REFCLK_NS);
  endtask

  task automatic search_at(input real rc, input string what);
    logic [15:0] allowed;
    replica.set_rc(rc);
    allowed = search_codes();
    load_word(word(0, 0, 1, 4'd0, 0, 4'd0), what);
    wait_search(what);
    loop_model = code;
    $display("loop: %s, rc %0.4f, code %0d", what, rc, code);
    expect_true($sformatf("%s, rc %0.3f: code %0d, allowed %b", what, rc, code, allowed),
                !$isunknown(code) && allowed[code]);
    check_latch(what);
  endtask

  // intervals with rc held, in which the code must stay and lie inside the band
  task automatic hold_steady(input int intervals, input string what);
    int steps_before;
    steps_before = step_count;
    #(intervals * INTERVAL_NS);
    $display("loop: %s, rc %0.4f, code %0d, %0d steps so far", what, replica.rc_now(), code, step_count);
    expect_true($sformatf("%s: %0d steps with rc held at %0.3f", what, step_count - steps_before, replica.rc_now()),
                step_count == steps_before);
    expect_true($sformatf("%s: code %0d inside the band", what, code), in_band(code, COUNT_SLACK));
  endtask

  task automatic check_loop();
    logic [11:0] background_word;
    logic [3:0] held_code;
    int pin_changes;

    // reset with the loop idle, then refclk on
    status_known = 0;
    reset_pulse("loop reset");
    refclk_running = 1;
    filter.stepping = 0;
    #(10 * REFCLK_NS);
    expect_true("ren low after reset", ren === 1'b0);
    check_latch("after reset, refclk running");
    read_status(RESET_WORD, {RESET_CODE, 7'b000_0000}, "status after reset");

    // searches over the rc range, each checked against the model's own periods
    measure_checks = 1;
    for (int point = 0; point <= 28; point++)
      search_at(0.70 + 0.025 * point, "search");
    for (int point = 0; point < 6; point++)
      search_at(0.95 + 0.0101 * point, "search near code 6");
    read_status(word(0, 0, 0, 4'd0, 0, 4'd0), {loop_model, 1'b0, 1'b1, 5'b00000}, "status after a search");

    // forced code while the loop holds another
    search_at(1.0, "search at rc 1");
    load_word(word(1, 0, 0, 4'd11, 0, 4'd5), "forced code 11");
    expect_true("forced code 11 on the pins", code === 4'd11 && code_n === ~4'd11);
    read_status(word(1, 0, 0, 4'd11, 0, 4'd5), {loop_model, 1'b0, 1'b1, 5'b00000}, "loop code read while forced");
    load_word(word(0, 0, 0, 4'd11, 0, 4'd5), "force cleared");
    expect_true("loop code on the pins with force clear", code === loop_model);

    // a search while forced leaves the pins alone
    replica.set_rc(0.785);
    expect_true("rc 0.785 gives code 11 alone", search_codes() == 16'h0800);
    load_word(word(1, 0, 1, 4'd2, 0, 4'd0), "search while forced");
    pin_changes = code_changes;
    wait_search("search while forced");
    expect_true("forced pins still while the loop searches", pin_changes == code_changes && code === 4'd2);
    read_status(word(1, 0, 0, 4'd2, 0, 4'd0), {4'd11, 1'b0, 1'b1, 5'b00000}, "loop code after a forced search");
    loop_model = 4'd11;

    // pd in the middle of a search: replica off at once, code kept, then the search goes on
    replica.set_rc(1.2);
    load_word(word(0, 0, 1, 4'd0, 0, 4'd0), "search paused by pd");
    #(30000.0);
    expect_true("ren high before pd", ren === 1'b1);
    held_code = code;
    pd = 1'b1;
    #(PD_LAG_NS) expect_true("ren low at once with pd", ren === 1'b0);
    read_status(word(0, 0, 0, 4'd0, 0, 4'd0), {held_code, 1'b1, 1'b1, 1'b0, 1'b1, 3'b000}, "status in pd");
    #(20000.0);
    expect_true("ren low through pd", ren === 1'b0);
    expect_true("code kept through pd", code === held_code);
    pd = 1'b0;
    wait_search("search after pd");
    begin
      logic [15:0] allowed;
      allowed = search_codes();
      expect_true($sformatf("search resumed after pd: code %0d, allowed %b", code, allowed), allowed[code]);
    end
    loop_model = code;

    // background from the code at rc 1, held, then drifts up and down
    search_at(1.0, "search before background");
    background_word = word(0, 1, 0, 4'd0, 0, 4'd0);
    last_code = code;
    follow_steps = 1;
    load_word(background_word, "background on");
    check_starts.delete();
    hold_steady(6, "rc 1.0");
    expect_true($sformatf("checks every interval, %0d starts", check_starts.size()), check_starts.size() >= 5);
    for (int index = 1; index < check_starts.size(); index++)
      expect_true($sformatf("check spacing %0.1f ns", check_starts[index] - check_starts[index - 1]),
                  check_starts[index] - check_starts[index - 1] > INTERVAL_NS - 2 * REFCLK_NS &&
                  check_starts[index] - check_starts[index - 1] < INTERVAL_NS + 2 * REFCLK_NS);
    read_status(background_word, {code, 1'b0, 1'b1, 1'b1, 4'b0000}, "status in background");

    step_slack = DRIFT_SLACK;
    replica.set_drift(0.1);
    #(2.5e6);
    replica.set_drift(0.0);
    #(3 * INTERVAL_NS);
    hold_steady(6, "after the upward drift");
    replica.set_drift(-0.1);
    #(4.5e6);
    replica.set_drift(0.0);
    #(3 * INTERVAL_NS);
    hold_steady(6, "after the downward drift");

    // a fast drift, followed one step an interval
    replica.set_drift(1.0);
    #(0.4e6);
    replica.set_drift(0.0);
    #(10 * INTERVAL_NS);
    hold_steady(4, "after a fast drift");
    step_slack = COUNT_SLACK;

    // count at code 6 half a count over TARGET, where a loop without hysteresis toggles
    replica.set_rc((TARGET + 0.5) / PERIODS * REFCLK_NS / (replica.T_UNIT_NS * 20.5));
    #(4 * INTERVAL_NS);
    hold_steady(12, "rc near the band edge");
    expect_true($sformatf("background steps seen, %0d", step_count), step_count >= 15);

    // pd holds the background checks and keeps the code
    held_code = code;
    pd = 1'b1;
    #(PD_LAG_NS) expect_true("ren low at once with pd in background", ren === 1'b0);
    replica.set_rc(0.8);
    check_starts.delete();
    #(3 * INTERVAL_NS);
    expect_true($sformatf("no check in pd, %0d starts", check_starts.size()), check_starts.size() == 0);
    expect_true("code kept in pd", code === held_code);
    pd = 1'b0;
    #(INTERVAL_NS + 200000.0);
    expect_true("checks go on after pd", check_starts.size() >= 1);

    // background off: no more checks
    load_word(word(0, 0, 0, 4'd0, 0, 4'd0), "background off");
    #(200000.0);
    follow_steps = 0;
    measure_checks = 0;
    check_starts.delete();
    #(2 * INTERVAL_NS);
    expect_true("no check with background off", check_starts.size() == 0 && ren === 1'b0);
    loop_model = code;
    check_latch("background off");
  endtask

  // sequences

  initial begin : sequences
    logic [11:0] words[$];
    logic [11:0] pattern;

    // power-up in reset, then a load with no new data keeps the reset word
    #(GAP_NS) rst_n = 1'b0;
    #(GAP_NS);
    check_latch("power-up, rst_n low");
    check_sdo("power-up, rst_n low");
    #(HALF_NS) rst_n = 1'b1;
    load_stopped("load after reset, no new data");

    // the status leaves on sdo while the first word shifts in, refclk still stopped
    shift_word(12'h555);
    load_stopped("first word");

    // every latch bit and sdo at both levels, both load orders
    words = '{12'h000, 12'hfff, 12'h555, 12'haaa, RESET_WORD};
    for (int bit_index = 0; bit_index < WORD_BITS; bit_index++) words.push_back(12'd1 << bit_index);
    pattern = 12'h05b;
    for (int count = 0; count < 6; count++) begin
      pattern = {pattern[10:0], pattern[11] ^ pattern[10] ^ pattern[9] ^ pattern[3]};
      words.push_back(pattern);
    end
    foreach (words[index]) send_pair(words[index], index % 2);
    flush_load();

    // reset in the middle of a word, with no sclk edge
    shift_word(12'hfff);
    load_stopped("before the reset");
    for (int bit_index = 0; bit_index < 4; bit_index++) clock_bit(1'b1);
    reset_pulse("reset mid-word");
    load_stopped("load after a mid-word reset");

    // sload high while rst_n rises
    shift_word(12'h8f3);
    load_stopped("before the reset with sload high");
    #(GAP_NS) sload = 1'b1;
    latch_model = shift_model;
    reset_pulse("sload high through the reset");
    #(HALF_NS) sload = 1'b0;
    #(GAP_NS) check_latch("sload high through the reset, sload low");
    shift_word(12'h800);
    load_stopped("after the reset with sload high");

    check_model();
    check_loop();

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
