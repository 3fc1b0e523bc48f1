module ossiq_ctrl #(
  // background interval in refclk cycles, 4.1 ms at 16 MHz
  parameter int INTERVAL = 65536,
  // refclk cycles in PERIODS replica periods half a code above the tuned code at tt, from the
  // replica's transistor-level periods (tuning bench)
  localparam int TARGET = 259,
  // replica periods counted in one measurement
  localparam int PERIODS = 16,
  // whole replica periods ignored after ren rises or the trial code changes
  localparam int DISCARD = 2,
  // counts either side of TARGET, a quarter of one code step and above the count's own +-1
  localparam int HYSTERESIS = 3
) (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sload,
  output logic       sdo,
  input  logic       refclk,
  input  logic       pd,
  input  logic       rclk,
  output logic       ren,
  output logic [3:0] trial,
  output logic [3:0] trial_n,
  output logic [3:0] code,
  output logic [3:0] code_n,
  output logic       short,
  output logic [3:0] sel
);

  // word fields
  localparam int FORCE = 11;
  localparam int BACKGROUND = 10;
  localparam int REQUEST = 9;
  localparam logic [11:0] RESET_WORD = {1'b1, 1'b0, 1'b0, 4'd6, 1'b0, 4'd0};
  localparam logic [3:0] RESET_CODE = 4'd6;

  localparam int COUNT_BITS = 10;
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;
  localparam int TIMER_BITS = $clog2(INTERVAL);

  localparam logic [1:0] IDLE = 2'd0;
  localparam logic [1:0] SEARCH = 2'd1;
  localparam logic [1:0] CHECK = 2'd2;
  localparam logic [1:0] CHECK_UP = 2'd3;

  logic [11:0] shift;
  logic [11:0] held;
  logic        shifted;
  logic        load_toggle;
  logic        request_toggle;
  logic        capture_toggle;
  logic [10:0] status;

  // serial port

  // the first rising sclk edge after a load takes the status in place of the word being shifted out
  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      shift <= RESET_WORD;
      capture_toggle <= 1'b0;
      shifted <= 1'b0;
    end else if (capture_toggle != load_toggle) begin
      shift <= {status, sdi};
      capture_toggle <= load_toggle;
    end else begin
      shift <= {shift[10:0], sdi};
      shifted <= 1'b1;
    end

  always_latch
    if (!rst_n)     held <= RESET_WORD;
    else if (sload) held <= shift;

  // load events for the refclk side, toggled while sclk is low. rst_n can rise just as sload does,
  // so neither toggle may move at the first load after reset: the load toggle waits for a shifted
  // bit and the reset word's request bit is clear.
  always_ff @(posedge sload or negedge rst_n)
    if (!rst_n) begin
      load_toggle <= 1'b0;
      request_toggle <= 1'b0;
    end else begin
      load_toggle <= load_toggle ^ shifted;
      request_toggle <= request_toggle ^ shift[REQUEST];
    end

  assign sdo = shift[11];
  assign short = held[4];
  assign sel = held[3:0];

  // refclk reset, asserted at once and released on a refclk edge; rst_n in place of a constant 1
  // keeps a tie cell out of the netlist
  logic [1:0] loop_reset;
  logic       loop_rst_n;

  always_ff @(posedge refclk or negedge rst_n)
    if (!rst_n) loop_reset <= 2'b00;
    else        loop_reset <= {loop_reset[0], rst_n};

  assign loop_rst_n = loop_reset[1];

  // synchronisers
  logic [1:0] load_sync, request_sync, background_sync, pd_sync;
  logic [2:0] rclk_sync;
  logic       load_seen, request_seen;

  always_ff @(posedge refclk or negedge loop_rst_n)
    if (!loop_rst_n) begin
      load_sync <= '0;
      request_sync <= '0;
      background_sync <= '0;
      pd_sync <= '0;
      rclk_sync <= '0;
      load_seen <= 1'b0;
      request_seen <= 1'b0;
    end else begin
      load_sync <= {load_sync[0], load_toggle};
      request_sync <= {request_sync[0], request_toggle};
      background_sync <= {background_sync[0], held[BACKGROUND]};
      pd_sync <= {pd_sync[0], pd};
      rclk_sync <= {rclk_sync[1:0], rclk};
      load_seen <= load_sync[1];
      request_seen <= request_sync[1];
    end

  logic load_event, request_event, background_on, paused, rclk_rise;

  assign load_event = load_sync[1] != load_seen;
  assign request_event = request_sync[1] != request_seen;
  assign background_on = background_sync[1];
  assign paused = pd_sync[1];
  assign rclk_rise = rclk_sync[1] && !rclk_sync[2];

  // tuning loop
  logic [1:0]            state;
  logic [3:0]            loop_code;
  logic [3:0]            trial_code;
  logic [3:0]            trial_bit;
  logic                  valid;
  logic                  measuring;
  logic [4:0]            edges;
  logic [COUNT_BITS-1:0] count;
  logic [TIMER_BITS-1:0] timer;
  logic [10:0]           snapshot;

  logic done, keep, tick;
  logic [3:0] kept;

  // a replica that stops toggling fills the count, which reads as too slow a replica
  assign done = measuring && ((rclk_rise && edges == DISCARD + PERIODS) || count == COUNT_FULL);
  assign keep = count <= TARGET;
  assign kept = keep ? trial_code : trial_code & ~trial_bit;
  assign tick = background_on && timer == INTERVAL - 1;

  always_ff @(posedge refclk or negedge loop_rst_n)
    if (!loop_rst_n) begin
      state <= IDLE;
      loop_code <= RESET_CODE;
      trial_code <= '0;
      trial_bit <= '0;
      valid <= 1'b0;
      measuring <= 1'b0;
      edges <= '0;
      count <= '0;
      timer <= '0;
    end else begin

      // interval timer, held while powered down or disabled
      if (!background_on) timer <= '0;
      else if (!paused)   timer <= tick ? '0 : timer + 1'b1;

      // measurement, restarted from its discarded periods after a pause or a new trial code
      measuring <= !paused && state != IDLE;
      if (paused || !measuring || done) begin
        edges <= '0;
        count <= '0;
      end else begin
        if (rclk_rise) edges <= edges + 1'b1;
        if (rclk_rise && edges == DISCARD) count <= 1;
        else if (count != COUNT_FULL)      count <= count + 1'b1;
      end

      // search from the MSB, and background checks at the loop's code and one above
      if (request_event) begin
        state <= SEARCH;
        trial_code <= 4'b1000;
        trial_bit <= 4'b1000;
        edges <= '0;
        count <= '0;
      end else if (state == IDLE && tick && !paused) begin
        state <= CHECK;
        trial_code <= loop_code;
      end else if (done && !paused) begin
        case (state)
          SEARCH:
            if (trial_bit[0]) begin
              loop_code <= kept;
              valid <= 1'b1;
              state <= IDLE;
            end else begin
              trial_code <= kept | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
            end
          CHECK:
            if (count > TARGET + HYSTERESIS) begin
              if (loop_code != 4'd0) loop_code <= loop_code - 1'b1;
              state <= IDLE;
            end else if (loop_code != 4'd15) begin
              trial_code <= loop_code + 1'b1;
              state <= CHECK_UP;
            end else begin
              state <= IDLE;
            end
          default: begin
            if (count <= TARGET - HYSTERESIS) loop_code <= loop_code + 1'b1;
            state <= IDLE;
          end
        endcase
      end
    end

  // status for sdo, taken at each load and held until the next
  assign status = snapshot;

  always_ff @(posedge refclk or negedge loop_rst_n)
    if (!loop_rst_n)     snapshot <= {RESET_CODE, 7'd0};
    else if (load_event) snapshot <= {loop_code, state == SEARCH, valid, background_on, paused, 3'd0};

  // outputs
  assign ren = measuring && !pd;
  assign trial = trial_code;
  assign trial_n = ~trial_code;
  assign code = held[FORCE] ? held[8:5] : loop_code;
  assign code_n = ~code;

endmodule
