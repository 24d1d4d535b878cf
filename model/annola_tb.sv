`timescale 1ns / 1ps

module annola_tb;

  // a case names its parameter file with -DPARAMETERS, a bench run leaves annola_parameters.svh in its folder
`ifdef PARAMETERS
  `include `PARAMETERS
`else
  `include "annola_parameters.svh"
`endif

  localparam real SAMPLE_PERIOD = 6.25e-9;
  localparam real SAMPLE_RATE = 1.0 / SAMPLE_PERIOD;
  localparam real SOURCE_RESISTANCE = 50.0;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real REFERENCE_TEMPERATURE = 290.0;
  localparam real PI = 3.14159265358979323846;

  localparam real TONE_SPACING = 20.0e6;
  // samples in one period of the df/2 offset, 16 at 160 MHz
  localparam integer CYCLE_SAMPLES = $rtoi(2.0 / (TONE_SPACING * SAMPLE_PERIOD) + 0.5);
  localparam integer TWO_TONE_CYCLES = 64;
  localparam integer SWEEP_CYCLES = 16;
  localparam integer GAIN_SAMPLES = 64;
  localparam integer NOISE_SAMPLES = 65536;
  localparam real SMALL_TONE_DBM = -40.0;
  localparam real TWO_TONE_BACKOFF_DB = 30.0;
  localparam real SETTLE_BAND = 0.05;
  localparam real SETTLE_WAIT_TAUS = 20.0;

  localparam real GAIN_TOLERANCE_DB = 0.01;
  localparam real IIP3_TOLERANCE_DB = 0.1;
  localparam real NOISE_FIGURE_TOLERANCE_DB = 0.1;

  localparam real LONGEST_TAU = TAU_TO_LOWPOWER > TAU_TO_NORMAL ? TAU_TO_LOWPOWER : TAU_TO_NORMAL;
  localparam integer SETTLE_SAMPLES = $rtoi(SETTLE_WAIT_TAUS * LONGEST_TAU / SAMPLE_PERIOD) + 1;

  logic clock = 1'b0;
  logic low_power = 1'b0;
  real in_i = 0.0;
  real in_q = 0.0;
  real clean_i, clean_q, noisy_i, noisy_q;

  integer failures = 0;
  integer sweep_file = 0;
  string sweep_path;

  real small_gain_re [2];
  real small_gain_im [2];
  real cycle_cos [CYCLE_SAMPLES];
  real cycle_sin [CYCLE_SAMPLES];

  annola #(
    .SAMPLE_PERIOD(SAMPLE_PERIOD),
    .NORMAL_A1_RE(NORMAL_A1_RE), .NORMAL_A1_IM(NORMAL_A1_IM),
    .NORMAL_A3_RE(NORMAL_A3_RE), .NORMAL_A3_IM(NORMAL_A3_IM),
    .LOWPOWER_A1_RE(LOWPOWER_A1_RE), .LOWPOWER_A1_IM(LOWPOWER_A1_IM),
    .LOWPOWER_A3_RE(LOWPOWER_A3_RE), .LOWPOWER_A3_IM(LOWPOWER_A3_IM),
    .NORMAL_NOISE_FIGURE_DB(NORMAL_NOISE_FIGURE_DB), .LOWPOWER_NOISE_FIGURE_DB(LOWPOWER_NOISE_FIGURE_DB),
    .TAU_TO_LOWPOWER(TAU_TO_LOWPOWER), .TAU_TO_NORMAL(TAU_TO_NORMAL),
    .NOISE_SEED(NOISE_SEED),
    .NOISE_ON(1'b0)
  ) clean (
    .clock(clock), .low_power(low_power),
    .in_i(in_i), .in_q(in_q),
    .out_i(clean_i), .out_q(clean_q)
  );

  annola #(
    .SAMPLE_PERIOD(SAMPLE_PERIOD),
    .NORMAL_A1_RE(NORMAL_A1_RE), .NORMAL_A1_IM(NORMAL_A1_IM),
    .NORMAL_A3_RE(NORMAL_A3_RE), .NORMAL_A3_IM(NORMAL_A3_IM),
    .LOWPOWER_A1_RE(LOWPOWER_A1_RE), .LOWPOWER_A1_IM(LOWPOWER_A1_IM),
    .LOWPOWER_A3_RE(LOWPOWER_A3_RE), .LOWPOWER_A3_IM(LOWPOWER_A3_IM),
    .NORMAL_NOISE_FIGURE_DB(NORMAL_NOISE_FIGURE_DB), .LOWPOWER_NOISE_FIGURE_DB(LOWPOWER_NOISE_FIGURE_DB),
    .TAU_TO_LOWPOWER(TAU_TO_LOWPOWER), .TAU_TO_NORMAL(TAU_TO_NORMAL),
    .NOISE_SEED(NOISE_SEED),
    .NOISE_ON(1'b1)
  ) noisy (
    .clock(clock), .low_power(low_power),
    .in_i(in_i), .in_q(in_q),
    .out_i(noisy_i), .out_q(noisy_q)
  );

  always #(SAMPLE_PERIOD * 0.5e9) clock = ~clock;

  function real db20(input real re, input real im);
    return 10.0 * $log10(re * re + im * im);
  endfunction

  function real dbm(input real amplitude);
    return 10.0 * $log10(amplitude * amplitude / (2.0 * SOURCE_RESISTANCE) / 1.0e-3);
  endfunction

  function real amplitude_at(input real power_dbm);
    return $sqrt(2.0 * SOURCE_RESISTANCE * 1.0e-3 * 10.0 ** (power_dbm / 10.0));
  endfunction

  function real magnitude(input real re, input real im);
    return $sqrt(re * re + im * im);
  endfunction

  // A NaN figure fails every check, since no comparison with it is true.
  task check(input string name, input real value, input real expected, input real tolerance);
    if (!(value - expected <= tolerance && expected - value <= tolerance)) begin
      $display("MODEL FAIL: %s is %g, expected %g within %g", name, value, expected, tolerance);
      failures = failures + 1;
    end
  endtask

  // Inputs change on the falling edge, the model samples them on the rising
  // edge, and the outputs are read on the next falling edge.
  task sample(input real x_i, input real x_q, output real y_i, output real y_q);
    in_i = x_i;
    in_q = x_q;
    @(negedge clock);
    y_i = clean_i;
    y_q = clean_q;
  endtask

  task wait_samples(input integer count);
    real y_i, y_q;
    repeat (count) sample(0.0, 0.0, y_i, y_q);
  endtask

  task small_tone(input integer mode, input string name, input real a1_re, input real a1_im, input real a3_re,
                  input real a3_im);
    real amplitude, sum_re, sum_im, y_i, y_q, expected_re, expected_im, gain_db;
    amplitude = amplitude_at(SMALL_TONE_DBM);
    sum_re = 0.0;
    sum_im = 0.0;
    repeat (GAIN_SAMPLES) begin
      sample(amplitude, 0.0, y_i, y_q);
      sum_re = sum_re + y_i / amplitude;
      sum_im = sum_im + y_q / amplitude;
    end
    small_gain_re[mode] = sum_re / GAIN_SAMPLES;
    small_gain_im[mode] = sum_im / GAIN_SAMPLES;
    gain_db = db20(small_gain_re[mode], small_gain_im[mode]);
    $display("%s_gain_db = %.4f", name, gain_db);
    $display("%s_phase_deg = %.4f", name, $atan2(small_gain_im[mode], small_gain_re[mode]) * 180.0 / PI);

    expected_re = a1_re + 0.75 * amplitude * amplitude * a3_re;
    expected_im = a1_im + 0.75 * amplitude * amplitude * a3_im;
    check({name, "_gain_db"}, gain_db, db20(expected_re, expected_im), GAIN_TOLERANCE_DB);
  endtask

  // Tones at -df/2 and +df/2 of the carrier, with the fundamentals and the
  // IM3 products taken by a DFT over whole periods of the df/2 offset. The
  // side with the smaller fundamental to IM3 ratio is returned.
  task two_tone(input real tone_dbm, input integer cycles, output real fundamental_dbm, output real im3_dbm);
    real amplitude, y_i, y_q;
    real bin_re [4];
    real bin_im [4];
    real bin_dbm [4];
    integer harmonic [4];
    integer index, count, k, turn;

    harmonic[0] = -1;
    harmonic[1] = 1;
    harmonic[2] = -3;
    harmonic[3] = 3;
    for (k = 0; k < 4; k = k + 1) begin
      bin_re[k] = 0.0;
      bin_im[k] = 0.0;
    end

    amplitude = amplitude_at(tone_dbm);
    count = CYCLE_SAMPLES * cycles;
    for (index = 0; index < count; index = index + 1) begin
      sample(2.0 * amplitude * cycle_cos[index % CYCLE_SAMPLES], 0.0, y_i, y_q);
      for (k = 0; k < 4; k = k + 1) begin
        turn = (harmonic[k] * index % CYCLE_SAMPLES + CYCLE_SAMPLES) % CYCLE_SAMPLES;
        bin_re[k] = bin_re[k] + y_i * cycle_cos[turn] + y_q * cycle_sin[turn];
        bin_im[k] = bin_im[k] + y_q * cycle_cos[turn] - y_i * cycle_sin[turn];
      end
    end
    for (k = 0; k < 4; k = k + 1)
      bin_dbm[k] = dbm(magnitude(bin_re[k], bin_im[k]) / count);

    if (bin_dbm[0] - bin_dbm[2] <= bin_dbm[1] - bin_dbm[3]) begin
      fundamental_dbm = bin_dbm[0];
      im3_dbm = bin_dbm[2];
    end
    else begin
      fundamental_dbm = bin_dbm[1];
      im3_dbm = bin_dbm[3];
    end
  endtask

  task intercept(input string name, input real a1_re, input real a1_im, input real a3_re, input real a3_im);
    real closed_form_dbm, tone_dbm, fundamental_dbm, im3_dbm, iip3_dbm;
    closed_form_dbm = dbm($sqrt(4.0 / 3.0 * magnitude(a1_re, a1_im) / magnitude(a3_re, a3_im)));

    // The tones sit a fixed distance below the intercept, so that the compression of the
    // fundamentals moves the result by about 0.01 dB at any intercept.
    tone_dbm = closed_form_dbm - TWO_TONE_BACKOFF_DB;
    two_tone(tone_dbm, TWO_TONE_CYCLES, fundamental_dbm, im3_dbm);
    iip3_dbm = tone_dbm + (fundamental_dbm - im3_dbm) / 2.0;
    $display("%s_iip3_dbm = %.4f", name, iip3_dbm);
    check({name, "_iip3_dbm"}, iip3_dbm, closed_form_dbm, IIP3_TOLERANCE_DB);
  endtask

  task noise_figure(input string name, input real a1_re, input real a1_im, input real expected_db);
    real power, factor, figure_db;
    in_i = 0.0;
    in_q = 0.0;
    power = 0.0;
    repeat (NOISE_SAMPLES) begin
      @(negedge clock);
      power = power + noisy_i * noisy_i + noisy_q * noisy_q;
    end
    power = power / NOISE_SAMPLES;
    factor = 1.0 + power / ((a1_re * a1_re + a1_im * a1_im)
                            * 2.0 * BOLTZMANN * REFERENCE_TEMPERATURE * SOURCE_RESISTANCE * SAMPLE_RATE);
    figure_db = 10.0 * $log10(factor);
    $display("%s_noise_figure_db = %.4f", name, figure_db);
    check({name, "_noise_figure_db"}, figure_db, expected_db, NOISE_FIGURE_TOLERANCE_DB);
  endtask

  task sweep(input string name, input logic pin);
    real tone_dbm, fundamental_dbm, im3_dbm;
    integer level;
    low_power = pin;
    wait_samples(SETTLE_SAMPLES);
    for (level = -40; level <= 0; level = level + 1) begin
      tone_dbm = level;
      two_tone(tone_dbm, SWEEP_CYCLES, fundamental_dbm, im3_dbm);
      $fdisplay(sweep_file, "%s,%.4f,%.4f,%.4f", name, tone_dbm, fundamental_dbm, im3_dbm);
    end
  endtask

  // Time from the pin edge to the first model sample after which the small
  // tone's gain stays within 5 % of the settled gain, as a complex distance.
  task settle(input string name, input logic pin, input integer mode, input real tau, input real a1_re,
              input real a1_im, input real delta_re, input real delta_im);
    real amplitude, y_i, y_q, distance, settled_time, expected_time, tolerance;
    integer index, count, last_outside;

    amplitude = amplitude_at(SMALL_TONE_DBM);
    low_power = pin;
    count = $rtoi(SETTLE_WAIT_TAUS * tau / SAMPLE_PERIOD) + 1;
    last_outside = 0;
    for (index = 1; index <= count; index = index + 1) begin
      sample(amplitude, 0.0, y_i, y_q);
      distance = magnitude(y_i / amplitude - small_gain_re[mode], y_q / amplitude - small_gain_im[mode]);
      if (!(distance <= SETTLE_BAND * magnitude(small_gain_re[mode], small_gain_im[mode])))
        last_outside = index;
    end
    if (last_outside == count) begin
      $display("MODEL FAIL: %s gain did not settle within %0d samples", name, count);
      failures = failures + 1;
    end

    settled_time = (last_outside + 0.5) * SAMPLE_PERIOD;
    $display("settle_to_%s_us = %.4f", name, settled_time * 1.0e6);

    expected_time = tau * $ln(magnitude(delta_re, delta_im) / (SETTLE_BAND * magnitude(a1_re, a1_im)));
    if (expected_time < 0.0)
      expected_time = 0.0;
    tolerance = SAMPLE_PERIOD > 0.02 * expected_time ? SAMPLE_PERIOD : 0.02 * expected_time;
    check({"settle_to_", name, "_us"}, settled_time * 1.0e6, expected_time * 1.0e6, tolerance * 1.0e6);
  endtask

  task measure_mode(input string name, input logic pin, input integer mode, input real a1_re, input real a1_im,
                    input real a3_re, input real a3_im, input real figure_db);
    low_power = pin;
    wait_samples(SETTLE_SAMPLES);
    small_tone(mode, name, a1_re, a1_im, a3_re, a3_im);
    intercept(name, a1_re, a1_im, a3_re, a3_im);
    noise_figure(name, a1_re, a1_im, figure_db);
  endtask

  initial begin
    integer index;

    $display("annola model testbench, corner %s", CORNER);
    if ($value$plusargs("sweep=%s", sweep_path)) begin
      sweep_file = $fopen(sweep_path, "w");
      if (sweep_file == 0) begin
        $display("MODEL FAIL: cannot open %s", sweep_path);
        $fatal(1, "cannot open %s", sweep_path);
      end
      $fdisplay(sweep_file, "mode,input_dbm,fundamental_dbm,im3_dbm");
    end

    for (index = 0; index < CYCLE_SAMPLES; index = index + 1) begin
      cycle_cos[index] = $cos(2.0 * PI * index / CYCLE_SAMPLES);
      cycle_sin[index] = $sin(2.0 * PI * index / CYCLE_SAMPLES);
    end

    @(negedge clock);

    // Drives the pin unknown so that the model's own check can be seen to
    // end the run.
    if ($test$plusargs("force_unknown_mode")) begin
      wait_samples(4);
      low_power = 1'bx;
      wait_samples(4);
    end

    measure_mode("normal", 1'b0, 0, NORMAL_A1_RE, NORMAL_A1_IM, NORMAL_A3_RE, NORMAL_A3_IM,
                 NORMAL_NOISE_FIGURE_DB);
    measure_mode("lowpower", 1'b1, 1, LOWPOWER_A1_RE, LOWPOWER_A1_IM, LOWPOWER_A3_RE, LOWPOWER_A3_IM,
                 LOWPOWER_NOISE_FIGURE_DB);

    // mode settling, from settled normal mode
    low_power = 1'b0;
    wait_samples(SETTLE_SAMPLES);
    settle("lowpower", 1'b1, 1, TAU_TO_LOWPOWER, LOWPOWER_A1_RE, LOWPOWER_A1_IM,
           LOWPOWER_A1_RE - NORMAL_A1_RE, LOWPOWER_A1_IM - NORMAL_A1_IM);
    settle("normal", 1'b0, 0, TAU_TO_NORMAL, NORMAL_A1_RE, NORMAL_A1_IM,
           LOWPOWER_A1_RE - NORMAL_A1_RE, LOWPOWER_A1_IM - NORMAL_A1_IM);

    // The sweep runs last, so that the noise drawn during it cannot change
    // the figures above.
    if (sweep_file != 0) begin
      sweep("normal", 1'b0);
      sweep("lowpower", 1'b1);
      $fclose(sweep_file);
    end
    if (failures != 0) begin
      $display("MODEL FAIL: %0d checks failed", failures);
      $fatal(1, "%0d checks failed", failures);
    end
    $display("MODEL PASS");
    $finish(0);
  end

endmodule
