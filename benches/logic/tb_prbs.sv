// PRBS generator testbench

module tb_prbs;

  localparam int PERIOD_7 = 127;
  localparam int PERIOD_15 = 32767;
  localparam int WORDS = 2 * PERIOD_15 / 16 + 16;

  // first bits of x^7 + x^6 + 1 from the all-ones state, as in tests/test_pattern.py
  localparam string PRBS7_START = "0000001000001100001010001111001000101100111010100111110100001110";

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic        advance = 1'b0;
  logic [15:0] data7;
  logic [15:0] data15;
  int          failures = 0;

  always #1 clk = ~clk;

  sawdex_prbs prbs7 (.clk(clk), .rst(rst), .prbs15(1'b0), .advance(advance), .data(data7));
  sawdex_prbs prbs15 (.clk(clk), .rst(rst), .prbs15(1'b1), .advance(advance), .data(data15));

  // check one mode against its serial LFSR and measure the period of its bit stream
  task automatic check_mode(input int length, input int period);
    logic [14:0] serial;
    logic [14:0] seed;
    logic [14:0] window;
    logic [15:0] word;
    logic        expected;
    int          mismatches;
    int          ones;
    int          found;
    int          n;
    string       start;

    serial = '1;
    window = '1;
    seed = '1;
    mismatches = 0;
    ones = 0;
    found = 0;
    n = 0;
    start = "";

    rst = 1'b1;
    advance = 1'b0;
    repeat (3) @(posedge clk);
    @(negedge clk) rst = 1'b0;
    advance = 1'b1;

    for (int w = 0; w < WORDS; w++) begin
      word = length == 7 ? data7 : data15;
      for (int b = 0; b < 16; b++) begin
        // serial reference, b[n] = b[n - 7] ^ b[n - 6] or b[n - 15] ^ b[n - 14]
        expected = length == 7 ? serial[6] ^ serial[5] : serial[14] ^ serial[13];
        serial = {serial[13:0], expected};
        if (word[b] !== expected)
          mismatches++;
        if (n < 64)
          start = {start, word[b] ? "1" : "0"};
        if (n < period)
          ones += int'(word[b]);
        window = {window[13:0], word[b]};
        n++;
        if (found == 0 && (length == 7 ? window[6:0] == seed[6:0] : window == seed))
          found = n;
      end
      @(negedge clk);
    end

    $display("PRBS%0d: %0d bits against the serial LFSR, %0d mismatches", length, n, mismatches);
    if (mismatches != 0)
      failures++;

    $display("PRBS%0d: seed state again after %0d bits, expected %0d", length, found, period);
    if (found != period)
      failures++;

    $display("PRBS%0d: %0d ones in one period, expected %0d", length, ones, (period + 1) / 2);
    if (ones != (period + 1) / 2)
      failures++;

    if (length == 7) begin
      $display("PRBS7: first 64 bits %s", start);
      if (start != PRBS7_START) begin
        $display("PRBS7: expected     %s", PRBS7_START);
        failures++;
      end
    end
  endtask

  initial begin
    check_mode(7, PERIOD_7);
    check_mode(15, PERIOD_15);

    // held word while advance is low
    rst = 1'b1;
    repeat (2) @(posedge clk);
    @(negedge clk) rst = 1'b0;
    advance = 1'b0;
    begin
      logic [15:0] held;
      held = data15;
      repeat (5) @(negedge clk);
      if (data15 === held) begin
        $display("hold: word kept while advance is low");
      end else begin
        $display("hold: word changed while advance is low");
        failures++;
      end
    end

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
