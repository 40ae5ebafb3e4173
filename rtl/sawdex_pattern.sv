// Pattern generator and checker

module sawdex_pattern (
  input  logic        clk,
  input  logic        rst,
  input  logic        prbs15,
  output logic [19:0] tx_word,
  input  logic [19:0] rx_word,
  input  logic        clear_errors,
  output logic        aligned,
  output logic        locked,
  output logic [15:0] error_count,
  output logic [15:0] violation_count
);

  logic        reset;
  logic        clear;
  logic        mode15;
  logic [19:0] aligned_word;
  logic        aligned_valid;
  logic [15:0] data;
  logic [1:0]  control;
  logic [1:0]  invalid;
  logic [1:0]  disparity_error;
  logic        data_valid;
  logic [1:0]  errors;
  logic [1:0]  violation;
  logic [1:0]  violations;

  // Register the control inputs before they fan out, so that each has a whole cycle for its
  // buffer tree. The reset takes effect one word later. The counters see reset and clear as one.
  always_ff @(posedge clk) begin
    reset <= rst;
    clear <= rst || clear_errors;
    mode15 <= prbs15;
  end

  sawdex_transmit transmit (
    .clk(clk),
    .rst(reset),
    .prbs15(mode15),
    .tx_word(tx_word)
  );

  sawdex_align align (
    .clk(clk),
    .rst(reset),
    .rx_word(rx_word),
    .word(aligned_word),
    .valid(aligned_valid),
    .aligned(aligned)
  );

  sawdex_decoder decoder (
    .clk(clk),
    .rst(reset),
    .word(aligned_word),
    .valid(aligned_valid),
    .data(data),
    .control(control),
    .invalid(invalid),
    .disparity_error(disparity_error),
    .data_valid(data_valid)
  );

  sawdex_checker prbs_checker (
    .clk(clk),
    .rst(reset),
    .prbs15(mode15),
    .data(data),
    .control(control),
    .invalid(invalid),
    .valid(data_valid),
    .locked(locked),
    .errors(errors)
  );

  sawdex_counter error_counter (
    .clk(clk),
    .clear(clear),
    .increment(errors),
    .count(error_count)
  );

  // code violations: invalid groups and disparity errors
  assign violation = data_valid ? invalid | disparity_error : 2'b00;

  always_ff @(posedge clk) begin
    if (reset)
      violations <= '0;
    else
      violations <= {violation[0] & violation[1], violation[0] ^ violation[1]};
  end

  sawdex_counter violation_counter (
    .clk(clk),
    .clear(clear),
    .increment(violations),
    .count(violation_count)
  );

endmodule
