`timescale 1ns / 1ps

module cacus_dither_tb #(
    parameter integer CLOCKS = 10240,
    parameter integer HOLD_START = 0,
    parameter integer HOLD_CLOCKS = 0
);

  localparam real PERIOD_NS = 244.140625;

  logic clk = 1'b0;
  logic rst_n = 1'b1;
  logic enable = 1'b1;
  logic dith;

  cacus_dither dut (
      .clk(clk),
      .rst_n(rst_n),
      .enable(enable),
      .dith(dith)
  );

  // dith between the edges, one character a clock, from the falling edge before reset is released
  initial begin
    string path;
    integer file;
    if (!$value$plusargs("bits=%s", path)) path = "dither.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);

    #10 rst_n = 1'b0;
    #(PERIOD_NS / 2.0) clk = 1'b1;
    #(PERIOD_NS / 2.0) clk = 1'b0;
    rst_n = 1'b1;
    for (int n = 0; n < CLOCKS; n++) begin
      enable = !(n >= HOLD_START && n < HOLD_START + HOLD_CLOCKS);
      #(PERIOD_NS / 4.0) $fwrite(file, "%0d", dith);
      #(PERIOD_NS / 4.0) clk = 1'b1;
      #(PERIOD_NS / 2.0) clk = 1'b0;
    end
    $fwrite(file, "\n");
    $fclose(file);
    $finish;
  end

endmodule
