`timescale 1ns / 1ps

module annola #(
  parameter real SAMPLE_PERIOD = 6.25e-9,
  parameter real NORMAL_A1_RE = 1.0,
  parameter real NORMAL_A1_IM = 0.0,
  parameter real NORMAL_A3_RE = 0.0,
  parameter real NORMAL_A3_IM = 0.0,
  parameter real LOWPOWER_A1_RE = 1.0,
  parameter real LOWPOWER_A1_IM = 0.0,
  parameter real LOWPOWER_A3_RE = 0.0,
  parameter real LOWPOWER_A3_IM = 0.0,
  parameter real NORMAL_NOISE_FIGURE_DB = 0.0,
  parameter real LOWPOWER_NOISE_FIGURE_DB = 0.0,
  parameter real TAU_TO_LOWPOWER = 1.0e-7,
  parameter real TAU_TO_NORMAL = 1.0e-7,
  parameter integer NOISE_SEED = 1,
  parameter bit NOISE_ON = 1'b1
) (
  input logic clock,
  input logic low_power,
  input real in_i,
  input real in_q,
  output real out_i,
  output real out_q
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real REFERENCE_TEMPERATURE = 290.0;
  localparam real SOURCE_RESISTANCE = 50.0;
  localparam real PI = 3.14159265358979323846;

  // clock period limits in the 1 ns time unit
  localparam real SHORTEST_PERIOD = SAMPLE_PERIOD * 1.0e9 * (1.0 - 1.0e-3);
  localparam real LONGEST_PERIOD = SAMPLE_PERIOD * 1.0e9 * (1.0 + 1.0e-3);

  // Each of the two envelope components carries half of E|n|^2 = 2 (F - 1) k T0 Rs fs.
  localparam real NORMAL_NOISE_SIGMA = $sqrt((10.0 ** (NORMAL_NOISE_FIGURE_DB / 10.0) - 1.0)
    * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE / SAMPLE_PERIOD);
  localparam real LOWPOWER_NOISE_SIGMA = $sqrt((10.0 ** (LOWPOWER_NOISE_FIGURE_DB / 10.0) - 1.0)
    * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE / SAMPLE_PERIOD);

  localparam real STEP_TO_LOWPOWER = 1.0 - $exp(-SAMPLE_PERIOD / TAU_TO_LOWPOWER);
  localparam real STEP_TO_NORMAL = 1.0 - $exp(-SAMPLE_PERIOD / TAU_TO_NORMAL);

  // differences between the modes, for the interpolation in the state
  localparam real A1_RE_STEP = LOWPOWER_A1_RE - NORMAL_A1_RE;
  localparam real A1_IM_STEP = LOWPOWER_A1_IM - NORMAL_A1_IM;
  localparam real A3_RE_STEP = LOWPOWER_A3_RE - NORMAL_A3_RE;
  localparam real A3_IM_STEP = LOWPOWER_A3_IM - NORMAL_A3_IM;
  localparam real NOISE_SIGMA_STEP = LOWPOWER_NOISE_SIGMA - NORMAL_NOISE_SIGMA;

  integer seed = NOISE_SEED;
  bit started = 1'b0;
  realtime last_edge;
  real state;

  task fail(input string reason);
    $display("MODEL FAIL: %s", reason);
    $fatal(1, "%m: %s", reason);
  endtask

  function bit finite(input real value);
    return value == value && value < 1.0e30 && value > -1.0e30;
  endfunction

  // uniform on (0, 1], never zero so that the logarithm below stays finite
  function real uniform();
    return ($unsigned($random(seed)) + 1.0) / 4294967296.0;
  endfunction

  // parameter checks
  initial begin
    if (!(SAMPLE_PERIOD > 0.0 && finite(SAMPLE_PERIOD)))
      fail("SAMPLE_PERIOD is not a positive finite time");
    if (!(TAU_TO_LOWPOWER > 0.0 && TAU_TO_NORMAL > 0.0 && finite(TAU_TO_LOWPOWER) && finite(TAU_TO_NORMAL)))
      fail("a settling time constant is not a positive finite time");
    if (!(NORMAL_NOISE_FIGURE_DB >= 0.0 && LOWPOWER_NOISE_FIGURE_DB >= 0.0
          && finite(NORMAL_NOISE_FIGURE_DB) && finite(LOWPOWER_NOISE_FIGURE_DB)))
      fail("a noise figure is negative or not finite");
    if (!(finite(NORMAL_A1_RE) && finite(NORMAL_A1_IM) && finite(NORMAL_A3_RE) && finite(NORMAL_A3_IM)
          && finite(LOWPOWER_A1_RE) && finite(LOWPOWER_A1_IM) && finite(LOWPOWER_A3_RE) && finite(LOWPOWER_A3_IM)))
      fail("a1 or a3 is not finite");
  end

  always @(low_power)
    if (low_power !== 1'b0 && low_power !== 1'b1)
      fail("low_power is unknown");

  // One process takes both clock edges, so that a clock that goes unknown
  // from either level is caught without a second process on every edge.
  always @(clock) begin
    if (clock !== 1'b0 && clock !== 1'b1)
      fail("clock is unknown");
    else if (clock) begin : sample
      real target, a1_re, a1_im, a3_re, a3_im, sigma;
      real noise_i, noise_q, radius, angle, cubic, next_i, next_q;
      realtime now;

      if (low_power !== 1'b0 && low_power !== 1'b1)
        fail("low_power is unknown");
      now = $realtime;
      if (started && !(now - last_edge > SHORTEST_PERIOD && now - last_edge < LONGEST_PERIOD))
        fail($sformatf("clock period %g s differs from SAMPLE_PERIOD", (now - last_edge) * 1.0e-9));
      last_edge = now;

      // mode state
      target = low_power ? 1.0 : 0.0;
      if (!started)
        state = target;
      else if (low_power)
        state = state + (target - state) * STEP_TO_LOWPOWER;
      else
        state = state + (target - state) * STEP_TO_NORMAL;
      started = 1'b1;

      // coefficients at this state
      a1_re = NORMAL_A1_RE + state * A1_RE_STEP;
      a1_im = NORMAL_A1_IM + state * A1_IM_STEP;
      a3_re = NORMAL_A3_RE + state * A3_RE_STEP;
      a3_im = NORMAL_A3_IM + state * A3_IM_STEP;
      sigma = NORMAL_NOISE_SIGMA + state * NOISE_SIGMA_STEP;

      // input-referred noise by Box-Muller
      noise_i = 0.0;
      noise_q = 0.0;
      if (NOISE_ON) begin
        radius = sigma * $sqrt(-2.0 * $ln(uniform()));
        angle = 2.0 * PI * uniform();
        noise_i = radius * $cos(angle);
        noise_q = radius * $sin(angle);
      end

      // y = a1 (x + n) + (3/4) a3 |x|^2 x
      cubic = 0.75 * (in_i * in_i + in_q * in_q);
      next_i = a1_re * (in_i + noise_i) - a1_im * (in_q + noise_q) + cubic * (a3_re * in_i - a3_im * in_q);
      next_q = a1_re * (in_q + noise_q) + a1_im * (in_i + noise_i) + cubic * (a3_re * in_q + a3_im * in_i);

      // Every comparison with a NaN is false, so these bounds also catch NaN.
      if (!(next_i > -1.0e30 && next_i < 1.0e30 && next_q > -1.0e30 && next_q < 1.0e30))
        fail($sformatf("output sample (%g, %g) is NaN or beyond 1e30 V", next_i, next_q));
      out_i <= next_i;
      out_q <= next_q;
    end
  end

endmodule
