// Saturating event counter

module sawdex_counter (
  input  logic        clk,
  input  logic        clear,
  input  logic [1:0]  increment,
  output logic [15:0] count
);

  logic [2:0]  low;
  logic [12:0] high;
  logic [5:0]  lower_next;
  logic [6:0]  upper_next;
  logic        lower_full;
  logic [12:0] high_next;
  logic        high_full;
  logic [2:0]  sum;
  logic        low_six;
  logic        low_seven;
  logic        carry;
  logic        saturate;

  // The carry out of the low bits comes from flags kept with them rather than from the sum,
  // which leaves the adder off the path to the high part. The increment is 0, 1 or 2.
  assign sum = low + {1'b0, increment};
  assign carry = increment[1] ? low_six : increment[0] && low_seven;
  assign saturate = carry && high_full;
  assign count = {high, low};

  // The successor of the high part is built in two halves over two words. A carry out of
  // the three low bits comes at most every fourth word, so it is always settled by then.
  always_ff @(posedge clk) begin
    if (clear) begin
      lower_next <= 6'd1;
      upper_next <= 7'd1;
      lower_full <= 1'b0;
      high_next <= 13'd1;
      high_full <= 1'b0;
    end else begin
      lower_next <= high[5:0] + 1'b1;
      upper_next <= high[12:6] + 1'b1;
      lower_full <= &high[5:0];
      high_next <= {lower_full ? upper_next : high[12:6], lower_next};
      high_full <= &high;
    end
  end

  // low bits, carry into the high part, hold at full scale
  always_ff @(posedge clk) begin
    if (clear) begin
      low <= '0;
      low_six <= 1'b0;
      low_seven <= 1'b0;
      high <= '0;
    end else begin
      low <= sum | {3{saturate}};
      low_six <= &sum[2:1] || saturate;
      low_seven <= &sum || saturate;
      if (carry && !high_full)
        high <= high_next;
    end
  end

endmodule
