// Pattern logic constants and code tables

package pattern_pkg;

  // word schedule
  localparam int FRAME_WORDS = 256;
  localparam int STARTUP_WORDS = 32;

  // comma word: K28.5 then D16.2, the idle ordered set /I2/ of IEEE 802.3 Clause 36
  localparam logic [7:0] COMMA_BYTE = 8'hBC;
  localparam logic [7:0] IDLE_BYTE = 8'h50;

  // K28.5 as abcdeifghj, a in bit 9
  localparam logic [9:0] K28_5_NEG = 10'b001111_1010;
  localparam logic [9:0] K28_5_POS = 10'b110000_0101;

  // D.x.A7, taken where the primary D.x.P7 would make a run of five across e and i
  localparam logic [7:0] CODE_A7 = {4'b0111, 4'b1000};

  // The tables are built at elaboration and read as a sum of products. Synthesis would turn
  // an indexed read or a case into a ROM and move the register in front of it to its output.

  // 5b/6b codes as abcdei, {running disparity negative, positive}
  function automatic logic [32*12-1:0] table_6b();
    for (int x = 0; x < 32; x++) begin
      case (x)
        0:       table_6b[12 * x +: 12] = {6'b100111, 6'b011000};
        1:       table_6b[12 * x +: 12] = {6'b011101, 6'b100010};
        2:       table_6b[12 * x +: 12] = {6'b101101, 6'b010010};
        3:       table_6b[12 * x +: 12] = {6'b110001, 6'b110001};
        4:       table_6b[12 * x +: 12] = {6'b110101, 6'b001010};
        5:       table_6b[12 * x +: 12] = {6'b101001, 6'b101001};
        6:       table_6b[12 * x +: 12] = {6'b011001, 6'b011001};
        7:       table_6b[12 * x +: 12] = {6'b111000, 6'b000111};
        8:       table_6b[12 * x +: 12] = {6'b111001, 6'b000110};
        9:       table_6b[12 * x +: 12] = {6'b100101, 6'b100101};
        10:      table_6b[12 * x +: 12] = {6'b010101, 6'b010101};
        11:      table_6b[12 * x +: 12] = {6'b110100, 6'b110100};
        12:      table_6b[12 * x +: 12] = {6'b001101, 6'b001101};
        13:      table_6b[12 * x +: 12] = {6'b101100, 6'b101100};
        14:      table_6b[12 * x +: 12] = {6'b011100, 6'b011100};
        15:      table_6b[12 * x +: 12] = {6'b010111, 6'b101000};
        16:      table_6b[12 * x +: 12] = {6'b011011, 6'b100100};
        17:      table_6b[12 * x +: 12] = {6'b100011, 6'b100011};
        18:      table_6b[12 * x +: 12] = {6'b010011, 6'b010011};
        19:      table_6b[12 * x +: 12] = {6'b110010, 6'b110010};
        20:      table_6b[12 * x +: 12] = {6'b001011, 6'b001011};
        21:      table_6b[12 * x +: 12] = {6'b101010, 6'b101010};
        22:      table_6b[12 * x +: 12] = {6'b011010, 6'b011010};
        23:      table_6b[12 * x +: 12] = {6'b111010, 6'b000101};
        24:      table_6b[12 * x +: 12] = {6'b110011, 6'b001100};
        25:      table_6b[12 * x +: 12] = {6'b100110, 6'b100110};
        26:      table_6b[12 * x +: 12] = {6'b010110, 6'b010110};
        27:      table_6b[12 * x +: 12] = {6'b110110, 6'b001001};
        28:      table_6b[12 * x +: 12] = {6'b001110, 6'b001110};
        29:      table_6b[12 * x +: 12] = {6'b101110, 6'b010001};
        30:      table_6b[12 * x +: 12] = {6'b011110, 6'b100001};
        default: table_6b[12 * x +: 12] = {6'b101011, 6'b010100};
      endcase
    end
  endfunction

  // 3b/4b codes as fghj, {running disparity negative, positive}
  function automatic logic [8*8-1:0] table_4b();
    for (int y = 0; y < 8; y++) begin
      case (y)
        0:       table_4b[8 * y +: 8] = {4'b1011, 4'b0100};
        1:       table_4b[8 * y +: 8] = {4'b1001, 4'b1001};
        2:       table_4b[8 * y +: 8] = {4'b0101, 4'b0101};
        3:       table_4b[8 * y +: 8] = {4'b1100, 4'b0011};
        4:       table_4b[8 * y +: 8] = {4'b1101, 4'b0010};
        5:       table_4b[8 * y +: 8] = {4'b1010, 4'b1010};
        6:       table_4b[8 * y +: 8] = {4'b0110, 4'b0110};
        default: table_4b[8 * y +: 8] = {4'b1110, 4'b0001};
      endcase
    end
  endfunction

  localparam logic [32*12-1:0] CODE_6B = table_6b();
  localparam logic [8*8-1:0]   CODE_4B = table_4b();

  // 5b value of every 6b block, 0 where the block is no data code
  function automatic logic [64*5-1:0] table_decode_6b();
    table_decode_6b = '0;
    for (int x = 0; x < 32; x++) begin
      table_decode_6b[5 * CODE_6B[12 * x + 6 +: 6] +: 5] = 5'(x);
      table_decode_6b[5 * CODE_6B[12 * x +: 6] +: 5] = 5'(x);
    end
  endfunction

  function automatic logic [16*3-1:0] table_decode_4b();
    table_decode_4b = '0;
    for (int y = 0; y < 8; y++) begin
      table_decode_4b[3 * CODE_4B[8 * y + 4 +: 4] +: 3] = 3'(y);
      table_decode_4b[3 * CODE_4B[8 * y +: 4] +: 3] = 3'(y);
    end
    table_decode_4b[3 * CODE_A7[7:4] +: 3] = 3'd7;
    table_decode_4b[3 * CODE_A7[3:0] +: 3] = 3'd7;
  endfunction

  // blocks with more or fewer ones than zeros
  function automatic logic [63:0] table_weight(input int width, input logic more);
    int ones;
    table_weight = '0;
    for (int block = 0; block < 2 ** width; block++) begin
      ones = 0;
      for (int n = 0; n < width; n++)
        ones += (block >> n) & 1;
      table_weight[block] = more ? 2 * ones > width : 2 * ones < width;
    end
  endfunction

  // 6b codes that flip the disparity (D.7 is balanced but has two columns)
  function automatic logic [31:0] table_unbalanced_6b();
    for (int x = 0; x < 32; x++)
      table_unbalanced_6b[x] = CODE_6B[12 * x + 6 +: 6] != CODE_6B[12 * x +: 6]
                               && CODE_6B[12 * x + 6 +: 6] != 6'b111000;
  endfunction

  // D.x.7 groups that take A7, after a 6b block that leaves the disparity negative or positive
  localparam logic [31:0] ALTERNATE_NEG = (32'd1 << 17) | (32'd1 << 18) | (32'd1 << 20);
  localparam logic [31:0] ALTERNATE_POS = (32'd1 << 11) | (32'd1 << 13) | (32'd1 << 14);

  localparam logic [64*5-1:0]  DECODE_6B = table_decode_6b();
  localparam logic [16*3-1:0]  DECODE_4B = table_decode_4b();
  localparam logic [31:0]      UNBALANCED_6B = table_unbalanced_6b();
  localparam logic [63:0]      HEAVY_6 = table_weight(6, 1'b1);
  localparam logic [63:0]      LIGHT_6 = table_weight(6, 1'b0);
  localparam logic [15:0]      HEAVY_4 = 16'(table_weight(4, 1'b1));
  localparam logic [15:0]      LIGHT_4 = 16'(table_weight(4, 1'b0));

  function automatic logic [11:0] code_6b(input logic [4:0] x);
    code_6b = '0;
    for (int n = 0; n < 32; n++)
      code_6b |= {12{x == 5'(n)}} & CODE_6B[12 * n +: 12];
  endfunction

  function automatic logic [7:0] code_4b(input logic [2:0] y);
    code_4b = '0;
    for (int n = 0; n < 8; n++)
      code_4b |= {8{y == 3'(n)}} & CODE_4B[8 * n +: 8];
  endfunction

  function automatic logic unbalanced_6b(input logic [4:0] x);
    unbalanced_6b = 1'b0;
    for (int n = 0; n < 32; n++)
      unbalanced_6b |= x == 5'(n) && UNBALANCED_6B[n];
  endfunction

  function automatic logic unbalanced_4b(input logic [2:0] y);
    return y == 3'd0 || y == 3'd4 || y == 3'd7;
  endfunction

  // Both code groups of a symbol, {column positive, column negative} as abcdeifghj, from its
  // 6b codes and the flags of its 5b part. The 3b/4b column follows the disparity after the 6b block.
  function automatic logic [19:0] assemble(input logic [11:0] six, input logic six_flip, input logic [2:0] y,
                                           input logic [1:0] alternate, input logic control);
    logic [7:0] four;
    logic [3:0] four_neg;
    logic [3:0] four_pos;

    if (control)
      return {K28_5_POS, K28_5_NEG};

    four = code_4b(y);
    four_neg = y == 3'd7 && alternate[0] ? CODE_A7[7:4] : four[7:4];
    four_pos = y == 3'd7 && alternate[1] ? CODE_A7[3:0] : four[3:0];
    return {six[5:0], six_flip ? four_neg : four_pos,
            six[11:6], six_flip ? four_pos : four_neg};
  endfunction

  function automatic logic [1:0] alternates(input logic [4:0] x);
    return {ALTERNATE_POS[x], ALTERNATE_NEG[x]};
  endfunction

  function automatic logic [19:0] encode(input logic [7:0] data, input logic control);
    return assemble(code_6b(data[4:0]), unbalanced_6b(data[4:0]), data[7:5], alternates(data[4:0]), control);
  endfunction

  // The lookups below take their index as one-hot lines from the stage before, so that each
  // output is a shallow sum of products.

  // {alternate, six_flip, six} of a 5b value given as lines of x[4:3] and x[2:0]
  function automatic logic [14:0] code_6b_lines(input logic [3:0] high, input logic [7:0] low);
    logic term;
    code_6b_lines = '0;
    for (int n = 0; n < 32; n++) begin
      term = high[n / 8] && low[n % 8];
      code_6b_lines |= {15{term}} & {ALTERNATE_POS[n], ALTERNATE_NEG[n], UNBALANCED_6B[n], CODE_6B[12 * n +: 12]};
    end
  endfunction

  // {disparity set, x} of a 6b block given as lines of abc and dei, x = 0 where it is no data code
  function automatic logic [6:0] decode_6b_lines(input logic [7:0] high, input logic [7:0] low);
    logic term;
    logic heavy;
    logic light;
    decode_6b_lines = '0;
    heavy = high[3'b000] && low[3'b111];
    light = high[3'b111] && low[3'b000];
    for (int n = 0; n < 64; n++) begin
      term = high[n / 8] && low[n % 8];
      decode_6b_lines[4:0] |= {5{term}} & DECODE_6B[5 * n +: 5];
      heavy |= term && HEAVY_6[n];
      light |= term && LIGHT_6[n];
    end
    decode_6b_lines[6:5] = {heavy || light, heavy};
  endfunction

  // {disparity set, y} of a 4b block given as its 16 lines
  function automatic logic [4:0] decode_4b_lines(input logic [15:0] lines);
    logic heavy;
    logic light;
    decode_4b_lines = '0;
    heavy = lines[4'b0011];
    light = lines[4'b1100];
    for (int n = 0; n < 16; n++) begin
      decode_4b_lines[2:0] |= {3{lines[n]}} & DECODE_4B[3 * n +: 3];
      heavy |= lines[n] && HEAVY_4[n];
      light |= lines[n] && LIGHT_4[n];
    end
    decode_4b_lines[4:3] = {heavy || light, heavy};
  endfunction

  // 16 steps of x^7 + x^6 + 1 or x^15 + x^14 + 1, bit 0 generated first
  function automatic logic [15:0] prbs_next(input logic [15:0] word, input logic prbs15);
    logic [31:0][15:0] taps7;
    logic [31:0][15:0] taps15;
    logic [15:0] next7;
    logic [15:0] next15;

    // which bits of the last word feed each new bit
    for (int n = 0; n < 16; n++) begin
      taps7[n] = 16'd1 << n;
      taps15[n] = 16'd1 << n;
    end
    for (int n = 16; n < 32; n++) begin
      taps7[n] = taps7[n - 7] ^ taps7[n - 6];
      taps15[n] = taps15[n - 15] ^ taps15[n - 14];
    end

    for (int n = 0; n < 16; n++) begin
      next7[n] = ^(word & taps7[n + 16]);
      next15[n] = ^(word & taps15[n + 16]);
    end
    return prbs15 ? next15 : next7;
  endfunction

  // line order puts a in bit 0, the first bit sent
  function automatic logic [9:0] line_order(input logic [9:0] symbol);
    for (int n = 0; n < 10; n++)
      line_order[n] = symbol[9 - n];
  endfunction

endpackage
