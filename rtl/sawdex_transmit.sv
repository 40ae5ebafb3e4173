// Pattern transmitter

module sawdex_transmit
  import pattern_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic        prbs15,
  output logic [19:0] tx_word
);

  localparam int POSITION_BITS = $clog2(FRAME_WORDS);

  logic [POSITION_BITS-1:0] position;
  logic                     startup;
  logic                     comma;
  logic [15:0]              prbs_data;
  logic [15:0]              data;
  logic [1:0]               control;

  // word schedule
  // The position starts short of the frame end, so the last startup comma takes position 0.
  always_ff @(posedge clk) begin
    if (rst) begin
      position <= POSITION_BITS'(FRAME_WORDS - STARTUP_WORDS + 1);
      startup <= 1'b1;
      comma <= 1'b1;
    end else begin
      position <= position + 1'b1;
      startup <= startup && position != 0;
      comma <= startup && position != 0 || &position;
    end
  end

  // data source, held during comma words
  sawdex_prbs prbs (
    .clk(clk),
    .rst(rst),
    .prbs15(prbs15),
    .advance(!comma),
    .data(prbs_data)
  );

  // word to code
  always_ff @(posedge clk) begin
    if (rst) begin
      data <= {IDLE_BYTE, COMMA_BYTE};
      control <= 2'b01;
    end else begin
      data <= comma ? {IDLE_BYTE, COMMA_BYTE} : prbs_data;
      control <= {1'b0, comma};
    end
  end

  sawdex_encoder encoder (
    .clk(clk),
    .rst(rst),
    .data(data),
    .control(control),
    .word(tx_word)
  );

endmodule
