`timescale 1ns / 1ps

// One modulator model and one logic top in one mode, with a reference decimator fed by the pairs of
// bit and dither bit that the model used, and the checks of every output.
module cacus_logic_lane #(
    parameter bit ORDER2 = 1'b0
) (
    input logic clk,
    input logic rst_n,
    input real vin,
    input bit checking
);

  localparam int RATIO = 256;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int DEPTH = 1024;
  localparam int FULL_SCALE = 1 << 24;

  // Alignment with the decimator. A sample is taken at the third rising edge that sees rst_n high and
  // at every edge after it. With j counting those edges from 0, a word and its valid appear after
  // edge j = 255 + 256 m, and the word is the sinc3 sum of the samples taken at edges j - 3 - 765 to
  // j - 3, where a sample before the first one taken counts as zero. The sample of edge n + 1 is the
  // bit decided at edge n with the dither bit of the period that starts at edge n.
  localparam int RELEASE_EDGES = 3;
  localparam int LATENCY = 3;

  localparam int REPORTED = 10;

  logic bs;
  logic dith;
  logic [24:0] data;
  logic valid;

  cacus_modulator_model #(
      .ORDER2(ORDER2),
      .T_DAC(36.0e-9),
      .T_CAPTURE(8.0e-9)
  ) model (
      .clk(clk),
      .vin(vin),
      .dith(dith),
      .bs(bs)
  );

  cacus_logic dut (
      .clk(clk),
      .rst_n(rst_n),
      .order2(ORDER2),
      .bs(bs),
      .dith(dith),
      .data(data),
      .valid(valid)
  );

  // sinc3 coefficients as three boxcars convolved
  int pair [0:2*RATIO-2];
  int coefficient [0:TAPS-1];

  initial begin
    int total;
    for (int k = 0; k < 2 * RATIO - 1; k++) pair[k] = 0;
    for (int a = 0; a < RATIO; a++)
      for (int b = 0; b < RATIO; b++) pair[a+b] += 1;
    for (int k = 0; k < TAPS; k++) coefficient[k] = 0;
    for (int k = 0; k < 2 * RATIO - 1; k++)
      for (int c = 0; c < RATIO; c++) coefficient[k+c] += pair[k];
    total = 0;
    for (int k = 0; k < TAPS; k++) total += coefficient[k];
    if (total != FULL_SCALE || coefficient[0] != 1 || coefficient[TAPS-1] != 1)
      $fatal(1, "sinc3 coefficients add to %0d", total);
  end

  // the pair that the model applied in this period
  logic period_bit = 1'b0;
  logic period_dither = 1'b0;

  always @(negedge clk) begin
    period_bit = bs;
    period_dither = dith;
  end

  logic bit_history [0:DEPTH-1];
  logic dither_history [0:DEPTH-1];

  // word = sinc3(bs) + sinc3(dith) / 8 in second-order mode, rounded down
  int bit_sum = 0;
  int dither_sum = 0;

  function automatic int reference(input int last);
    bit_sum = 0;
    dither_sum = 0;
    for (int k = 0; k < TAPS; k++) begin
      if (last - k < 0) continue;
      if (bit_history[(last - k) % DEPTH] === 1'b1) bit_sum += coefficient[k];
      if (dither_history[(last - k) % DEPTH] === 1'b1) dither_sum += coefficient[k];
    end
    return ORDER2 ? bit_sum + dither_sum / 8 : bit_sum;
  endfunction

  // reference decimator
  int edges = 0;
  int high_edges = 0;
  int taken = 0;
  logic [24:0] expected_data = '0;
  logic expected_valid = 1'b0;
  bit reached_top = 1'b0;
  bit reached_bottom = 1'b0;

  always @(posedge clk) begin
    edges++;
    high_edges = rst_n ? high_edges + 1 : 0;
    expected_valid = 1'b0;
    if (high_edges >= RELEASE_EDGES) begin
      if (period_bit !== 1'b0 && period_bit !== 1'b1) $fatal(1, "the model's bit is unknown at edge %0d", edges);
      if (ORDER2 && period_dither !== 1'b0 && period_dither !== 1'b1)
        $fatal(1, "the dither bit is unknown at edge %0d", edges);
      bit_history[taken % DEPTH] = period_bit;
      dither_history[taken % DEPTH] = period_dither;
      if (taken % RATIO == RATIO - 1) begin
        expected_valid = 1'b1;
        expected_data = 25'(reference(taken - LATENCY));
        if (taken >= TAPS + LATENCY && bit_sum == FULL_SCALE) reached_top = 1'b1;
        if (taken >= TAPS + LATENCY && bit_sum == 0) reached_bottom = 1'b1;
      end
      taken++;
    end else begin
      taken = 0;
      expected_data = '0;
    end
  end

  // checks
  bit word_failed = 1'b0;
  int last_valid = -1;
  int failures = 0;
  int outputs_checked = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    if (!word_failed) begin
      failures++;
      if (failures <= REPORTED)
        $display("order2 %0d, mismatch at edge %0d: %s, data %0d valid %b, reference %0d valid %b",
                 ORDER2, edges, what, data, valid, expected_data, expected_valid);
    end
    word_failed = 1'b1;
  endtask

  task automatic check_outputs();
    for (int k = 0; k < 25; k++)
      if (data[k] !== 1'b0 && data[k] !== 1'b1) unknown_outputs++;
    if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;
    if (dith !== 1'b0 && dith !== 1'b1) unknown_outputs++;

    if (expected_valid) begin
      word_failed = 1'b0;
      outputs_checked++;
    end
    if (valid !== expected_valid) fail("valid");
    else if (data !== expected_data) fail("data");

    if (valid === 1'b1) begin
      if (last_valid >= 0 && edges - last_valid != RATIO) fail($sformatf("valid after %0d clocks", edges - last_valid));
      last_valid = edges;
    end
  endtask

  always @(negedge clk) if (checking) check_outputs();

  // called in reset, between the edges
  task automatic restart();
    expected_data = '0;
    expected_valid = 1'b0;
    word_failed = 1'b0;
    last_valid = -1;
    check_outputs();
  endtask

  // an overload that never filled a whole word leaves the rails untested
  task automatic finish();
    if (!reached_top) begin
      failures++;
      $display("order2 %0d: no word was all ones", ORDER2);
    end
    if (!reached_bottom) begin
      failures++;
      $display("order2 %0d: no word was all zeros", ORDER2);
    end
    $display("order2 %0d: %0d failures, %0d outputs checked, %0d unknown outputs", ORDER2, failures,
             outputs_checked, unknown_outputs);
  endtask

endmodule

module cacus_logic_tb;

  localparam int RATIO = 256;
  localparam real PERIOD_NS = 244.140625;
  localparam real PI = 3.141592653589793;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = 0.0;
  bit checking = 1'b0;

  cacus_logic_lane #(.ORDER2(1'b0)) first (.clk(clk), .rst_n(rst_n), .vin(vin), .checking(checking));
  cacus_logic_lane #(.ORDER2(1'b1)) second (.clk(clk), .rst_n(rst_n), .vin(vin), .checking(checking));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // input
  real offset = 0.0;
  real amplitude = 0.0;
  real frequency = 0.0;
  int edges = 0;

  always @(posedge clk) edges++;
  always @(negedge clk) vin = offset + amplitude * $sin(2.0 * PI * frequency * edges * PERIOD_NS * 1.0e-9);

  // reset asserted away from both clock edges, and released between a falling and a rising edge
  task automatic apply_reset(input int clocks);
    @(posedge clk);
    #(PERIOD_NS * 0.3);
    rst_n = 1'b0;
    checking = 1'b1;
    #1;
    first.restart();
    second.restart();
    repeat (clocks) @(negedge clk);
    #(PERIOD_NS * 0.2);
    rst_n = 1'b1;
  endtask

  task automatic run_words(input int words);
    repeat (words * RATIO) @(negedge clk);
  endtask

  initial begin
    amplitude = 0.07;
    frequency = 1000.0;
    apply_reset(8);
    run_words(40);

    amplitude = 0.0;
    offset = 0.05;
    run_words(4);
    repeat (100) @(negedge clk);
    apply_reset(5);
    run_words(12);
    offset = -0.03;
    run_words(8);
    offset = 0.0;
    run_words(8);

    // overload either way, long enough that a word's bits are all ones and then all zeros
    offset = 0.2;
    run_words(8);
    offset = -0.2;
    run_words(8);

    // and back
    offset = 0.0;
    amplitude = 0.07;
    run_words(8);

    first.finish();
    second.finish();
    $display("clocks = %0d", edges);
    $display("failures = %0d", first.failures + second.failures);
    $display("outputs_checked = %0d", first.outputs_checked + second.outputs_checked);
    $display("unknown_outputs = %0d", first.unknown_outputs + second.unknown_outputs);
    $finish;
  end

endmodule
