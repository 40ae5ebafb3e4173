// Reset testbench

module tb_reset;

  localparam int RESET_WORDS = 8;
  localparam int CHECK_WORDS = 3000;
  localparam int OUTPUT_BITS = 20 + 1 + 1 + 16 + 16;
  localparam int LINE_OFFSET = 5;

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
  logic        loop = 1'b0;
  logic [19:0] line_previous = '0;
  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] unknown = '0;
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

  assign outputs = {violation_count, error_count, locked, aligned, tx_word};

  // loopback through a fixed bit offset once reset is over, zeros before
  always @(posedge clk) begin
    line_previous <= loop ? tx_word : '0;
    rx_word <= loop ? 20'({tx_word, line_previous} >> (20 - LINE_OFFSET)) : '0;
  end

  task automatic run_phase(input string name, input logic mode, input logic loopback);
    int bits_before;
    int cycles_unknown;

    @(negedge clk);
    rst = 1'b1;
    loop = 1'b0;
    prbs15 = mode;
    clear_errors = 1'b0;
    repeat (RESET_WORDS) @(negedge clk);
    rst = 1'b0;
    loop = loopback;

    bits_before = $countones(unknown);
    cycles_unknown = 0;
    for (int w = 0; w < CHECK_WORDS; w++) begin
      clear_errors = w % 1000 == 999;
      @(negedge clk);
      if (^outputs === 1'bx) begin
        cycles_unknown++;
        for (int b = 0; b < OUTPUT_BITS; b++)
          if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1)
            unknown[b] = 1'b1;
      end
    end
    $display("%s: %0d words after reset, %0d with an unknown output, %0d output bits unknown so far",
             name, CHECK_WORDS, cycles_unknown, $countones(unknown));
    $display("%s: aligned %b, locked %b, error count %0d, violation count %0d", name, aligned,
             locked, error_count, violation_count);
    if ($countones(unknown) != bits_before)
      failures++;
  endtask

  initial begin
    run_phase("PRBS7 loopback", 1'b0, 1'b1);
    run_phase("PRBS15 loopback", 1'b1, 1'b1);
    run_phase("PRBS7 on a zero line", 1'b0, 1'b0);

    for (int b = 0; b < OUTPUT_BITS; b++)
      if (unknown[b])
        $display("unknown output bit %0d", b);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(unknown));
    $finish(0);
  end

endmodule
