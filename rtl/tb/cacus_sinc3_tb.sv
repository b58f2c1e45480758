`timescale 1ns / 1ps

module cacus_sinc3_tb;

  localparam int RATIO = 256;
  localparam int TAPS = 3 * RATIO - 2;
  localparam int DEPTH = 1024;
  localparam real PERIOD_NS = 244.140625;
  localparam real PI = 3.141592653589793;

  // Alignment with the decimator. A bit is taken at the third rising edge that sees rst_n high
  // and at every edge after it. With j counting those edges from 0, a word and its valid appear
  // after edge j = 255 + 256 m, and the word is the sinc3 sum of the bits taken at edges j - 3 - 765
  // to j - 3, where a bit before the first one taken counts as zero.
  localparam int RELEASE_EDGES = 3;
  localparam int LATENCY = 3;

  localparam int REPORTED = 10;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  real vin = 0.0;
  logic bs;
  logic [24:0] data;
  logic valid;

  cacus_modulator_model model (.clk(clk), .vin(vin), .bs(bs));
  cacus_sinc3 dut (.clk(clk), .rst_n(rst_n), .bs(bs), .data(data), .valid(valid));

  always #(PERIOD_NS / 2.0) clk = ~clk;

  // input
  real offset = 0.0;
  real amplitude = 0.0;
  real frequency = 0.0;
  int edges = 0;

  always @(negedge clk) vin = offset + amplitude * $sin(2.0 * PI * frequency * edges * PERIOD_NS * 1.0e-9);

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
    if (total != 1 << 24 || coefficient[0] != 1 || coefficient[TAPS-1] != 1)
      $fatal(1, "sinc3 coefficients add to %0d", total);
  end

  logic history [0:DEPTH-1];

  function automatic int reference(input int last);
    int sum;
    sum = 0;
    for (int k = 0; k < TAPS; k++)
      if (last - k >= 0 && history[(last - k) % DEPTH] === 1'b1) sum += coefficient[k];
    return sum;
  endfunction

  // reference decimator
  int high_edges = 0;
  int taken = 0;
  logic [24:0] expected_data = '0;
  logic expected_valid = 1'b0;

  always @(posedge clk) begin
    edges++;
    high_edges = rst_n ? high_edges + 1 : 0;
    expected_valid = 1'b0;
    if (high_edges >= RELEASE_EDGES) begin
      if (bs !== 1'b0 && bs !== 1'b1) $fatal(1, "the model's bit is unknown at edge %0d", edges);
      history[taken % DEPTH] = bs;
      if (taken % RATIO == RATIO - 1) begin
        expected_valid = 1'b1;
        expected_data = 25'(reference(taken - LATENCY));
      end
      taken++;
    end else begin
      taken = 0;
      expected_data = '0;
    end
  end

  // checks
  bit checking = 1'b0;
  bit word_failed = 1'b0;
  int last_valid = -1;
  int failures = 0;
  int outputs_checked = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    if (!word_failed) begin
      failures++;
      if (failures <= REPORTED)
        $display("mismatch at edge %0d: %s, data %0d valid %b, reference %0d valid %b",
                 edges, what, data, valid, expected_data, expected_valid);
    end
    word_failed = 1'b1;
  endtask

  task automatic check_outputs();
    for (int k = 0; k < 25; k++)
      if (data[k] !== 1'b0 && data[k] !== 1'b1) unknown_outputs++;
    if (valid !== 1'b0 && valid !== 1'b1) unknown_outputs++;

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

  // reset asserted away from both clock edges, and released between a falling and a rising edge
  task automatic apply_reset(input int clocks);
    @(posedge clk);
    #(PERIOD_NS * 0.3);
    rst_n = 1'b0;
    checking = 1'b1;
    expected_data = '0;
    expected_valid = 1'b0;
    word_failed = 1'b0;
    last_valid = -1;
    #1;
    check_outputs();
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
    run_words(30);

    // overload either way, so that a word reaches full scale and zero
    offset = 0.2;
    run_words(8);
    offset = -0.2;
    run_words(8);

    $display("clocks = %0d", edges);
    $display("failures = %0d", failures);
    $display("outputs_checked = %0d", outputs_checked);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
