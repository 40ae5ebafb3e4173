// PRBS checker

module sawdex_checker
  import pattern_pkg::*;
#(
  parameter int LOCK_WORDS = 8
) (
  input  logic        clk,
  input  logic        rst,
  input  logic        prbs15,
  input  logic [15:0] data,
  input  logic [1:0]  control,
  input  logic [1:0]  invalid,
  input  logic        valid,
  output logic        locked,
  output logic [1:0]  errors
);

  localparam int POSITION_BITS = $clog2(FRAME_WORDS);

  logic [15:0]              word;
  logic [15:0]              word_next;
  logic [1:0]               word_control;
  logic [1:0]               word_invalid;
  logic                     word_valid;
  logic [15:0]              reference;
  logic [POSITION_BITS-1:0] position;
  logic                     at_end;
  logic                     due;
  logic                     restart;
  logic                     synced;
  logic                     comma;
  logic                     word_comma;
  logic                     advance;
  logic [1:0]               equal;
  logic [1:0]               comma_good;
  logic [1:0]               checked_control;
  logic [1:0]               checked_invalid;
  logic                     checked_comma;
  logic                     checked_valid;
  logic [1:0]               data_good;
  logic [1:0]               wrong;
  logic [$clog2(LOCK_WORDS)-1:0] good_words;

  // Before lock a K28.5 marks the comma word, after lock the frame position does,
  // so that an error in a comma can not shift the reference.
  assign comma = locked ? due : control[0];

  // Frame position of the incoming word, 0 for the comma. Before lock every K28.5 restarts
  // the frame, and due only matters once locked.
  assign restart = valid && !locked && control[0];

  always_ff @(posedge clk) begin
    if (rst || restart) begin
      position <= POSITION_BITS'(1);
      at_end <= 1'b0;
      due <= 1'b0;
    end else begin
      position <= position + 1'b1;
      at_end <= position == POSITION_BITS'(FRAME_WORDS - 2);
      due <= at_end;
    end
  end

  always_ff @(posedge clk) begin
    if (rst)
      synced <= 1'b0;
    else if (restart)
      synced <= 1'b1;
  end

  // received word, its successor and whether the reference moves on after it
  always_ff @(posedge clk) begin
    if (rst) begin
      word <= '0;
      word_next <= '0;
      word_control <= '0;
      word_invalid <= '0;
      word_comma <= 1'b0;
      word_valid <= 1'b0;
      advance <= 1'b0;
    end else begin
      word <= data;
      word_next <= prbs_next(data, prbs15);
      word_control <= control;
      word_invalid <= invalid;
      word_comma <= comma;
      word_valid <= valid;
      advance <= valid && !comma;
    end
  end

  // The reference follows the received data until lock, then runs free.
  always_ff @(posedge clk) begin
    if (rst)
      reference <= '0;
    else if (advance)
      reference <= locked ? prbs_next(reference, prbs15) : word_next;
  end

  // compare each symbol
  always_ff @(posedge clk) begin
    if (rst) begin
      equal <= '0;
      comma_good <= '0;
      checked_control <= '0;
      checked_invalid <= '0;
      checked_comma <= 1'b0;
      checked_valid <= 1'b0;
    end else begin
      equal[0] <= word[7:0] == reference[7:0];
      equal[1] <= word[15:8] == reference[15:8];
      comma_good[0] <= word_control[0];
      comma_good[1] <= word[15:8] == IDLE_BYTE && !word_control[1] && !word_invalid[1];
      checked_control <= word_control;
      checked_invalid <= word_invalid;
      checked_comma <= word_comma;
      checked_valid <= word_valid;
    end
  end

  assign data_good = equal & ~checked_control & ~checked_invalid;
  assign wrong = checked_comma ? ~comma_good : ~data_good;

  // Lock after consecutive good data words, and only once a comma has set the frame position.
  always_ff @(posedge clk) begin
    if (rst) begin
      good_words <= '0;
      locked <= 1'b0;
    end else if (checked_valid && !locked && !checked_comma) begin
      if (&data_good && synced) begin
        good_words <= good_words + 1'b1;
        locked <= good_words == $bits(good_words)'(LOCK_WORDS - 1);
      end else begin
        good_words <= '0;
      end
    end
  end

  // symbols in error, one count each
  always_ff @(posedge clk) begin
    if (rst)
      errors <= '0;
    else if (checked_valid && locked)
      errors <= {wrong[0] & wrong[1], wrong[0] ^ wrong[1]};
    else
      errors <= '0;
  end

endmodule
