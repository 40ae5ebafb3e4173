// 8b/10b encoder, two symbols a word

module sawdex_encoder
  import pattern_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic [15:0] data,
  input  logic [1:0]  control,
  output logic [19:0] word
);

  logic [1:0][9:0] code_neg;
  logic [1:0][9:0] code_pos;
  logic [1:0]      flip;
  logic            disparity;
  logic            middle;

  // the comma word in line order from RD-, which it leaves at RD-
  localparam logic [19:0] COMMA_NEG_CODES = encode(COMMA_BYTE, 1'b1);
  localparam logic [19:0] IDLE_CODES = encode(IDLE_BYTE, 1'b0);
  localparam logic [19:0] COMMA_WORD = {line_order(IDLE_CODES[19:10]), line_order(COMMA_NEG_CODES[9:0])};

  // both columns of each symbol and its disparity flip, from its byte alone
  for (genvar i = 0; i < 2; i++) begin : g_symbol
    sawdex_code #(
      .RESET_DATA(i == 0 ? COMMA_BYTE : IDLE_BYTE),
      .RESET_CONTROL(i == 0)
    ) code (
      .clk(clk),
      .rst(rst),
      .data(data[8 * i +: 8]),
      .control(control[i]),
      .code_neg(code_neg[i]),
      .code_pos(code_pos[i]),
      .flip(flip[i])
    );
  end

  // the second symbol takes its column from the first one's flip
  assign middle = disparity ^ flip[0];

  always_ff @(posedge clk) begin
    if (rst) begin
      disparity <= 1'b0;
      word <= COMMA_WORD;
    end else begin
      disparity <= middle ^ flip[1];
      word[9:0] <= line_order(disparity ? code_pos[0] : code_neg[0]);
      word[19:10] <= line_order(middle ? code_pos[1] : code_neg[1]);
    end
  end

endmodule
