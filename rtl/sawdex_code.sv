// 8b/10b code lookup, one symbol

module sawdex_code
  import pattern_pkg::*;
#(
  parameter logic [7:0] RESET_DATA = 8'h00,
  parameter logic       RESET_CONTROL = 1'b0
) (
  input  logic       clk,
  input  logic       rst,
  input  logic [7:0] data,
  input  logic       control,
  output logic [9:0] code_neg,
  output logic [9:0] code_pos,
  output logic       flip
);

  logic [3:0]  x_high;
  logic [7:0]  x_low;
  logic [2:0]  y_lines;
  logic        control_lines;
  logic [11:0] six;
  logic        six_flip;
  logic [1:0]  alternate;
  logic [2:0]  y;
  logic        control_six;

  // Every stage resets to the lookup of RESET_DATA, so that no other group leaves the pipeline
  // before the first real one.
  localparam logic [19:0] RESET_CODES = encode(RESET_DATA, RESET_CONTROL);
  localparam logic [14:0] RESET_SIX = {alternates(RESET_DATA[4:0]), unbalanced_6b(RESET_DATA[4:0]),
                                       code_6b(RESET_DATA[4:0])};
  localparam logic        RESET_FLIP = RESET_CONTROL || unbalanced_6b(RESET_DATA[4:0]) ^ unbalanced_4b(RESET_DATA[7:5]);

  // 5b value as one-hot lines
  always_ff @(posedge clk) begin
    if (rst) begin
      x_high <= 4'(1) << RESET_DATA[4:3];
      x_low <= 8'(1) << RESET_DATA[2:0];
      y_lines <= RESET_DATA[7:5];
      control_lines <= RESET_CONTROL;
    end else begin
      x_high <= 4'(1) << data[4:3];
      x_low <= 8'(1) << data[2:0];
      y_lines <= data[7:5];
      control_lines <= control;
    end
  end

  // 5b/6b block and its flags
  always_ff @(posedge clk) begin
    if (rst) begin
      {alternate, six_flip, six} <= RESET_SIX;
      y <= RESET_DATA[7:5];
      control_six <= RESET_CONTROL;
    end else begin
      {alternate, six_flip, six} <= code_6b_lines(x_high, x_low);
      y <= y_lines;
      control_six <= control_lines;
    end
  end

  // 3b/4b block in both columns, and whether the symbol flips the running disparity
  always_ff @(posedge clk) begin
    if (rst) begin
      {code_pos, code_neg} <= RESET_CODES;
      flip <= RESET_FLIP;
    end else begin
      {code_pos, code_neg} <= assemble(six, six_flip, y, alternate, control_six);
      flip <= control_six ? 1'b1 : six_flip ^ unbalanced_4b(y);
    end
  end

endmodule
