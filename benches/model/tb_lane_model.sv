// Lane model testbench
`timescale 1ps / 1fs
module tb_lane_model;
  localparam real PERIOD = 100;

  logic bit_clock = 0;
  logic near_data = 0, far_data = 0, valid = 0;
  logic near_clock, far_clock;
  real near_launch, near_slicer_in, far_launch, far_slicer_in;
  logic near_even, near_odd, far_even, far_odd;
  string near_bits, far_bits, out_path;
  real start, stop, near_fall, far_fall;
  int out, every = 1, ticks = 0;

  lane_model dut (.near_bit_clock(bit_clock), .near_data, .near_valid(valid), .near_clock,
                  .far_bit_clock(bit_clock), .far_data, .far_valid(valid), .far_clock,
                  .near_launch, .near_slicer_in, .near_even, .near_odd,
                  .far_launch, .far_slicer_in, .far_even, .far_odd);

  // read one line of 0 and 1
  function automatic string read_bits(string path);
    int file;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "bench: cannot open %s", path);
    void'($fgets(line, file));
    $fclose(file);
    if (line.len() > 0 && line[line.len() - 1] == "\n") line = line.substr(0, line.len() - 2);
    if (line.len() < 2) $fatal(1, "bench: %s holds no bits", path);
    return line;
  endfunction

  // time from zero to a clock's first edge
  // A clock falls on fall plus whole slicer periods and rises a bit period later.
  function automatic real since_fall(real fall);
    return -fall - (2 * PERIOD) * $floor(-fall / (2 * PERIOD));
  endfunction

  function automatic real first_edge(real fall);
    return since_fall(fall) < PERIOD ? PERIOD - since_fall(fall) : 2 * PERIOD - since_fall(fall);
  endfunction

  initial begin
    string path;
    if (!$value$plusargs("near=%s", path)) $fatal(1, "bench: give +near=FILE");
    near_bits = read_bits(path);
    if (!$value$plusargs("far=%s", path)) $fatal(1, "bench: give +far=FILE");
    far_bits = read_bits(path);
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "bench: give +out=FILE");
    if (!$value$plusargs("start_ps=%f", start)) $fatal(1, "bench: give +start_ps=T");
    if (!$value$plusargs("stop_ps=%f", stop)) $fatal(1, "bench: give +stop_ps=T");
    if (!$value$plusargs("near_fall_ps=%f", near_fall)) $fatal(1, "bench: give +near_fall_ps=T");
    if (!$value$plusargs("far_fall_ps=%f", far_fall)) $fatal(1, "bench: give +far_fall_ps=T");
    void'($value$plusargs("every=%d", every));
    if (every < 1) $fatal(1, "bench: +every must be a whole number of steps");
    if (near_bits.len() != far_bits.len()) $fatal(1, "bench: the two ends send records of unequal length");
    $display("bench: %0d bits from %.0f ps, record to %.0f ps", near_bits.len(), start, stop);
  end

  // run the half-rate slicer clocks
  initial begin
    real edge_at;
    #0;
    near_clock = since_fall(near_fall) >= PERIOD;
    edge_at = first_edge(near_fall);
    #(edge_at) near_clock = ~near_clock;
    forever #(PERIOD) near_clock = ~near_clock;
  end
  initial begin
    real edge_at;
    #0;
    far_clock = since_fall(far_fall) >= PERIOD;
    edge_at = first_edge(far_fall);
    #(edge_at) far_clock = ~far_clock;
    forever #(PERIOD) far_clock = ~far_clock;
  end

  // launch bit k on the rising bit clock at start + k periods, and hold the last bit after the record
  initial begin
    #0;
    #(start - PERIOD / 2);
    for (int index = 0; index < near_bits.len(); index++) begin
      near_data = near_bits[index] == "1";
      far_data = far_bits[index] == "1";
      valid = 1;
      #(PERIOD / 2) bit_clock = 1;
      #(PERIOD / 2) bit_clock = 0;
    end
    forever begin
      #(PERIOD / 2) bit_clock = 1;
      #(PERIOD / 2) bit_clock = 0;
    end
  end

  // write the slicer inputs and decisions at every model step, or every few, half a step after they change
  // A run that only counts errors may thin the record, because each decision is read most of a
  // bit after it changes.
  initial begin
    #0;
    out = $fopen(out_path, "w");
    if (out == 0) $fatal(1, "bench: cannot write %s", out_path);
    $fdisplay(out, "time near_in far_in near_even near_odd far_even far_odd");
    #(stop);
    $fclose(out);
    $display("bench: model done at %.0f ps", $realtime);
    $finish;
  end
  always @(negedge dut.tick) begin
    if (out != 0 && ticks % every == 0)
      $fdisplay(out, "%.10e %.6e %.6e %0d %0d %0d %0d", $realtime * 1e-12, near_slicer_in, far_slicer_in,
               near_even ? 1 : -1, near_odd ? 1 : -1, far_even ? 1 : -1, far_odd ? 1 : -1);
    ticks++;
  end
endmodule
