// Self-checking bench of the LNA model against the closed forms of its gain, intercept, clamp and noise.
`timescale 1ns / 1ps

module lna_model_check_tb #(
  parameter PARAMS = "tests/cases/model_known.params"
);
  // Same sampling, window, seed and order of captures as lna_model_twotone_tb
  localparam real SAMPLE_HZ = 160.0e6;
  localparam integer CYCLE = 32;
  localparam integer WINDOW = 65536;
  localparam real SMALL_DBM = -60.0;
  localparam real TONE_DBM = -30.0;
  localparam real GAIN_DBM = -10.0;       // drive of the phase check, below the peak
  localparam integer STEPS = 3000;        // clamp ramp, to three times the peak drive
  localparam integer SEARCH = 30000;      // grid of the bench's own peak search
  localparam integer FIRST = 16;          // samples compared after each reset

  logic clk = 1'b0, rst_n = 1'b0, noisy_valid, quiet_valid;
  real in_i = 0.0, in_q = 0.0, noisy_i, noisy_q, quiet_i, quiet_q;
  real cosine [0:CYCLE-1], sine [0:CYCLE-1];
  real noisy_re [-3:3], noisy_im [-3:3], quiet_re [-3:3], quiet_im [-3:3];
  real sum_i, sum_q, square_i, square_q, quiet_largest;
  integer passed = 0, failed = 0, bad_samples = 0;
  logic running = 1'b0;

  lna_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(1)) noisy (
    .clk, .rst_n, .in_i, .in_q, .out_i(noisy_i), .out_q(noisy_q), .valid(noisy_valid));
  lna_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(0)) quiet (
    .clk, .rst_n, .in_i, .in_q, .out_i(quiet_i), .out_q(quiet_q), .valid(quiet_valid));

  always #(0.5e9 / SAMPLE_HZ) clk = ~clk;

  // No X or NaN after the first reset
  always @(negedge clk)
    if (running && ($isunknown(noisy_valid) || $isunknown(quiet_valid) || noisy_i != noisy_i ||
                    noisy_q != noisy_q || quiet_i != quiet_i || quiet_q != quiet_q))
      bad_samples++;

  task automatic verdict(input string name, input logic ok, input string numbers);
    $display("%s %s: %s", ok === 1'b1 ? "PASS" : "FAIL", name, numbers);
    if (ok === 1'b1) passed++;
    else failed++;
  endtask

  function automatic real emf(input real dbm);
    return $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re ** 2 + im ** 2);
  endfunction

  // Closed form |a1 x + (3/4) a3 x^3| at a real drive
  function automatic real closed_form(input real drive);
    return drive * magnitude(quiet.a1_re + 0.75 * quiet.a3_re * drive ** 2,
                             quiet.a1_im + 0.75 * quiet.a3_im * drive ** 2);
  endfunction

  // One sample in, its output ready on return
  task automatic step(input real i, input real q);
    in_i = i;
    in_q = q;
    @(negedge clk);
  endtask

  // Tones at -5 and +5 MHz, bins -15 to +15 MHz and the output moments
  task automatic capture(input real low, input real high);
    integer n, m, k;
    for (m = -3; m <= 3; m++) begin
      noisy_re[m] = 0.0;
      noisy_im[m] = 0.0;
      quiet_re[m] = 0.0;
      quiet_im[m] = 0.0;
    end
    sum_i = 0.0;
    sum_q = 0.0;
    square_i = 0.0;
    square_q = 0.0;
    quiet_largest = 0.0;
    for (n = 0; n < WINDOW; n++) begin
      k = n % CYCLE;
      step((low + high) * cosine[k], (high - low) * sine[k]);
      if (noisy_valid !== 1'b1 || quiet_valid !== 1'b1) bad_samples++;
      for (m = -3; m <= 3; m++) begin
        k = ((m * n) % CYCLE + CYCLE) % CYCLE;
        noisy_re[m] += noisy_i * cosine[k] + noisy_q * sine[k];
        noisy_im[m] += noisy_q * cosine[k] - noisy_i * sine[k];
        quiet_re[m] += quiet_i * cosine[k] + quiet_q * sine[k];
        quiet_im[m] += quiet_q * cosine[k] - quiet_i * sine[k];
      end
      sum_i += noisy_i;
      sum_q += noisy_q;
      square_i += noisy_i ** 2;
      square_q += noisy_q ** 2;
      if (magnitude(quiet_i, quiet_q) > quiet_largest) quiet_largest = magnitude(quiet_i, quiet_q);
    end
  endtask

  // Intercept on one side from the last capture, product bin m against tone bin m / 3
  function automatic real side(input logic use_noisy, input integer m);
    if (use_noisy)
      return TONE_DBM - db(magnitude(noisy_re[m], noisy_im[m]) / magnitude(noisy_re[m / 3], noisy_im[m / 3])) / 2.0;
    return TONE_DBM - db(magnitude(quiet_re[m], quiet_im[m]) / magnitude(quiet_re[m / 3], quiet_im[m / 3])) / 2.0;
  endfunction

  initial begin : checks
    integer k, n, zero_faults, reset_faults, repeat_faults, fall_faults, flat_faults;
    real a1, a3, expected, alternative, measured, low, high, predicted, drive, previous, level, top, top_drive, peak;
    real first_i [0:FIRST-1], first_q [0:FIRST-1];
    for (k = 0; k < CYCLE; k++) begin
      cosine[k] = $cos(6.283185307179586 * k / CYCLE);
      sine[k] = $sin(6.283185307179586 * k / CYCLE);
    end

    // Reset holds the outputs at zero
    zero_faults = 0;
    for (n = 0; n < 8; n++) begin
      step(0.3 * cosine[n], 0.3 * sine[n]);
      if (noisy_valid !== 1'b0 || quiet_valid !== 1'b0 || noisy_i != 0.0 || noisy_q != 0.0 ||
          quiet_i != 0.0 || quiet_q != 0.0) zero_faults++;
    end
    rst_n = 1'b1;
    running = 1'b1;
    a1 = magnitude(quiet.a1_re, quiet.a1_im);
    a3 = magnitude(quiet.a3_re, quiet.a3_im);
    verdict("reset", zero_faults == 0, $sformatf("%0d faults over 8 driven samples in reset", zero_faults));

    // Small-signal S21, noise on
    capture(0.0, emf(SMALL_DBM));
    measured = db(2.0 * magnitude(noisy_re[1], noisy_im[1]) / WINDOW / emf(SMALL_DBM));
    expected = db(2.0 * a1);
    verdict("s21", $abs(measured - expected) <= 0.01,
            $sformatf("%0.4f dB against 20 log10(2 |a1|) = %0.4f dB, limit 0.01 dB", measured, expected));

    // Two-tone intercept, noise on
    capture(emf(TONE_DBM), emf(TONE_DBM));
    low = side(1'b1, -3) - side(1'b0, -3);
    high = side(1'b1, 3) - side(1'b0, 3);
    measured = side(1'b1, -3) < side(1'b1, 3) ? side(1'b1, -3) : side(1'b1, 3);
    expected = 10.0 * $log10((4.0 / 3.0) * a1 / a3 / (8.0 * 50.0) / 1.0e-3);
    verdict("two-tone intercept", $abs(measured - expected) <= 0.1,
            $sformatf("%0.4f dBm against (4/3) |a1/a3| = %0.4f dBm, limit 0.1 dB", measured, expected));

    // Noise error on the intercept
    // The product is 0.75 |a3/a1| A^3 at the input, and its bin carries en2 / T
    // of noise in each of I and Q, T the window's length. The limit asks for
    // this draw within 0.05 dB and for 0.05 dB to be at least three rms.
    predicted = 20.0 / $ln(10.0) / 2.0 * $sqrt(noisy.en2 * SAMPLE_HZ / WINDOW) /
                (0.75 * a3 / a1 * emf(TONE_DBM) ** 3);
    verdict("intercept noise error", $abs(low) <= 0.05 && $abs(high) <= 0.05 && predicted <= 0.05 / 3.0,
            $sformatf("%0.4f and %0.4f dB on the low and high sides with noise on against off, predicted %0.4f dB rms, at %0.2f dBm and en2 %0.3g V^2/Hz, limit 0.05 dB",
                      low, high, predicted, expected, noisy.en2));

    // Gain with a3 at a phase against a1, noise off
    drive = emf(GAIN_DBM);
    repeat (4) step(drive * $cos(0.3), drive * $sin(0.3));
    measured = db(magnitude(quiet_i, quiet_q) / drive);
    expected = db(closed_form(drive) / drive);
    // The check must tell the phase apart from a3 in phase with -a1
    alternative = db(a1 - 0.75 * a3 * drive ** 2);
    verdict("gain with a3 phase", $abs(measured - expected) <= 0.01 && $abs(alternative - expected) > 0.05,
            $sformatf("%0.4f dB at %0.1f dBm, closed form %0.4f dB, a3/a1 at %0.1f degrees, a3 in phase with -a1 would give %0.4f dB",
                      measured, GAIN_DBM, expected,
                      $atan2(quiet.a3_im * quiet.a1_re - quiet.a3_re * quiet.a1_im,
                             quiet.a3_re * quiet.a1_re + quiet.a3_im * quiet.a1_im) * 57.29577951308232,
                      alternative));

    // Clamp past the peak, noise off
    peak = quiet.peak_drive(1'b1);
    top = 0.0;
    top_drive = 0.0;
    for (n = 1; n <= SEARCH && closed_form(3.0 * peak * n / SEARCH) > top; n++) begin
      top = closed_form(3.0 * peak * n / SEARCH);
      top_drive = 3.0 * peak * n / SEARCH;
    end
    fall_faults = 0;
    flat_faults = 0;
    previous = 0.0;
    for (n = 0; n <= STEPS; n++) begin
      drive = 3.0 * peak * n / STEPS;
      step(drive * $cos(0.7), drive * $sin(0.7));
      level = magnitude(quiet_i, quiet_q);
      if (!(level >= previous * (1.0 - 1.0e-12))) fall_faults++;
      if (drive >= peak && !($abs(level - top) <= 1.0e-6 * top)) flat_faults++;
      previous = level;
    end
    verdict("clamp", fall_faults == 0 && flat_faults == 0 && $abs(top_drive - peak) <= 1.0e-3 * peak,
            $sformatf("%0d falls and %0d samples off the peak %0.6f V past the drive %0.6f V, own search %0.6f V at %0.6f V",
                      fall_faults, flat_faults, previous, peak, top, top_drive));

    // Noise variance at zero input, and none with the source off
    capture(0.0, 0.0);
    expected = a1 ** 2 * noisy.en2 * SAMPLE_HZ;
    sum_i /= WINDOW;
    sum_q /= WINDOW;
    square_i = square_i / WINDOW - sum_i ** 2;
    square_q = square_q / WINDOW - sum_q ** 2;
    verdict("noise variance", $abs(square_i / expected - 1.0) <= 0.05 && $abs(square_q / expected - 1.0) <= 0.05,
            $sformatf("I %0.4g, Q %0.4g V^2 against |a1|^2 en2 fs = %0.4g V^2 over %0d samples, limit 5 %%",
                      square_i, square_q, expected, WINDOW));
    verdict("no noise when off", quiet_largest == 0.0 && expected > 0.0,
            $sformatf("largest NOISE=0 output %0g V at zero input", quiet_largest));

    // Same seed, same first samples after a reset
    repeat_faults = 0;
    reset_faults = 0;
    for (k = 0; k < 2; k++) begin
      rst_n = 1'b0;
      #0.1;
      if (noisy_valid !== 1'b0 || noisy_i != 0.0 || noisy_q != 0.0) reset_faults++;
      step(0.0, 0.0);
      rst_n = 1'b1;
      for (n = 0; n < FIRST; n++) begin
        step(0.0, 0.0);
        if (k == 0) begin
          first_i[n] = noisy_i;
          first_q[n] = noisy_q;
        end else if (noisy_i != first_i[n] || noisy_q != first_q[n] || noisy_i == 0.0) repeat_faults++;
      end
    end
    verdict("reset mid-run", reset_faults == 0, $sformatf("%0d of 2 resets left an output or valid set", reset_faults));
    verdict("same seed", repeat_faults == 0,
            $sformatf("%0d of %0d first samples after a reset differ or are zero, first I %0g V",
                      repeat_faults, FIRST, first_i[0]));
    verdict("no X, NaN or invalid sample", bad_samples == 0, $sformatf("%0d bad samples out of reset", bad_samples));

    $display("model check: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "lna_model_check_tb: %0d checks failed", failed);
    $finish(0);
  end
endmodule
