// Self-checking bench of the LNA model against the closed forms of its gain, intercept, clamp and
// noise at the trimmed code, its gain ratio between codes, and its handling of code changes and
// unknown codes.
`timescale 1ns / 1ps

module lna_model_check_tb #(
  parameter PARAMS = "tests/cases/model_known.params"
);
  // Same sampling, window, seed and order of captures as lna_model_twotone_tb
  localparam real SAMPLE_HZ = 160.0e6;
  localparam integer CYCLE = 32;
  localparam integer WINDOW = 65536;
  localparam integer CODES = 32;
  localparam real SMALL_DBM = -60.0;
  localparam real TONE_DBM = -30.0;
  localparam real GAIN_DBM = -10.0;       // drive of the phase check, below the peak
  localparam real SMALL = 1.0e-4;         // volts, EMF of the sample-by-sample gain checks
  localparam integer STEPS = 3000;        // clamp ramp, to three times the peak drive
  localparam integer SEARCH = 30000;      // grid of the bench's own peak search
  localparam integer FIRST = 16;          // samples compared after each reset
  localparam integer STREAM = 256;        // samples of the noise stream check

  logic clk = 1'b0, rst_n = 1'b0, noisy_valid, quiet_valid;
  logic [4:0] t = 5'd0;
  real in_i = 0.0, in_q = 0.0, noisy_i, noisy_q, quiet_i, quiet_q;
  real cosine [0:CYCLE-1], sine [0:CYCLE-1];
  real noisy_re [-3:3], noisy_im [-3:3], quiet_re [-3:3], quiet_im [-3:3];
  real sum_i, sum_q, square_i, square_q, quiet_largest;
  integer passed = 0, failed = 0, bad_samples = 0, trim;
  logic running = 1'b0, check_next = 1'b0;

  lna_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(1)) noisy (
    .clk, .rst_n, .t, .in_i, .in_q, .out_i(noisy_i), .out_q(noisy_q), .valid(noisy_valid));
  lna_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(0)) quiet (
    .clk, .rst_n, .t, .in_i, .in_q, .out_i(quiet_i), .out_q(quiet_q), .valid(quiet_valid));

  always #(0.5e9 / SAMPLE_HZ) clk = ~clk;

  // Every sample, read at the next rising edge before the model writes the next one: no X,
  // NaN or invalid sample when the edge that made it saw the bench running, the reset
  // released and the code known
  always @(posedge clk) begin
    if (check_next && rst_n &&
        (noisy_valid !== 1'b1 || quiet_valid !== 1'b1 || noisy_i != noisy_i ||
         noisy_q != noisy_q || quiet_i != quiet_i || quiet_q != quiet_q))
      bad_samples++;
    check_next = running && rst_n === 1'b1 && !$isunknown(t);
  end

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

  function automatic real a1_of(input integer code);
    return magnitude(quiet.a1_re[code], quiet.a1_im[code]);
  endfunction

  // Closed form |a1 x + (3/4) a3 x^3| of entry [code] at a real drive
  function automatic real closed_form(input integer code, input real drive);
    return drive * magnitude(quiet.a1_re[code] + 0.75 * quiet.a3_re[code] * drive ** 2,
                             quiet.a1_im[code] + 0.75 * quiet.a3_im[code] * drive ** 2);
  endfunction

  // Relative error of the quiet output against a1 [code] times the drive x
  function automatic real linear_error(input integer code, input real x_i, input real x_q);
    real e_i, e_q;
    e_i = quiet.a1_re[code] * x_i - quiet.a1_im[code] * x_q;
    e_q = quiet.a1_re[code] * x_q + quiet.a1_im[code] * x_i;
    return magnitude(quiet_i - e_i, quiet_q - e_q) / magnitude(e_i, e_q);
  endfunction

  // The noisy instance's input noise at zero input in unit of sigma, y / a1 / sigma of entry [code]
  task automatic unit_noise(input integer code, output real u_i, output real u_q);
    real a2, s;
    a2 = quiet.a1_re[code] ** 2 + quiet.a1_im[code] ** 2;
    s = noisy.sigma[code];
    u_i = (noisy_i * quiet.a1_re[code] + noisy_q * quiet.a1_im[code]) / a2 / s;
    u_q = (noisy_q * quiet.a1_re[code] - noisy_i * quiet.a1_im[code]) / a2 / s;
  endtask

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

  // Noise variance of the noisy output at zero input at the present code, against
  // |a1|^2 en2 fs; none with the source off
  task automatic noise_checks(input integer code);
    real expected;
    t = code;
    repeat (4) step(0.0, 0.0);
    capture(0.0, 0.0);
    expected = a1_of(code) ** 2 * noisy.en2[code] * SAMPLE_HZ;
    sum_i /= WINDOW;
    sum_q /= WINDOW;
    square_i = square_i / WINDOW - sum_i ** 2;
    square_q = square_q / WINDOW - sum_q ** 2;
    verdict($sformatf("noise variance t%0d", code),
            $abs(square_i / expected - 1.0) <= 0.05 && $abs(square_q / expected - 1.0) <= 0.05,
            $sformatf("I %0.4g, Q %0.4g V^2 against |a1|^2 en2 fs = %0.4g V^2 (en2 %0.4g V^2/Hz) over %0d samples, limit 5 %%",
                      square_i, square_q, expected, noisy.en2[code], WINDOW));
    verdict($sformatf("no noise when off t%0d", code), quiet_largest == 0.0 && expected > 0.0,
            $sformatf("largest NOISE=0 output %0g V at zero input", quiet_largest));
  endtask

  initial begin : checks
    integer fd, count, k, n, code, file_code, file_trim, file_t, entry_faults, zero_faults;
    integer reset_faults, repeat_faults, stream_faults, fall_faults, flat_faults, code_faults;
    integer x_faults, back_faults;
    real value [0:4], a1, a3, expected, alternative, measured, low, high, predicted, drive, previous;
    real level, top, top_drive, peak, ratio, error, worst, u_i, u_q;
    real first_i [0:FIRST-1], first_q [0:FIRST-1], stream_i [0:STREAM-1], stream_q [0:STREAM-1];
    reg [8*16-1:0] key;
    logic skip;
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
    verdict("reset", zero_faults == 0, $sformatf("%0d faults over 8 driven samples in reset", zero_faults));

    // The model's entries against the bench's own reading of the file
    entry_faults = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lna_model_check_tb: cannot open %0s", PARAMS);
    count = $fscanf(fd, "%s %d", key, file_code);
    if (count != 2 || key != "code" || file_code != quiet.code || file_code != noisy.code) entry_faults++;
    count = $fscanf(fd, "%s %d", key, file_trim);
    if (count != 2 || key != "trim" || file_trim != quiet.trim || file_trim != noisy.trim) entry_faults++;
    for (n = 0; n < CODES; n++) begin
      count = $fscanf(fd, "%d %f %f %f %f %f", file_t, value[0], value[1], value[2], value[3], value[4]);
      if (count != 6 || file_t != n) entry_faults++;
      else if (value[0] != quiet.a1_re[n] || value[1] != quiet.a1_im[n] || value[2] != quiet.a3_re[n] ||
               value[3] != quiet.a3_im[n] || value[4] != quiet.en2[n] || value[4] != noisy.en2[n] ||
               noisy.sigma[n] != $sqrt(value[4] * SAMPLE_HZ) || quiet.sigma[n] != 0.0)
        entry_faults++;
    end
    $fclose(fd);
    trim = quiet.trim;
    verdict("entries", entry_faults == 0,
            $sformatf("%0d of 34 lines differ from the bench's own reading of %0s, code %0d, trim %0d",
                      entry_faults, PARAMS, quiet.code, trim));

    t = trim;
    rst_n = 1'b1;
    running = 1'b1;
    a1 = a1_of(trim);
    a3 = magnitude(quiet.a3_re[trim], quiet.a3_im[trim]);

    // Small-signal S21 at the trimmed code, noise on
    capture(0.0, emf(SMALL_DBM));
    measured = db(2.0 * magnitude(noisy_re[1], noisy_im[1]) / WINDOW / emf(SMALL_DBM));
    expected = db(2.0 * a1);
    verdict("s21", $abs(measured - expected) <= 0.01,
            $sformatf("%0.4f dB at trim %0d against 20 log10(2 |a1|) = %0.4f dB, limit 0.01 dB", measured, trim, expected));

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
    predicted = 20.0 / $ln(10.0) / 2.0 * $sqrt(noisy.en2[trim] * SAMPLE_HZ / WINDOW) /
                (0.75 * a3 / a1 * emf(TONE_DBM) ** 3);
    verdict("intercept noise error", $abs(low) <= 0.05 && $abs(high) <= 0.05 && predicted <= 0.05 / 3.0,
            $sformatf("%0.4f and %0.4f dB on the low and high sides with noise on against off, predicted %0.4f dB rms, at %0.2f dBm and en2 %0.3g V^2/Hz, limit 0.05 dB",
                      low, high, predicted, expected, noisy.en2[trim]));

    // Gain with a3 at a phase against a1, noise off
    drive = emf(GAIN_DBM);
    repeat (4) step(drive * $cos(0.3), drive * $sin(0.3));
    measured = db(magnitude(quiet_i, quiet_q) / drive);
    expected = db(closed_form(trim, drive) / drive);
    // The check must tell the phase apart from a3 in phase with -a1
    alternative = db(a1 - 0.75 * a3 * drive ** 2);
    verdict("gain with a3 phase", $abs(measured - expected) <= 0.01 && $abs(alternative - expected) > 0.05,
            $sformatf("%0.4f dB at %0.1f dBm, closed form %0.4f dB, a3/a1 at %0.1f degrees, a3 in phase with -a1 would give %0.4f dB",
                      measured, GAIN_DBM, expected,
                      $atan2(quiet.a3_im[trim] * quiet.a1_re[trim] - quiet.a3_re[trim] * quiet.a1_im[trim],
                             quiet.a3_re[trim] * quiet.a1_re[trim] + quiet.a3_im[trim] * quiet.a1_im[trim]) * 57.29577951308232,
                      alternative));

    // Clamp past the peak, noise off
    peak = quiet.peak[trim];
    top = 0.0;
    top_drive = 0.0;
    for (n = 1; n <= SEARCH && closed_form(trim, 3.0 * peak * n / SEARCH) > top; n++) begin
      top = closed_form(trim, 3.0 * peak * n / SEARCH);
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
    verdict("clamp", peak > 0.0 && fall_faults == 0 && flat_faults == 0 && $abs(top_drive - peak) <= 1.0e-3 * peak,
            $sformatf("%0d falls and %0d samples off the peak %0.6f V past the drive %0.6f V, own search %0.6f V at %0.6f V",
                      fall_faults, flat_faults, previous, peak, top, top_drive));

    // Gain ratio between codes against the file's entries, noise off: the lowest code, the
    // trimmed one, each side of a carry and the highest
    for (k = 0; k < 6; k++) begin
      code = k < 2 ? k : k < 4 ? k + 13 : k + 26;
      t = trim;
      step(SMALL * $cos(0.4), SMALL * $sin(0.4));
      previous = magnitude(quiet_i, quiet_q);
      t = code;
      step(SMALL * $cos(0.4), SMALL * $sin(0.4));
      ratio = db(magnitude(quiet_i, quiet_q) / previous);
      expected = db(a1_of(code) / a1);
      error = linear_error(code, SMALL * $cos(0.4), SMALL * $sin(0.4));
      verdict($sformatf("gain ratio t%0d", code), $abs(ratio - expected) <= 1.0e-5 && error <= 1.0e-6,
              $sformatf("%0.4f dB against trim %0d, 20 log10(|a1[%0d] / a1[%0d]|) = %0.4f dB, complex error %0.2g of a1 x, limits 1e-5 dB and 1e-6",
                        ratio, trim, code, trim, expected, error));
    end

    // Small-signal S21 at the lowest and highest codes, noise on
    for (k = 0; k < 2; k++) begin
      code = k == 0 ? 0 : CODES - 1;
      t = code;
      repeat (4) step(0.0, 0.0);
      capture(0.0, emf(SMALL_DBM));
      measured = db(2.0 * magnitude(noisy_re[1], noisy_im[1]) / WINDOW / emf(SMALL_DBM));
      expected = db(2.0 * a1_of(code));
      verdict($sformatf("s21 t%0d", code), $abs(measured - expected) <= 0.01,
              $sformatf("%0.4f dB against 20 log10(2 |a1|) = %0.4f dB, limit 0.01 dB", measured, expected));
    end

    // Code changed at every sample takes effect on that sample
    code_faults = 0;
    worst = 0.0;
    for (n = 0; n < 4 * CODES; n++) begin
      code = (7 * n + 3) % CODES;
      t = code;
      step(SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n));
      error = linear_error(code, SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n));
      if (error > worst) worst = error;
      if (error > 1.0e-6) code_faults++;
    end
    verdict("gain code mid-run", code_faults == 0,
            $sformatf("%0d of %0d samples not at a1 of the code set before their edge, largest error %0.2g",
                      code_faults, 4 * CODES, worst));

    // Unknown codes: valid low and the outputs 0 for that sample, valid back on the next
    x_faults = 0;
    back_faults = 0;
    for (k = 0; k < 4; k++) begin
      t = trim;
      step(SMALL, 0.0);
      case (k)
        0: t = 5'b0100x;
        1: t = 5'bz0000;
        2: t = 5'bxxxxx;
        3: t = 5'b1z1x1;
      endcase
      step(SMALL, 0.0);
      if (noisy_valid !== 1'b0 || quiet_valid !== 1'b0 || noisy_i != 0.0 || noisy_q != 0.0 ||
          quiet_i != 0.0 || quiet_q != 0.0) x_faults++;
      t = CODES - 1;
      step(SMALL, 0.0);
      if (noisy_valid !== 1'b1 || quiet_valid !== 1'b1 || linear_error(CODES - 1, SMALL, 0.0) > 1.0e-6) back_faults++;
    end
    verdict("unknown code", x_faults == 0 && back_faults == 0,
            $sformatf("%0d of 4 samples with an X or Z in t left valid or an output set, %0d of 4 next samples not valid at a1 x",
                      x_faults, back_faults));

    // Noise variance at the trimmed code and the highest, and none with the source off
    noise_checks(trim);
    noise_checks(CODES - 1);

    // Same seed, same first samples after a reset; codes changed at every sample (and one
    // unknown) leave the unit noise sequence as it was
    repeat_faults = 0;
    reset_faults = 0;
    stream_faults = 0;
    for (k = 0; k < 3; k++) begin
      rst_n = 1'b0;
      #0.1;
      if (noisy_valid !== 1'b0 || noisy_i != 0.0 || noisy_q != 0.0) reset_faults++;
      t = trim;
      step(0.0, 0.0);
      rst_n = 1'b1;
      for (n = 0; n < STREAM; n++) begin
        if (k == 2) begin
          t = (5 * n + 1) % CODES;
          skip = n == STREAM / 2;
          if (skip) t = 5'b10x01;
        end
        step(0.0, 0.0);
        if (k == 0) begin
          unit_noise(trim, stream_i[n], stream_q[n]);
          if (n < FIRST) begin
            first_i[n] = noisy_i;
            first_q[n] = noisy_q;
          end
        end else if (k == 1) begin
          if (n < FIRST && (noisy_i != first_i[n] || noisy_q != first_q[n] || noisy_i == 0.0)) repeat_faults++;
        end else if (!skip) begin
          unit_noise(t, u_i, u_q);
          if (magnitude(u_i - stream_i[n], u_q - stream_q[n]) > 1.0e-6 * (1.0 + magnitude(stream_i[n], stream_q[n])))
            stream_faults++;
        end
      end
    end
    verdict("reset mid-run", reset_faults == 0, $sformatf("%0d of 3 resets left an output or valid set", reset_faults));
    verdict("same seed", repeat_faults == 0,
            $sformatf("%0d of %0d first samples after a reset differ or are zero, first I %0g V",
                      repeat_faults, FIRST, first_i[0]));
    verdict("noise stream across codes", stream_faults == 0,
            $sformatf("%0d of %0d samples' unit noise differs from the fixed-code run by more than 1e-6 with t changed every sample",
                      stream_faults, STREAM - 1));

    running = 1'b0;
    verdict("no X, NaN or invalid sample", bad_samples == 0, $sformatf("%0d bad samples out of reset with the code known", bad_samples));

    $display("model check: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "lna_model_check_tb: %0d checks failed", failed);
    $finish(0);
  end
endmodule
