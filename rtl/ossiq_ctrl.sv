module ossiq_ctrl (
  input  logic       rst_n,
  input  logic       sclk,
  input  logic       sdi,
  input  logic       sload,
  output logic       sdo,
  output logic [3:0] code,
  output logic [3:0] code_n,
  output logic       short,
  output logic [3:0] sel
);

  localparam logic [8:0] RESET_WORD = 9'b0110_0_0000;

  logic [8:0] shift;
  logic [8:0] held;

  always_ff @(posedge sclk or negedge rst_n)
    if (!rst_n) shift <= RESET_WORD;
    else        shift <= {shift[7:0], sdi};

  always_latch
    if (!rst_n)     held <= RESET_WORD;
    else if (sload) held <= shift;

  assign sdo = shift[8];
  assign {code, short, sel} = held;
  assign code_n = ~code;

endmodule
