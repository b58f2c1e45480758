`timescale 1ns / 1ps

module cacus_modulator_model_tb #(
    parameter integer CLOCKS = 1024,
    parameter real VIN_DC = 0.0,
    parameter real TONE_PEAK = 0.0,
    parameter real TONE_HZ = 1000.0,

    parameter real CLOCK_PERIOD = 244.140625e-9,
    parameter integer SUBSTEPS = 16,
    parameter real K1 = 29.0e-6,
    parameter real K2 = 0.0,
    parameter real K3 = 0.0,
    parameter real K4 = 0.0,
    parameter real K5 = 0.0,
    parameter real K6 = 0.0,
    parameter real K7 = 0.0,
    parameter real IDAC = 4.0e-6,
    parameter real C_INT = 10.0e-12,
    parameter real R_OUT = 10.0e6,
    parameter real V_LOW = -0.9,
    parameter real V_HIGH = 0.9,
    parameter real V_OS = 0.0,
    parameter real TD_1MV = 1.8e-9,
    parameter real TD_SLOPE = 0.15e-9,
    parameter real TD_MIN = 0.5e-9,
    parameter real TD_MAX = 4.0e-9,
    parameter real VIN_OFFSET = 0.0,
    parameter real NOISE_UVRMS = 0.0,
    parameter real NOISE_BAND = 7980.0,
    parameter integer SEED = 1,
    parameter real V_START = 0.0,
    parameter bit FIRST_BIT = 1'b0
);

  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  real vin = VIN_DC;
  logic bs;

  cacus_modulator_model #(
      .CLOCK_PERIOD(CLOCK_PERIOD), .SUBSTEPS(SUBSTEPS),
      .K1(K1), .K2(K2), .K3(K3), .K4(K4), .K5(K5), .K6(K6), .K7(K7),
      .IDAC(IDAC), .C_INT(C_INT), .R_OUT(R_OUT), .V_LOW(V_LOW), .V_HIGH(V_HIGH),
      .V_OS(V_OS), .TD_1MV(TD_1MV), .TD_SLOPE(TD_SLOPE), .TD_MIN(TD_MIN), .TD_MAX(TD_MAX),
      .VIN_OFFSET(VIN_OFFSET), .NOISE_UVRMS(NOISE_UVRMS), .NOISE_BAND(NOISE_BAND), .SEED(SEED),
      .V_START(V_START), .FIRST_BIT(FIRST_BIT)
  ) dut (
      .clk(clk),
      .vin(vin),
      .bs(bs)
  );

  // the bit after each rising edge, one character a clock
  initial begin
    string path;
    integer file;
    if (!$value$plusargs("bits=%s", path)) path = "bits.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);
    for (int n = 0; n < CLOCKS; n++) begin
      vin = VIN_DC + TONE_PEAK * $sin(2.0 * PI * TONE_HZ * n * CLOCK_PERIOD);
      #122.070 clk = 1'b1;
      #1 $fwrite(file, "%0d", bs);
      #121.070 clk = 1'b0;
    end
    $fwrite(file, "\n");
    $fclose(file);
    $finish;
  end

endmodule
