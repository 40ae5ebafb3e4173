// Lane testbench around the model
`timescale 1ps / 1fs
module tb_lane;
  import pattern_pkg::*;
  import sawdex_model_pkg::read_scalar;

  localparam real WORD = 2000;
  localparam real BIT = 100;
  localparam int RESET_WORDS = 4;
  localparam int FIRST_FLIP_WORD = 90;
  localparam int FLIP_SPACING = 4;
  localparam int FLIPS = 6;
  localparam int RUN_WORDS = 140;

  logic clk = 0, rst = 1, valid = 0, bit_clock = 0;
  logic near_data = 0, far_data = 0;
  logic near_clock = 1, far_clock = 1;
  logic [19:0] near_tx_word, far_tx_word, near_rx_word = '0, far_rx_word = '0;
  logic [19:0] near_shift = '0, far_shift = '0;
  logic near_aligned, near_locked, far_aligned, far_locked;
  logic [15:0] near_errors, near_violations, far_errors, far_violations;
  logic near_even, near_odd, far_even, far_odd;
  real near_launch, near_slicer_in, far_launch, far_slicer_in;
  real sample_delay;
  int failures = 0, sent_bits = 0, arrived_bits = 0, chosen = 0, flipped = 0;
  int flip_at[FLIPS];

  // both ends: pattern logic and the lane model between them
  sawdex_pattern near_logic (.clk, .rst, .prbs15(1'b1), .tx_word(near_tx_word), .rx_word(near_rx_word),
                             .clear_errors(1'b0), .aligned(near_aligned), .locked(near_locked),
                             .error_count(near_errors), .violation_count(near_violations));
  sawdex_pattern far_logic (.clk, .rst, .prbs15(1'b1), .tx_word(far_tx_word), .rx_word(far_rx_word),
                            .clear_errors(1'b0), .aligned(far_aligned), .locked(far_locked),
                            .error_count(far_errors), .violation_count(far_violations));
  lane_model lane (.near_bit_clock(bit_clock), .near_data, .near_valid(valid), .near_clock,
                   .far_bit_clock(bit_clock), .far_data, .far_valid(valid), .far_clock,
                   .near_launch, .near_slicer_in, .near_even, .near_odd,
                   .far_launch, .far_slicer_in, .far_even, .far_odd);

  // read the sampling delay that the model bench found at this corner
  initial begin
    read_scalar("sample_delay", sample_delay);
    sample_delay = sample_delay * 1e12;
    $display("slicers sample %.1f ps after each launch", sample_delay);
  end

  // word clock and reset
  always #(WORD / 2) clk = ~clk;
  initial begin
    repeat (RESET_WORDS) @(posedge clk);
    rst <= 0;
  end

  // serialise both ends' words, bit 0 first, launched on the rising bit clock
  // The data is set 1 ps after each word clock edge, once the new word has settled.
  initial begin
    logic [19:0] near_word, far_word;
    @(posedge clk);
    #1;
    forever begin
      near_word = near_tx_word;
      far_word = far_tx_word;
      valid = !rst;
      for (int index = 0; index < 20; index++) begin
        near_data = near_word[index];
        far_data = far_word[index];
        #(BIT / 2 - 1) bit_clock = 1;
        sent_bits++;
        #(BIT / 2) bit_clock = 0;
        #1;
      end
    end
  end

  // choose the flipped bits: one in the first symbol of each chosen word, never in a comma
  initial begin
    int word;
    word = 0;
    while (chosen < FLIPS) begin
      @(posedge clk);
      #2;
      word++;
      if (word >= FIRST_FLIP_WORD && (word - FIRST_FLIP_WORD) % FLIP_SPACING == 0) begin
        if (near_tx_word[9:0] == K28_5_NEG || near_tx_word[9:0] == K28_5_POS) continue;
        flip_at[chosen] = sent_bits + 3;
        chosen++;
      end
    end
  end

  // invert each chosen bit on the line as it reaches the far end
  // This is a test input of the bench, which forces the symbol that the line carries.
  always @(posedge lane.line.to_far_strobe) begin
    int symbol;
    arrived_bits++;
    if (flipped < chosen && arrived_bits == flip_at[flipped] + 1) begin
      symbol = -lane.line.to_far_symbol;
      force lane.line.to_far_symbol = symbol;
      #(BIT / 2) release lane.line.to_far_symbol;
      flipped++;
    end
  end

  // half-rate slicer clocks, falling a sampling delay after each even launch
  initial begin
    @(posedge bit_clock);
    #(sample_delay - 2 * BIT * $floor(sample_delay / (2 * BIT)));
    forever begin
      near_clock = 0;
      far_clock = 0;
      #(BIT) near_clock = 1;
      far_clock = 1;
      #(BIT);
    end
  end

  // deserialise the decisions in the order made, and hand a word over on each word clock
  always @(near_clock) begin
    #1 near_shift = {near_clock ? near_odd : near_even, near_shift[19:1]};
  end
  always @(far_clock) begin
    #1 far_shift = {far_clock ? far_odd : far_even, far_shift[19:1]};
  end
  always @(posedge clk) begin
    near_rx_word <= near_shift;
    far_rx_word <= far_shift;
  end

  // check both ends after the run
  initial begin
    repeat (RUN_WORDS) @(posedge clk);
    $display("near end aligned %0d locked %0d errors %0d violations %0d", near_aligned, near_locked,
             near_errors, near_violations);
    $display("far end aligned %0d locked %0d errors %0d violations %0d, %0d bits flipped on the line",
             far_aligned, far_locked, far_errors, far_violations, flipped);
    if (!(near_aligned && near_locked && far_aligned && far_locked)) begin
      $display("FAIL an end is not aligned and locked");
      failures++;
    end
    if (near_errors !== 0) begin
      $display("FAIL the near end counts %0d errors on a clean line", near_errors);
      failures++;
    end
    if (flipped != FLIPS || far_errors !== FLIPS) begin
      $display("FAIL the far end counts %0d errors for %0d of %0d flipped bits", far_errors, flipped, FLIPS);
      failures++;
    end
    $display("failures = %0d", failures);
    $finish(0);
  end
endmodule
