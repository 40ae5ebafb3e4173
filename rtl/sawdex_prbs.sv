// Parallel PRBS generator

module sawdex_prbs
  import pattern_pkg::*;
(
  input  logic        clk,
  input  logic        rst,
  input  logic        prbs15,
  input  logic        advance,
  output logic [15:0] data
);

  // first word after the all-ones seed
  always_ff @(posedge clk) begin
    if (rst)
      data <= prbs_next(16'hFFFF, prbs15);
    else if (advance)
      data <= prbs_next(data, prbs15);
  end

endmodule
