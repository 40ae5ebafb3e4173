// Loopback testbench

module tb_loop;
  import pattern_pkg::*;

  localparam int CASES = 6;
  localparam int FLIPS = 6;
  localparam int FLIP_SPACING = 40;
  localparam int SETTLE_WORDS = 64;
  localparam int ALIGN_LIMIT = 800;
  localparam int CUT_WORDS = 300;
  localparam int LOCK_LIMIT = 400;
  localparam int CLEAN_WORDS = 600;
  localparam int SATURATE_WORDS = 33500;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        prbs15 = 1'b0;
  logic [19:0] tx_word;
  logic [19:0] rx_word = '0;
  logic        clear_errors = 1'b0;
  logic        aligned;
  logic        locked;
  logic [15:0] error_count;
  logic [15:0] violation_count;
  logic [19:0] flip = '0;
  logic [19:0] line_word;
  logic [19:0] line_previous = '0;
  logic        connected = 1'b1;
  int          offset = 0;
  int          offsets [CASES];
  logic        modes [CASES];
  int          flip_bits [FLIPS];
  int          failures = 0;

  always #1 clk = ~clk;

  sawdex_pattern dut (
    .clk(clk),
    .rst(rst),
    .prbs15(prbs15),
    .tx_word(tx_word),
    .rx_word(rx_word),
    .clear_errors(clear_errors),
    .aligned(aligned),
    .locked(locked),
    .error_count(error_count),
    .violation_count(violation_count)
  );

  // line with bit errors, then a bit shifter that moves the word boundary by offset bits
  assign line_word = connected ? tx_word ^ flip : '0;

  always @(posedge clk) begin
    line_previous <= line_word;
    rx_word <= 20'({line_word, line_previous} >> (20 - offset));
  end

  function automatic logic comma_word(input logic [19:0] word);
    return line_order(word[9:0]) == K28_5_NEG || line_order(word[9:0]) == K28_5_POS;
  endfunction

  task automatic check(input string what, input logic good);
    if (good) begin
      $display("  %s: ok", what);
    end else begin
      $display("  %s: FAILED", what);
      failures++;
    end
  endtask

  // flip one line bit in the next data word
  task automatic flip_bit(input int position);
    while (comma_word(tx_word))
      @(negedge clk);
    flip = 20'd1 << position;
    @(negedge clk);
    flip = '0;
  endtask

  task automatic wait_words(input int count);
    repeat (count) @(negedge clk);
  endtask

  task automatic run_case(input int line_offset, input logic mode, input logic late,
                          input logic saturate);
    int waited;

    if (late)
      $display("case: offset %0d bits, PRBS%0d, line connected after the startup commas",
               line_offset, mode ? 15 : 7);
    else
      $display("case: offset %0d bits, PRBS%0d", line_offset, mode ? 15 : 7);
    @(negedge clk);
    rst = 1'b1;
    prbs15 = mode;
    offset = line_offset;
    clear_errors = 1'b0;
    flip = '0;
    connected = !late;
    wait_words(4);
    rst = 1'b0;
    if (late) begin
      wait_words(CUT_WORDS);
      check("not aligned on a cut line", aligned === 1'b0);
      connected = 1'b1;
    end

    // alignment and lock
    waited = 0;
    while (!aligned && waited < ALIGN_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    check($sformatf("aligned after %0d words", waited), aligned === 1'b1);
    waited = 0;
    while (!locked && waited < LOCK_LIMIT) begin
      @(negedge clk);
      waited++;
    end
    check($sformatf("locked %0d words later", waited), locked === 1'b1);

    // clean line over more than two comma words
    wait_words(CLEAN_WORDS);
    check($sformatf("%0d errors and %0d violations on a clean line", error_count, violation_count),
          error_count === 16'd0 && violation_count === 16'd0);

    // single bit errors in separate data symbols
    for (int n = 0; n < FLIPS; n++) begin
      flip_bit(flip_bits[n]);
      wait_words(FLIP_SPACING);
    end
    wait_words(SETTLE_WORDS);
    check($sformatf("%0d errors for %0d flipped bits", error_count, FLIPS), error_count === 16'(FLIPS));
    check($sformatf("%0d violations for %0d flipped bits", violation_count, FLIPS),
          violation_count >= 16'(FLIPS));
    check("still locked and aligned", locked === 1'b1 && aligned === 1'b1);

    // clear, then count again
    clear_errors = 1'b1;
    @(negedge clk);
    clear_errors = 1'b0;
    wait_words(SETTLE_WORDS);
    check($sformatf("%0d errors and %0d violations after clear", error_count, violation_count),
          error_count === 16'd0 && violation_count === 16'd0);
    flip_bit(flip_bits[0]);
    wait_words(SETTLE_WORDS);
    check($sformatf("%0d errors for one more flipped bit", error_count), error_count === 16'd1);

    if (saturate) begin
      // bit c of both symbols in every data word
      for (int w = 0; w < SATURATE_WORDS; w++) begin
        flip = comma_word(tx_word) ? '0 : 20'h01004;
        @(negedge clk);
      end
      flip = '0;
      wait_words(SETTLE_WORDS);
      check($sformatf("error count %0h after %0d corrupted words", error_count, SATURATE_WORDS),
            error_count === 16'hFFFF);
      wait_words(CLEAN_WORDS);
      check($sformatf("error count %0h held on a clean line", error_count), error_count === 16'hFFFF);
      check("still locked", locked === 1'b1);
      clear_errors = 1'b1;
      @(negedge clk);
      clear_errors = 1'b0;
      wait_words(SETTLE_WORDS);
      check($sformatf("%0d errors after clear", error_count), error_count === 16'd0);
    end
  endtask

  initial begin
    // Line offset in bits and PRBS15 select of each case. The fifth case connects the line
    // only after the startup commas, so it aligns on the frame commas. The last case also
    // saturates the counter.
    offsets[0] = 7;  modes[0] = 1'b0;
    offsets[1] = 13; modes[1] = 1'b1;
    offsets[2] = 10; modes[2] = 1'b1;
    offsets[3] = 1;  modes[3] = 1'b0;
    offsets[4] = 4;  modes[4] = 1'b0;
    offsets[5] = 19; modes[5] = 1'b1;

    // bit of the word that each flip hits, in both symbols
    flip_bits[0] = 3;
    flip_bits[1] = 12;
    flip_bits[2] = 7;
    flip_bits[3] = 18;
    flip_bits[4] = 0;
    flip_bits[5] = 15;

    for (int c = 0; c < CASES; c++)
      run_case(offsets[c], modes[c], c == CASES - 2, c == CASES - 1);
    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
