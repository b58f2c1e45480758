// Real-number model of the CACUS loop. The state v is the integrator's differential output.
// Between rising clock edges
//
//   dv/dt = (i_vi(vin + VIN_OFFSET + noise) - IDAC * b(t - t_d)) / C_INT - v / (R_OUT * C_INT)
//
// with v held within [V_LOW, V_HIGH]. At each rising edge the bit becomes sign(v - V_OS), and the
// DAC takes it t_d(v) later. Currents are ip - in at the folding nodes; b is +1 or -1.
module cacus_modulator_model #(
    parameter real CLOCK_PERIOD = 244.140625e-9,
    parameter integer SUBSTEPS = 16,

    // i_vi(x) = K1 x + K2 x^2 + ... + K7 x^7, in A/V^n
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

    // comparator: t_d = TD_1MV - TD_SLOPE * ln(|v - V_OS| / 1 mV), within [TD_MIN, TD_MAX]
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
) (
    input logic clk,
    input real vin,
    output logic bs
);

  real v = V_START;
  real b_old = FIRST_BIT ? 1.0 : -1.0;
  real b_new = FIRST_BIT ? 1.0 : -1.0;
  real t_d = 0.0;
  real vin_held = 0.0;
  integer seed = SEED;

  initial bs = FIRST_BIT;

  function automatic real i_vi(input real x);
    i_vi = x * (K1 + x * (K2 + x * (K3 + x * (K4 + x * (K5 + x * (K6 + x * K7))))));
  endfunction

  function automatic real delay(input real state);
    real magnitude;
    magnitude = (state < 0.0) ? -state : state;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    delay = TD_1MV - TD_SLOPE * $ln(magnitude / 1.0e-3);
    if (delay < TD_MIN) delay = TD_MIN;
    if (delay > TD_MAX) delay = TD_MAX;
  endfunction

  // white noise held for one clock has a one-sided density of 2 sigma^2 T at low frequency
  function automatic real noise_sample();
    real density;
    density = NOISE_UVRMS * 1.0e-6 / $sqrt(NOISE_BAND);
    noise_sample = density / $sqrt(2.0 * CLOCK_PERIOD) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  task automatic integrate(input real current, input real duration);
    v = v + duration * (current / C_INT - v / (R_OUT * C_INT));
    if (v > V_HIGH) v = V_HIGH;
    if (v < V_LOW) v = V_LOW;
  endtask

  always @(posedge clk) begin
    real step;
    real signal;
    real t;

    // the period that ends at this edge; the dac moved to b_new t_d after its start
    step = CLOCK_PERIOD / SUBSTEPS;
    signal = i_vi(vin_held);
    for (int k = 0; k < SUBSTEPS; k++) begin
      t = k * step;
      if (t + step <= t_d) begin
        integrate(signal - IDAC * b_old, step);
      end else if (t >= t_d) begin
        integrate(signal - IDAC * b_new, step);
      end else begin
        integrate(signal - IDAC * b_old, t_d - t);
        integrate(signal - IDAC * b_new, t + step - t_d);
      end
    end

    // decision
    b_old = b_new;
    b_new = (v - V_OS > 0.0) ? 1.0 : -1.0;
    t_d = delay(v - V_OS);
    bs <= (b_new > 0.0);

    vin_held = vin + VIN_OFFSET;
    if (NOISE_UVRMS > 0.0) vin_held = vin_held + noise_sample();
  end

endmodule
