// Real-number model of the CACUS loop. v1 is the first integrator's differential output and v2 the
// second's. Between rising clock edges
//
//   dv1/dt = (i_vi(vin + VIN_OFFSET + noise) - IDAC b(t - t_dac) - IDITH d(t - t_dac)) / C_INT - v1 / (R_OUT C_INT)
//   dv2/dt = i2(v1) / C2 - v2 / (R_OUT2 C2),   i2(v1) = GM2_K1 v1 + GM2_K2 v1^2 + GM2_K3 v1^3
//
// with v1 held within [V_LOW, V_HIGH] and v2, in second-order mode only, within [V2_LOW, V2_HIGH].
// At each rising edge the comparator's input x is v1 - V_OS in first-order mode and
// A_WEIGHT v1 + v2 - V_OS2 in second-order mode, and the bit becomes sign(x). Currents are ip - in at
// the folding nodes, b is +1 or -1, and d = 2 dith - 1 in second-order mode and 0 in first-order mode,
// where the dither unit's current is dumped.
//
// With T_DAC above zero the decision is retimed: the DAC and the dither unit move T_DAC after the edge,
// and a decision that takes longer than T_CAPTURE repeats the previous bit. With T_DAC at zero the DAC
// follows the latch t_d(x) after the edge, as in the circuit without the retiming flip-flop.
module cacus_modulator_model #(
    parameter real CLOCK_PERIOD = 244.140625e-9,
    parameter integer SUBSTEPS = 16,
    parameter bit ORDER2 = 1'b0,

    // i_vi(x) = K1 x + K2 x^2 + ... + K7 x^7, in A/V^n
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

    // second path
    parameter real GM2_K1 = 2.0e-6,
    parameter real GM2_K2 = 0.0,
    parameter real GM2_K3 = 0.0,
    parameter real C2 = 2.0e-12,
    parameter real R_OUT2 = 10.0e6,
    parameter real V2_LOW = -0.6,
    parameter real V2_HIGH = 0.6,
    parameter real A_WEIGHT = 1.0,
    parameter real V_OS2 = 0.0,

    // comparator: t_d = TD_1MV - TD_SLOPE * ln(|x| / 1 mV), within [TD_MIN, TD_MAX]
    parameter real V_OS = 0.0,
    parameter real TD_1MV = 1.8e-9,
    parameter real TD_SLOPE = 0.15e-9,
    parameter real TD_MIN = 0.5e-9,
    parameter real TD_MAX = 4.0e-9,

    // retimed drive
    parameter real T_DAC = 0.0,
    parameter real T_CAPTURE = 10.0e-9,

    parameter real VIN_OFFSET = 0.0,
    parameter real NOISE_UVRMS = 0.0,
    parameter real NOISE_BAND = 7980.0,
    parameter integer SEED = 1,

    parameter real V_START = 0.0,
    parameter real V2_START = 0.0,
    parameter bit FIRST_BIT = 1'b0
) (
    input logic clk,
    input real vin,
    input logic dith,
    output logic bs
);

  real v = V_START;
  real v2 = V2_START;
  real v_min = V_START;
  real v_max = V_START;
  real v2_min = V2_START;
  real v2_max = V2_START;
  real b_old = FIRST_BIT ? 1.0 : -1.0;
  real b_new = FIRST_BIT ? 1.0 : -1.0;
  real d_old = 0.0;
  real d_new = 0.0;
  real t_move = 0.0;
  real vin_held = 0.0;
  integer seed = SEED;

  initial bs = FIRST_BIT;

  function real i_vi(input real x);
    i_vi = x * (K1 + x * (K2 + x * (K3 + x * (K4 + x * (K5 + x * (K6 + x * K7))))));
  endfunction

  function real delay(input real state);
    real magnitude;
    magnitude = (state < 0.0) ? -state : state;
    if (magnitude < 1.0e-9) magnitude = 1.0e-9;
    delay = TD_1MV - TD_SLOPE * $ln(magnitude / 1.0e-3);
    if (delay < TD_MIN) delay = TD_MIN;
    if (delay > TD_MAX) delay = TD_MAX;
  endfunction

  // white noise held for one clock has a one-sided density of 2 sigma^2 T at low frequency
  function real noise_sample();
    real density;
    density = NOISE_UVRMS * 1.0e-6 / $sqrt(NOISE_BAND);
    noise_sample = density / $sqrt(2.0 * CLOCK_PERIOD) * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // the second integrator sees v1 at the middle of the step
  // a function rather than a task, since Icarus starts a thread for every task call
  function void integrate(input real current, input real duration);
    real previous;
    real middle;
    previous = v;
    v = v + duration * (current / C_INT - v / (R_OUT * C_INT));
    if (v > V_HIGH) v = V_HIGH;
    if (v < V_LOW) v = V_LOW;
    if (ORDER2) begin
      middle = 0.5 * (previous + v);
      v2 = v2 + duration * (middle * (GM2_K1 + middle * (GM2_K2 + middle * GM2_K3)) / C2 - v2 / (R_OUT2 * C2));
      if (v2 > V2_HIGH) v2 = V2_HIGH;
      if (v2 < V2_LOW) v2 = V2_LOW;
    end

    // extremes of the states, for the held states of the headroom bench
    if (v < v_min) v_min = v;
    if (v > v_max) v_max = v;
    if (v2 < v2_min) v2_min = v2;
    if (v2 > v2_max) v2_max = v2;
  endfunction

  // the dither bit of the period that started at the last rising edge
  always @(negedge clk) begin
    if (ORDER2) begin
      if (dith !== 1'b0 && dith !== 1'b1) $fatal(1, "the dither bit is unknown at %0t", $time);
      d_new = dith ? 1.0 : -1.0;
    end
  end

  always @(posedge clk) begin
    real step;
    real signal;
    real t;
    real current_old;
    real current_new;
    real x;
    real t_decide;

    // the period that ends at this edge; the dac and the dither unit moved t_move after its start
    step = CLOCK_PERIOD / SUBSTEPS;
    signal = i_vi(vin_held);
    current_old = signal - IDAC * b_old - IDITH * d_old;
    current_new = signal - IDAC * b_new - IDITH * d_new;
    for (int k = 0; k < SUBSTEPS; k++) begin
      t = k * step;
      if (t + step <= t_move) begin
        integrate(current_old, step);
      end else if (t >= t_move) begin
        integrate(current_new, step);
      end else begin
        integrate(current_old, t_move - t);
        integrate(current_new, t + step - t_move);
      end
    end

    // decision
    x = ORDER2 ? A_WEIGHT * v + v2 - V_OS2 : v - V_OS;
    t_decide = delay(x);
    b_old = b_new;
    d_old = d_new;
    if (T_DAC > 0.0) begin
      // a decision later than the flip-flop's capture is lost and the flip-flop keeps its bit
      if (t_decide <= T_CAPTURE) b_new = (x > 0.0) ? 1.0 : -1.0;
      t_move = T_DAC;
    end else begin
      b_new = (x > 0.0) ? 1.0 : -1.0;
      t_move = t_decide;
    end
    bs <= (b_new > 0.0);

    vin_held = vin + VIN_OFFSET;
    if (NOISE_UVRMS > 0.0) vin_held = vin_held + noise_sample();
  end

endmodule
