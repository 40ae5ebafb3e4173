// 8b/10b encoder and decoder testbench

module tb_coder;
  import pattern_pkg::*;

  localparam int STREAM_WORDS = 40000;
  localparam int COMMA_EVERY = 61;
  localparam int LONGEST_RUN = 5;

  // clock edges from the encoder's input to its output word
  localparam int ENCODER_LATENCY = 4;
  localparam int LAG = ENCODER_LATENCY - 1;

  logic        clk = 1'b0;
  logic        rst = 1'b1;
  logic [15:0] encoder_data = '0;
  logic [1:0]  encoder_control = '0;
  logic [19:0] encoder_word;
  logic [19:0] decoder_word = '0;
  logic        decoder_valid = 1'b0;
  logic        decoder_from_encoder = 1'b0;
  logic [15:0] decoded;
  logic [1:0]  decoded_control;
  logic [1:0]  decoded_invalid;
  logic [1:0]  decoded_disparity;
  logic        decoded_valid;
  logic        prbs_advance = 1'b0;
  logic        prbs15 = 1'b1;
  logic [15:0] prbs_data;
  int          failures = 0;

  always #1 clk = ~clk;

  sawdex_encoder encoder (
    .clk(clk), .rst(rst), .data(encoder_data), .control(encoder_control), .word(encoder_word)
  );

  sawdex_decoder decoder (
    .clk(clk), .rst(rst),
    .word(decoder_from_encoder ? encoder_word : decoder_word),
    .valid(decoder_valid),
    .data(decoded), .control(decoded_control), .invalid(decoded_invalid),
    .disparity_error(decoded_disparity), .data_valid(decoded_valid)
  );

  sawdex_prbs prbs (.clk(clk), .rst(rst), .prbs15(prbs15), .advance(prbs_advance), .data(prbs_data));

  function automatic logic [9:0] group(input string text);
    logic [9:0] value;
    int         n;
    n = 0;
    value = '0;
    for (int c = 0; c < text.len(); c++) begin
      if (text[c] == "0" || text[c] == "1") begin
        value[9 - n] = text[c] == "1";
        n++;
      end
    end
    return value;
  endfunction

  function automatic string show(input logic [9:0] symbol);
    string text;
    text = "";
    for (int n = 9; n >= 0; n--) begin
      text = {text, symbol[n] ? "1" : "0"};
      if (n == 4)
        text = {text, " "};
    end
    return text;
  endfunction

  task automatic reset_all();
    @(negedge clk);
    rst = 1'b1;
    decoder_valid = 1'b0;
    decoder_from_encoder = 1'b0;
    prbs_advance = 1'b0;
    encoder_data = '0;
    encoder_control = '0;
    repeat (3) @(negedge clk);
    rst = 1'b0;
  endtask

  // Known code groups, typed from IEEE Standard for Ethernet (IEEE Std 802.3),
  // Clause 36, Table 36-1 (valid data code-groups) and Table 36-2 (valid special
  // code-groups), written abcdei fghj for the RD- and RD+ columns.
  task automatic check_known(input string name, input logic [7:0] data, input logic control,
                             input string neg, input string pos);
    logic [19:0] codes;
    codes = encode(data, control);
    if (codes[9:0] !== group(neg) || codes[19:10] !== group(pos)) begin
      $display("known %-6s RD- %s RD+ %s, expected %s and %s", name, show(codes[9:0]),
               show(codes[19:10]), neg, pos);
      failures++;
    end else begin
      $display("known %-6s RD- %s RD+ %s", name, show(codes[9:0]), show(codes[19:10]));
    end
  endtask

  // Word sequence through the encoder from reset, with the running disparity carried across
  // symbols and words. Expected groups come from the same tables.
  task automatic check_sequence();
    logic [15:0] data [7];
    logic [1:0]  control [7];
    string       expected [14];
    logic [19:0] word;
    int          wrong;

    data[0] = 16'h50BC; control[0] = 2'b01; expected[0] = "001111 1010"; expected[1] = "100100 0101";
    data[1] = 16'h03B5; control[1] = 2'b00; expected[2] = "101010 1010"; expected[3] = "110001 1011";
    data[2] = 16'hF100; control[2] = 2'b00; expected[4] = "011000 1011"; expected[5] = "100011 0001";
    data[3] = 16'h50BC; control[3] = 2'b01; expected[6] = "001111 1010"; expected[7] = "100100 0101";
    data[4] = 16'hBC03; control[4] = 2'b10; expected[8] = "110001 1011"; expected[9] = "110000 0101";
    data[5] = 16'hEBF7; control[5] = 2'b00; expected[10] = "111010 0001"; expected[11] = "110100 1110";
    data[6] = 16'h67EB; control[6] = 2'b00; expected[12] = "110100 1000"; expected[13] = "111000 1100";

    reset_all();
    wrong = 0;
    for (int w = 0; w < 7 + LAG; w++) begin
      if (w < 7) begin
        encoder_data = data[w];
        encoder_control = control[w];
      end
      @(negedge clk);
      if (w >= LAG) begin
        word = encoder_word;
        for (int s = 0; s < 2; s++) begin
          if (line_order(word[10 * s +: 10]) !== group(expected[2 * (w - LAG) + s])) begin
            $display("sequence word %0d symbol %0d: %s, expected %s", w - LAG, s,
                     show(line_order(word[10 * s +: 10])), expected[2 * (w - LAG) + s]);
            wrong++;
          end
        end
      end
    end
    $display("sequence: 7 words from reset, %0d symbols wrong", wrong);
    failures += wrong;
  endtask

  // every byte in both columns, and K28.5 in both, through the decoder
  task automatic check_inverse();
    logic [19:0] codes;
    logic [8:0]  sent [$];
    logic [8:0]  item;
    int          wrong;
    int          invalid;
    int          checked;

    reset_all();
    wrong = 0;
    invalid = 0;
    checked = 0;
    decoder_valid = 1'b1;
    for (int n = 0; n < 257 + 12; n++) begin
      if (n < 257) begin
        item = n == 256 ? {1'b1, COMMA_BYTE} : 9'(n);
        codes = encode(item[7:0], item[8]);
        decoder_word = {line_order(codes[19:10]), line_order(codes[9:0])};
        sent.push_back(item);
      end else begin
        decoder_valid = 1'b0;
      end
      @(negedge clk);
      if (decoded_valid) begin
        item = sent.pop_front();
        for (int s = 0; s < 2; s++) begin
          if (decoded[8 * s +: 8] !== item[7:0] || decoded_control[s] !== item[8])
            wrong++;
          if (decoded_invalid[s] !== 1'b0)
            invalid++;
        end
        checked++;
      end
    end
    $display("inverse: %0d code groups decoded, %0d wrong bytes or K flags, %0d flagged invalid",
             2 * checked, wrong, invalid);
    if (checked != 257 || wrong != 0 || invalid != 0)
      failures++;
  endtask

  // groups that are in no column, and groups from the wrong column
  task automatic check_violations();
    logic [19:0] words [4];
    logic [1:0]  want_invalid [4];
    logic [1:0]  want_disparity [4];
    int          seen;
    int          missed;

    // comma word from RD- back to RD-, the first word only sets the disparity
    words[0] = {line_order(group("100100 0101")), line_order(group("001111 1010"))};
    want_invalid[0] = 2'b00;
    want_disparity[0] = 2'b00;

    // D0.0 from the RD+ column while RD- is due, then D0.0 RD+ again, which is now right
    words[1] = {line_order(group("011000 1011")), line_order(group("011000 1011"))};
    want_invalid[1] = 2'b00;
    want_disparity[1] = 2'b01;

    // groups in neither column
    words[2] = {line_order(group("111111 1111")), line_order(group("000000 0000"))};
    want_invalid[2] = 2'b11;
    want_disparity[2] = 2'b00;
    words[3] = {line_order(group("110011 1100")), line_order(group("001111 0001"))};
    want_invalid[3] = 2'b11;
    want_disparity[3] = 2'b00;

    reset_all();
    seen = 0;
    missed = 0;
    for (int n = 0; n < 16; n++) begin
      decoder_valid = n < 4;
      decoder_word = n < 4 ? words[n] : '0;
      @(negedge clk);
      if (decoded_valid) begin
        if (decoded_invalid !== want_invalid[seen] || decoded_disparity !== want_disparity[seen]) begin
          $display("violations: word %0d flagged invalid %b disparity %b, expected %b %b", seen,
                   decoded_invalid, decoded_disparity, want_invalid[seen], want_disparity[seen]);
          missed++;
        end
        seen++;
      end
    end
    $display("violations: %0d words decoded, %0d flagged wrongly", seen, missed);
    if (seen != 4)
      missed++;
    failures += missed;
  endtask

  // The coded PRBS7 from reset must give the lane pattern that tests/cases/make_pattern.py
  // wrote, whose path comes in as +lane_pattern=.
  task automatic check_lane_pattern();
    string path;
    string text;
    int    file;
    int    character;
    logic  comment;
    int    wrong;
    int    length;

    // The bits are read a character at a time, skipping comment lines. No bits read counts
    // as a failure below.
    text = "";
    path = "";
    if (!$value$plusargs("lane_pattern=%s", path)) begin
      $display("lane pattern: no +lane_pattern= given");
    end else begin
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("lane pattern: can not open %s", path);
      end else begin
        comment = 1'b0;
        character = $fgetc(file);
        while (character != -1) begin
          if (character == "#")
            comment = 1'b1;
          else if (character == "\n")
            comment = 1'b0;
          else if (!comment && character == "0")
            text = {text, "0"};
          else if (!comment && character == "1")
            text = {text, "1"};
          character = $fgetc(file);
        end
        $fclose(file);
      end
    end
    length = text.len();

    prbs15 = 1'b0;
    reset_all();
    wrong = 0;
    for (int w = 0; w < (length + 19) / 20 + LAG; w++) begin
      encoder_data = prbs_data;
      encoder_control = 2'b00;
      prbs_advance = 1'b1;
      @(negedge clk);
      if (w >= LAG) begin
        for (int b = 0; b < 20; b++) begin
          if (20 * (w - LAG) + b < length && (text[20 * (w - LAG) + b] == "1") !== encoder_word[b])
            wrong++;
        end
      end
    end
    prbs_advance = 1'b0;
    $display("lane pattern: %0d bits from %s, %0d differ", length, path, wrong);
    if (length == 0 || wrong != 0)
      failures++;
  endtask

  // coded PRBS15 with comma words, checked on the line and through the decoder
  task automatic check_stream();
    int          disparity;
    int          worst;
    int          run;
    int          longest;
    logic        last_bit;
    int          block_errors;
    int          decode_errors;
    int          flags;
    int          decoded_words;
    int          line_words;
    logic [17:0] sent [$];
    logic [17:0] item;
    logic        comma;

    prbs15 = 1'b1;
    reset_all();
    disparity = -1;
    worst = 1;
    run = 0;
    longest = 0;
    last_bit = 1'b0;
    block_errors = 0;
    decode_errors = 0;
    flags = 0;
    decoded_words = 0;
    line_words = 0;

    for (int w = 0; w < STREAM_WORDS + LAG + 12; w++) begin
      comma = w % COMMA_EVERY == 0;
      if (w < STREAM_WORDS) begin
        encoder_data = comma ? {IDLE_BYTE, COMMA_BYTE} : prbs_data;
        encoder_control = {1'b0, comma};
        prbs_advance = !comma;
        sent.push_back({encoder_control, encoder_data});
      end else begin
        prbs_advance = 1'b0;
      end

      // the decoder takes the word that the encoder put out one edge before
      decoder_from_encoder = 1'b1;
      decoder_valid = w > LAG && w <= STREAM_WORDS + LAG;
      @(negedge clk);

      if (w >= LAG && w < STREAM_WORDS + LAG) begin
        line_words++;
        for (int b = 0; b < 20; b++) begin
          disparity += encoder_word[b] ? 1 : -1;
          if (b % 10 == 5 || b % 10 == 9) begin
            if (disparity != 1 && disparity != -1)
              block_errors++;
            if (disparity > worst || -disparity > worst)
              worst = disparity > 0 ? disparity : -disparity;
          end
          run = line_words == 1 && b == 0 || encoder_word[b] != last_bit ? 1 : run + 1;
          last_bit = encoder_word[b];
          if (run > longest)
            longest = run;
        end
      end

      if (decoded_valid) begin
        item = sent.pop_front();
        decoded_words++;
        if (decoded !== item[15:0] || decoded_control !== item[17:16])
          decode_errors++;
        if (decoded_invalid !== 2'b00 || decoded_disparity !== 2'b00)
          flags++;
      end
    end

    $display("stream: %0d words on the line, running disparity at most %0d at a sub-block end, %0d ended off +-1",
             line_words, worst, block_errors);
    $display("stream: longest run of equal bits %0d, limit %0d", longest, LONGEST_RUN);
    $display("stream: %0d words decoded, %0d wrong, %0d with invalid or disparity flags",
             decoded_words, decode_errors, flags);
    if (block_errors != 0)
      failures++;
    if (longest > LONGEST_RUN)
      failures++;
    if (decoded_words != STREAM_WORDS || decode_errors != 0 || flags != 0)
      failures++;
  endtask

  initial begin
    check_known("K28.5", 8'hBC, 1'b1, "001111 1010", "110000 0101");
    check_known("D0.0",  8'h00, 1'b0, "100111 0100", "011000 1011");
    check_known("D3.0",  8'h03, 1'b0, "110001 1011", "110001 0100");
    check_known("D7.3",  8'h67, 1'b0, "111000 1100", "000111 0011");
    check_known("D10.2", 8'h4A, 1'b0, "010101 0101", "010101 0101");
    check_known("D16.2", 8'h50, 1'b0, "011011 0101", "100100 0101");
    check_known("D21.5", 8'hB5, 1'b0, "101010 1010", "101010 1010");
    check_known("D24.0", 8'h18, 1'b0, "110011 0100", "001100 1011");
    check_known("D28.5", 8'hBC, 1'b0, "001110 1010", "001110 1010");
    check_known("D11.7", 8'hEB, 1'b0, "110100 1110", "110100 1000");
    check_known("D14.7", 8'hEE, 1'b0, "011100 1110", "011100 1000");
    check_known("D17.7", 8'hF1, 1'b0, "100011 0111", "100011 0001");
    check_known("D20.7", 8'hF4, 1'b0, "001011 0111", "001011 0001");
    check_known("D23.7", 8'hF7, 1'b0, "111010 0001", "000101 1110");
    check_known("D31.7", 8'hFF, 1'b0, "101011 0001", "010100 1110");

    check_sequence();
    check_inverse();
    check_violations();
    check_lane_pattern();
    check_stream();

    $display("failures = %0d", failures);
    $finish(0);
  end

endmodule
