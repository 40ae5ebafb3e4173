// Comma alignment

module sawdex_align (
  input  logic        clk,
  input  logic        rst,
  input  logic [19:0] rx_word,
  output logic [19:0] word,
  output logic        valid,
  output logic        aligned
);

  // comma bits a to f in line order, for either running disparity
  localparam logic [6:0] COMMA_NEG = 7'b1111100;
  localparam logic [6:0] COMMA_POS = 7'b0000011;

  logic [19:0] current;
  logic [19:0] previous;
  logic [39:0] window;
  logic [39:0] window_hits;
  logic [39:0] window_found;
  logic [19:0] hits;
  logic [4:0]  hit_offset;
  logic        found;
  logic [4:0]  candidate;
  logic        seen;
  logic [4:0]  offset;
  logic [4:0]  coarse_select;
  logic [3:0]  fine_select;
  logic [22:0] coarse_shifted;
  logic [19:0] fine_shifted;
  logic [22:0] coarse;
  logic        coarse_valid;

  // two-word window, oldest bit in bit 0
  always_ff @(posedge clk) begin
    if (rst) begin
      current <= '0;
      previous <= '0;
    end else begin
      current <= rx_word;
      previous <= current;
    end
  end

  assign window = {current, previous};

  // comma search at every bit offset of a word
  always_ff @(posedge clk) begin
    if (rst) begin
      hits <= '0;
      window_hits <= '0;
    end else begin
      for (int p = 0; p < 20; p++)
        hits[p] <= window[p +: 7] == COMMA_NEG || window[p +: 7] == COMMA_POS;
      window_hits <= window;
    end
  end

  // Encode the hit by ORing offsets, because a coded stream holds one comma in a window at most.
  always_comb begin
    hit_offset = '0;
    for (int p = 0; p < 20; p++)
      if (hits[p])
        hit_offset = hit_offset | 5'(p);
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      found <= 1'b0;
      candidate <= '0;
      window_found <= '0;
    end else begin
      found <= |hits;
      candidate <= hit_offset;
      window_found <= window_hits;
    end
  end

  // Take the offset once two commas agree on it, then hold it until reset. The shifters
  // get it as one-hot selects.
  always_ff @(posedge clk) begin
    if (rst) begin
      seen <= 1'b0;
      offset <= '0;
      coarse_select <= '0;
      fine_select <= '0;
      aligned <= 1'b0;
    end else if (!aligned && found) begin
      seen <= 1'b1;
      offset <= candidate;
      coarse_select <= 5'(1) << candidate[4:2];
      fine_select <= 4'(1) << candidate[1:0];
      aligned <= seen && candidate == offset;
    end
  end

  // shift by whole nibbles, then by bits
  always_comb begin
    coarse_shifted = '0;
    for (int k = 0; k < 5; k++)
      coarse_shifted |= {23{coarse_select[k]}} & window_found[4 * k +: 23];
    fine_shifted = '0;
    for (int k = 0; k < 4; k++)
      fine_shifted |= {20{fine_select[k]}} & coarse[k +: 20];
  end

  always_ff @(posedge clk) begin
    if (rst) begin
      coarse <= '0;
      coarse_valid <= 1'b0;
      word <= '0;
      valid <= 1'b0;
    end else begin
      coarse <= coarse_shifted;
      coarse_valid <= aligned;
      word <= fine_shifted;
      valid <= coarse_valid;
    end
  end

endmodule
