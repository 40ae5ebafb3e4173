// 8b/10b decoder, two symbols a word

module sawdex_decoder
  import pattern_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic [19:0] word,
  input  logic        valid,
  output logic [15:0] data,
  output logic [1:0]  control,
  output logic [1:0]  invalid,
  output logic [1:0]  disparity_error,
  output logic        data_valid
);

  localparam int CODE_STAGES = 3;

  typedef struct packed {
    logic [9:0] raw;
    logic [7:0] data;
    logic       control;
    logic       after_neg;
    logic       after_pos;
  } symbol_t;

  symbol_t [1:0]                  decoded;
  symbol_t [CODE_STAGES-1:0][1:0] travel;
  symbol_t [1:0]                  matched;
  logic [1:0][1:0]                six_disparity;
  logic [1:0][1:0]                four_disparity;
  logic [1:0][9:0]                code_neg;
  logic [1:0][9:0]                code_pos;
  logic [1:0]                     match_neg;
  logic [1:0]                     match_pos;
  logic [CODE_STAGES+2:0]         stage_valid;
  logic                           started;
  logic                           disparity;
  logic                           middle;

  for (genvar i = 0; i < 2; i++) begin : g_symbol
    logic [9:0]  symbol;
    logic [9:0]  raw;
    logic [7:0]  six_high;
    logic [7:0]  six_low;
    logic [15:0] four;
    logic [6:0]  six_decoded;
    logic [4:0]  four_decoded;

    assign symbol = line_order(word[10 * i +: 10]);

    // abc, dei and fghj as one-hot lines
    always_ff @(posedge clk) begin
      if (rst) begin
        raw <= '0;
        six_high <= '0;
        six_low <= '0;
        four <= '0;
      end else begin
        raw <= symbol;
        six_high <= 8'(1) << symbol[9:7];
        six_low <= 8'(1) << symbol[6:4];
        four <= 16'(1) << symbol[3:0];
      end
    end

    // byte, K28.5 and the disparity set by each sub-block
    assign six_decoded = decode_6b_lines(six_high, six_low);
    assign four_decoded = decode_4b_lines(four);

    always_ff @(posedge clk) begin
      if (rst) begin
        decoded[i] <= '0;
        six_disparity[i] <= '0;
        four_disparity[i] <= '0;
      end else begin
        decoded[i].raw <= raw;
        decoded[i].data <= {four_decoded[2:0], six_decoded[4:0]};
        decoded[i].control <= six_high[3'b001] && six_low[3'b111] && four[4'b1010]
                              || six_high[3'b110] && six_low[3'b000] && four[4'b0101];
        decoded[i].after_neg <= 1'b0;
        decoded[i].after_pos <= 1'b0;
        six_disparity[i] <= six_decoded[6:5];
        four_disparity[i] <= four_decoded[4:3];
      end
    end

    // code the byte again in both columns
    sawdex_code code (
      .clk(clk),
      .rst(rst),
      .data(decoded[i].data),
      .control(decoded[i].control),
      .code_neg(code_neg[i]),
      .code_pos(code_pos[i]),
      // The disparity comes from the line bits rather than from the code, so that a wrong
      // flip in the encoder shows up here.
      /* verilator lint_off PINCONNECTEMPTY */
      .flip()
      /* verilator lint_on PINCONNECTEMPTY */
    );

    // Meanwhile the disparity after the symbol is found for either start. K28.5 in the RD+
    // column ends in 0101, which the data table reads as y = 2.
    always_ff @(posedge clk) begin
      if (rst) begin
        travel[0][i] <= '0;
      end else begin
        travel[0][i] <= decoded[i];
        if (decoded[i].control)
          travel[0][i].data <= COMMA_BYTE;
        travel[0][i].after_neg <= four_disparity[i][1] ? four_disparity[i][0]
                                : six_disparity[i][1] && six_disparity[i][0];
        travel[0][i].after_pos <= four_disparity[i][1] ? four_disparity[i][0]
                                : !six_disparity[i][1] || six_disparity[i][0];
      end
    end

    for (genvar stage = 1; stage < CODE_STAGES; stage++) begin : g_travel
      always_ff @(posedge clk) begin
        if (rst)
          travel[stage][i] <= '0;
        else
          travel[stage][i] <= travel[stage - 1][i];
      end
    end

    // column match
    always_ff @(posedge clk) begin
      if (rst) begin
        match_neg[i] <= 1'b0;
        match_pos[i] <= 1'b0;
        matched[i] <= '0;
      end else begin
        match_neg[i] <= travel[CODE_STAGES - 1][i].raw == code_neg[i];
        match_pos[i] <= travel[CODE_STAGES - 1][i].raw == code_pos[i];
        matched[i] <= travel[CODE_STAGES - 1][i];
      end
    end
  end

  always_ff @(posedge clk) begin
    if (rst)
      stage_valid <= '0;
    else
      stage_valid <= {stage_valid[CODE_STAGES+1:0], valid};
  end

  // running disparity over the pair
  // The first word after alignment only sets the disparity, because the one before it is unknown.
  assign middle = disparity ? matched[0].after_pos : matched[0].after_neg;

  always_ff @(posedge clk) begin
    if (rst) begin
      disparity <= 1'b0;
      started <= 1'b0;
      data <= '0;
      control <= '0;
      invalid <= '0;
      disparity_error <= '0;
      data_valid <= 1'b0;
    end else begin
      disparity <= middle ? matched[1].after_pos : matched[1].after_neg;
      started <= started || stage_valid[CODE_STAGES+2];
      data <= {matched[1].data, matched[0].data};
      control <= {matched[1].control, matched[0].control};
      invalid <= ~match_neg & ~match_pos;
      disparity_error[0] <= started && (disparity ? !match_pos[0] && match_neg[0] : !match_neg[0] && match_pos[0]);
      disparity_error[1] <= started && (middle ? !match_pos[1] && match_neg[1] : !match_neg[1] && match_pos[1]);
      data_valid <= stage_valid[CODE_STAGES+2];
    end
  end

endmodule
