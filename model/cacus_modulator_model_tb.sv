`timescale 1ns / 1ps

module cacus_modulator_model_tb #(
    parameter integer CLOCKS = 1024,
    parameter real VIN_DC = 0.0,
    parameter real TONE_PEAK = 0.0,
    parameter real TONE_HZ = 1000.0,
    parameter real OVERLOAD_V = 0.0,
    parameter integer OVERLOAD_START = 0,
    parameter integer OVERLOAD_CLOCKS = 0,
    parameter integer DITHER_SEED = 23'h3A5C96,
    parameter bit DITHER_COMPLEMENT = 1'b0,

    parameter real CLOCK_PERIOD = 244.140625e-9,
    parameter integer SUBSTEPS = 16,
    parameter bit ORDER2 = 1'b0,
    parameter real K1 = 29.0e-6,
    parameter real K2 = 0.0,
    parameter real K3 = 0.0,
    parameter real K4 = 0.0,
    parameter real K5 = 0.0,
    parameter real K6 = 0.0,
    parameter real K7 = 0.0,
    parameter real IDAC = 4.0e-6,
    parameter real IDITH = 0.5e-6,
    parameter real C_INT = 10.0e-12,
    parameter real R_OUT = 10.0e6,
    parameter real V_LOW = -0.9,
    parameter real V_HIGH = 0.9,
    parameter real GM2_K1 = 2.0e-6,
    parameter real GM2_K2 = 0.0,
    parameter real GM2_K3 = 0.0,
    parameter real C2 = 2.0e-12,
    parameter real R_OUT2 = 10.0e6,
    parameter real V2_LOW = -0.6,
    parameter real V2_HIGH = 0.6,
    parameter real A_WEIGHT = 1.0,
    parameter real V_OS2 = 0.0,
    parameter real V_OS = 0.0,
    parameter real TD_1MV = 1.8e-9,
    parameter real TD_SLOPE = 0.15e-9,
    parameter real TD_MIN = 0.5e-9,
    parameter real TD_MAX = 4.0e-9,
    parameter real T_DAC = 0.0,
    parameter real T_CAPTURE = 10.0e-9,
    parameter real VIN_OFFSET = 0.0,
    parameter real NOISE_UVRMS = 0.0,
    parameter real NOISE_BAND = 7980.0,
    parameter integer SEED = 1,
    parameter real V_START = 0.0,
    parameter real V2_START = 0.0,
    parameter bit FIRST_BIT = 1'b0
);

  localparam real PI = 3.14159265358979;

  logic clk = 1'b0;
  real vin = VIN_DC;
  logic bs;

  // dither from the logic's own lfsr
  logic prelude = 1'b0;
  logic dither_reset_n = 1'b1;
  logic lfsr_bit;
  logic dith;

  if (DITHER_SEED <= 0 || DITHER_SEED >= 1 << 23) begin : g_seed
    $error("DITHER_SEED must be a non-zero 23-bit number");
  end

  cacus_dither #(.SEED(23'(DITHER_SEED))) dither (
      .clk(clk | prelude),
      .rst_n(dither_reset_n),
      .enable(1'b1),
      .dith(lfsr_bit)
  );
  assign dith = lfsr_bit ^ DITHER_COMPLEMENT;

  // The lfsr leaves reset one clock ahead of the model, so that it first advances at edge 1 and period n
  // carries bit n of the sequence, with bit 0 the one held in reset.
  initial begin
    #0.5 dither_reset_n = 1'b0;
    #0.5 dither_reset_n = 1'b1;
    #1 prelude = 1'b1;
    #1 prelude = 1'b0;
  end

  cacus_modulator_model #(
      .CLOCK_PERIOD(CLOCK_PERIOD), .SUBSTEPS(SUBSTEPS), .ORDER2(ORDER2),
      .K1(K1), .K2(K2), .K3(K3), .K4(K4), .K5(K5), .K6(K6), .K7(K7),
      .IDAC(IDAC), .IDITH(IDITH), .C_INT(C_INT), .R_OUT(R_OUT), .V_LOW(V_LOW), .V_HIGH(V_HIGH),
      .GM2_K1(GM2_K1), .GM2_K2(GM2_K2), .GM2_K3(GM2_K3), .C2(C2), .R_OUT2(R_OUT2),
      .V2_LOW(V2_LOW), .V2_HIGH(V2_HIGH), .A_WEIGHT(A_WEIGHT), .V_OS2(V_OS2),
      .V_OS(V_OS), .TD_1MV(TD_1MV), .TD_SLOPE(TD_SLOPE), .TD_MIN(TD_MIN), .TD_MAX(TD_MAX),
      .T_DAC(T_DAC), .T_CAPTURE(T_CAPTURE),
      .VIN_OFFSET(VIN_OFFSET), .NOISE_UVRMS(NOISE_UVRMS), .NOISE_BAND(NOISE_BAND), .SEED(SEED),
      .V_START(V_START), .V2_START(V2_START), .FIRST_BIT(FIRST_BIT)
  ) dut (
      .clk(clk),
      .vin(vin),
      .dith(dith),
      .bs(bs)
  );

  // the bit and the dither bit of each period, one character a clock
  initial begin
    string path;
    string dither_path;
    string peaks_path;
    integer peaks_file;
    integer file;
    integer dither_file;
    bit overloaded;
    if (!$value$plusargs("bits=%s", path)) path = "bits.txt";
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "cannot open %s", path);
    dither_file = 0;
    if ($value$plusargs("dither=%s", dither_path)) begin
      dither_file = $fopen(dither_path, "w");
      if (dither_file == 0) $fatal(1, "cannot open %s", dither_path);
    end
    for (int n = 0; n < CLOCKS; n++) begin
      overloaded = n >= OVERLOAD_START && n < OVERLOAD_START + OVERLOAD_CLOCKS;
      vin = VIN_DC + TONE_PEAK * $sin(2.0 * PI * TONE_HZ * n * CLOCK_PERIOD) + (overloaded ? OVERLOAD_V : 0.0);
      #122.070 clk = 1'b1;
      #1 $fwrite(file, "%0d", bs);
      if (dither_file != 0) $fwrite(dither_file, "%0d", dith);
      #121.070 clk = 1'b0;
    end
    $fwrite(file, "\n");
    $fclose(file);
    if ($value$plusargs("peaks=%s", peaks_path)) begin
      peaks_file = $fopen(peaks_path, "w");
      if (peaks_file == 0) $fatal(1, "cannot open %s", peaks_path);
      $fwrite(peaks_file, "%.9e %.9e %.9e %.9e\n", dut.v_min, dut.v_max, dut.v2_min, dut.v2_max);
      $fclose(peaks_file);
    end
    if (dither_file != 0) begin
      $fwrite(dither_file, "\n");
      $fclose(dither_file);
    end
    $finish;
  end

endmodule
