// Self-checking bench of the Kelvane-D model against the closed forms of its 16 entries' gain,
// clamp and noise, and against its handling of code changes, common mode and unknown codes.
`timescale 1ns / 1ps

module lnad_model_check_tb #(
  parameter PARAMS = "tests/cases/lnad_model_known.params"
);
  // Same sampling, window and seed as lnad_model_twotone_tb
  localparam real SAMPLE_HZ = 160.0e6;
  localparam integer CYCLE = 32;
  localparam integer WINDOW = 65536;
  localparam real SMALL = 1.0e-4;         // volts, differential EMF of the gain checks
  localparam real COMMON = 0.2;           // volts, common-mode EMF of the rejection check
  localparam integer STEPS = 1000;        // clamp ramp of each entry, to three times its peak drive
  localparam integer SEARCH = 30000;      // grid of the bench's own peak search
  localparam integer FIRST = 256;         // samples compared after each reset

  logic clk = 1'b0, rst_n = 1'b0, noisy_valid, quiet_valid;
  logic [1:0] g = 2'd3, b = 2'd0;
  real inp_i = 0.0, inp_q = 0.0, inn_i = 0.0, inn_q = 0.0;
  real noisy_pi, noisy_pq, noisy_ni, noisy_nq, quiet_pi, quiet_pq, quiet_ni, quiet_nq;
  real sum_i, sum_q, square_i, square_q, quiet_largest;
  integer passed = 0, failed = 0, bad_samples = 0, mirror_faults = 0, samples = 0;
  logic running = 1'b0, check_next = 1'b0;

  lnad_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(1)) noisy (
    .clk, .rst_n, .g, .b, .inp_i, .inp_q, .inn_i, .inn_q,
    .outp_i(noisy_pi), .outp_q(noisy_pq), .outn_i(noisy_ni), .outn_q(noisy_nq), .valid(noisy_valid));
  lnad_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(0)) quiet (
    .clk, .rst_n, .g, .b, .inp_i, .inp_q, .inn_i, .inn_q,
    .outp_i(quiet_pi), .outp_q(quiet_pq), .outn_i(quiet_ni), .outn_q(quiet_nq), .valid(quiet_valid));

  always #(0.5e9 / SAMPLE_HZ) clk = ~clk;

  // Every sample, read at the next rising edge before the model writes the next one:
  // outp = -outn on both instances; no X, NaN or invalid sample when the edge that made
  // it saw the bench running, the reset released and both codes known
  always @(posedge clk) begin
    samples++;
    if (noisy_pi != -noisy_ni || noisy_pq != -noisy_nq || quiet_pi != -quiet_ni || quiet_pq != -quiet_nq)
      mirror_faults++;
    if (check_next && rst_n &&
        (noisy_valid !== 1'b1 || quiet_valid !== 1'b1 || noisy_pi != noisy_pi || noisy_pq != noisy_pq ||
         noisy_ni != noisy_ni || noisy_nq != noisy_nq || quiet_pi != quiet_pi || quiet_pq != quiet_pq ||
         quiet_ni != quiet_ni || quiet_nq != quiet_nq))
      bad_samples++;
    check_next = running && rst_n === 1'b1 && !$isunknown(g) && !$isunknown(b);
  end

  task automatic verdict(input string name, input logic ok, input string numbers);
    $display("%s %s: %s", ok === 1'b1 ? "PASS" : "FAIL", name, numbers);
    if (ok === 1'b1) passed++;
    else failed++;
  endtask

  function automatic real db(input real ratio);
    return 20.0 * $log10(ratio);
  endfunction

  function automatic real magnitude(input real re, input real im);
    return $sqrt(re ** 2 + im ** 2);
  endfunction

  // Differential outputs y = outp - outn of each instance
  function automatic real quiet_i();
    return quiet_pi - quiet_ni;
  endfunction
  function automatic real quiet_q();
    return quiet_pq - quiet_nq;
  endfunction
  function automatic real noisy_i();
    return noisy_pi - noisy_ni;
  endfunction
  function automatic real noisy_q();
    return noisy_pq - noisy_nq;
  endfunction

  // Closed form |a1 x + (3/4) a3 |x|^2 x| of entry [gi][bi] at a drive of magnitude drive
  function automatic real closed_form(input integer gi, input integer bi, input real drive);
    return drive * magnitude(quiet.a1_re[gi][bi] + 0.75 * quiet.a3_re[gi][bi] * drive ** 2,
                             quiet.a1_im[gi][bi] + 0.75 * quiet.a3_im[gi][bi] * drive ** 2);
  endfunction

  // Relative error of the quiet differential output against a1 [gi][bi] times the drive x
  function automatic real linear_error(input integer gi, input integer bi, input real x_i, input real x_q);
    real e_i, e_q;
    e_i = quiet.a1_re[gi][bi] * x_i - quiet.a1_im[gi][bi] * x_q;
    e_q = quiet.a1_re[gi][bi] * x_q + quiet.a1_im[gi][bi] * x_i;
    return magnitude(quiet_i() - e_i, quiet_q() - e_q) / magnitude(e_i, e_q);
  endfunction

  // One sample in, inp = c + x/2 and inn = c - x/2; its output ready on return
  task automatic step(input real x_i, input real x_q, input real c_i = 0.0, input real c_q = 0.0);
    inp_i = c_i + 0.5 * x_i;
    inp_q = c_q + 0.5 * x_q;
    inn_i = c_i - 0.5 * x_i;
    inn_q = c_q - 0.5 * x_q;
    @(negedge clk);
  endtask

  // One window at zero input: the moments of the noisy differential output, the largest quiet one
  task automatic capture_noise();
    integer n;
    sum_i = 0.0;
    sum_q = 0.0;
    square_i = 0.0;
    square_q = 0.0;
    quiet_largest = 0.0;
    for (n = 0; n < WINDOW; n++) begin
      step(0.0, 0.0);
      sum_i += noisy_i();
      sum_q += noisy_q();
      square_i += noisy_i() ** 2;
      square_q += noisy_q() ** 2;
      if (magnitude(quiet_i(), quiet_q()) > quiet_largest) quiet_largest = magnitude(quiet_i(), quiet_q());
    end
    sum_i /= WINDOW;
    sum_q /= WINDOW;
    square_i = square_i / WINDOW - sum_i ** 2;
    square_q = square_q / WINDOW - sum_q ** 2;
  endtask

  // The noisy instance's input noise at zero input in unit of sigma, y / a1 / sigma of entry [gi][bi]
  task automatic unit_noise(input integer gi, input integer bi, output real u_i, output real u_q);
    real a2, s;
    a2 = quiet.a1_re[gi][bi] ** 2 + quiet.a1_im[gi][bi] ** 2;
    s = noisy.sigma[gi][bi];
    u_i = (noisy_i() * quiet.a1_re[gi][bi] + noisy_q() * quiet.a1_im[gi][bi]) / a2 / s;
    u_q = (noisy_q() * quiet.a1_re[gi][bi] - noisy_i() * quiet.a1_im[gi][bi]) / a2 / s;
  endtask

  initial begin : checks
    integer fd, count, k, n, gi, bi, trim, file_trim, file_g, file_b, entry_faults, zero_faults;
    integer code_faults, cm_faults, fall_faults, flat_faults, form_faults, search_faults, no_peak;
    integer repeat_faults, stream_faults, reset_faults, x_faults, back_faults;
    real value [0:4], measured, expected, worst, drive, level, previous, top, top_drive, error, angle;
    real first_i [0:FIRST-1], first_q [0:FIRST-1], u_i, u_q;
    reg [8*16-1:0] key;
    logic [1:0] codes [0:7];
    logic skip;

    // Reset holds the outputs at zero
    zero_faults = 0;
    for (n = 0; n < 8; n++) begin
      step(0.3 * $cos(0.5 * n), 0.3 * $sin(0.5 * n));
      if (noisy_valid !== 1'b0 || quiet_valid !== 1'b0 || noisy_pi != 0.0 || noisy_pq != 0.0 ||
          noisy_ni != 0.0 || noisy_nq != 0.0 || quiet_pi != 0.0 || quiet_pq != 0.0 ||
          quiet_ni != 0.0 || quiet_nq != 0.0) zero_faults++;
    end
    verdict("reset", zero_faults == 0, $sformatf("%0d faults over 8 driven samples in reset", zero_faults));

    // The model's entries against the bench's own reading of the file
    entry_faults = 0;
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lnad_model_check_tb: cannot open %0s", PARAMS);
    count = $fscanf(fd, "%s %d", key, file_trim);
    if (count != 2 || key != "trim" || file_trim != quiet.trim || file_trim != noisy.trim) entry_faults++;
    for (n = 0; n < 16; n++) begin
      count = $fscanf(fd, "%d %d %f %f %f %f %f", file_g, file_b, value[0], value[1], value[2], value[3], value[4]);
      if (count != 7 || file_g != 3 - n / 4 || file_b != n % 4) entry_faults++;
      else if (value[0] != quiet.a1_re[file_g][file_b] || value[1] != quiet.a1_im[file_g][file_b] ||
               value[2] != quiet.a3_re[file_g][file_b] || value[3] != quiet.a3_im[file_g][file_b] ||
               value[4] != quiet.en2[file_g][file_b] || value[4] != noisy.en2[file_g][file_b] ||
               noisy.sigma[file_g][file_b] != $sqrt(value[4] * SAMPLE_HZ) || quiet.sigma[file_g][file_b] != 0.0)
        entry_faults++;
    end
    $fclose(fd);
    trim = quiet.trim;
    verdict("entries", entry_faults == 0,
            $sformatf("%0d of 17 lines differ from the bench's own reading of %0s, trim %0d", entry_faults, PARAMS, trim));

    g = 2'd3;
    b = trim;
    rst_n = 1'b1;
    running = 1'b1;

    // Small-signal Sdd21 of each entry against 2 |a1|, noise off
    for (gi = 3; gi >= 0; gi--)
      for (bi = 0; bi < 4; bi++) begin
        g = gi;
        b = bi;
        step(SMALL * $cos(0.4), SMALL * $sin(0.4));
        measured = db(2.0 * magnitude(quiet_i(), quiet_q()) / SMALL);
        expected = db(2.0 * magnitude(quiet.a1_re[gi][bi], quiet.a1_im[gi][bi]));
        error = linear_error(gi, bi, SMALL * $cos(0.4), SMALL * $sin(0.4));
        verdict($sformatf("sdd21 g%0d b%0d", gi, bi), $abs(measured - expected) <= 1.0e-5 && error <= 1.0e-6,
                $sformatf("%0.4f dB against 20 log10(2 |a1|) = %0.4f dB, complex error %0.2g of a1 x, limits 1e-5 dB and 1e-6",
                          measured, expected, error));
      end

    // Gain code changed at every sample takes effect on that sample, bank at trim
    codes = '{2'd3, 2'd2, 2'd1, 2'd0, 2'd3, 2'd0, 2'd2, 2'd1};
    code_faults = 0;
    b = trim;
    for (n = 0; n < 32; n++) begin
      g = codes[n % 8];
      step(SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n));
      if (linear_error(codes[n % 8], trim, SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n)) > 1.0e-6) code_faults++;
    end
    verdict("gain code mid-run", code_faults == 0,
            $sformatf("%0d of 32 samples not at a1 of the code set before their edge", code_faults));

    // Bank code changed at every sample likewise, highest gain setting
    codes = '{2'd0, 2'd3, 2'd1, 2'd2, 2'd0, 2'd2, 2'd3, 2'd1};
    code_faults = 0;
    g = 2'd3;
    for (n = 0; n < 32; n++) begin
      b = codes[n % 8];
      step(SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n));
      if (linear_error(3, codes[n % 8], SMALL * $cos(0.1 * n), SMALL * $sin(0.1 * n)) > 1.0e-6) code_faults++;
    end
    verdict("bank code mid-run", code_faults == 0,
            $sformatf("%0d of 32 samples not at a1 of the code set before their edge", code_faults));

    // Common mode: none at the output alone, no change to a differential drive, noise off
    cm_faults = 0;
    worst = 0.0;
    for (gi = 3; gi >= 0; gi--) begin
      g = gi;
      b = trim;
      for (n = 0; n < 64; n++) begin
        angle = 6.283185307179586 * n / CYCLE;
        step(0.0, 0.0, COMMON * $cos(angle), COMMON * $sin(angle));
        if (quiet_i() != 0.0 || quiet_q() != 0.0) cm_faults++;
        step(SMALL * $cos(3.0 * angle), SMALL * $sin(3.0 * angle), COMMON * $cos(angle), COMMON * $sin(angle));
        error = linear_error(gi, trim, SMALL * $cos(3.0 * angle), SMALL * $sin(3.0 * angle));
        if (error > worst) worst = error;
        if (error > 1.0e-6) cm_faults++;
      end
    end
    verdict("common mode", cm_faults == 0,
            $sformatf("%0d faults over 256 samples of %0.1f V common mode alone and 256 with a %0.0e V differential drive, largest error of the latter %0.2g of a1 x",
                      cm_faults, COMMON, SMALL, worst));

    // Clamp of each entry: |y| on the closed form below the peak and flat past it, noise off
    fall_faults = 0;
    flat_faults = 0;
    form_faults = 0;
    search_faults = 0;
    no_peak = 0;
    for (gi = 3; gi >= 0; gi--)
      for (bi = 0; bi < 4; bi++) begin
        g = gi;
        b = bi;
        if (!(quiet.peak[gi][bi] > 0.0)) no_peak++;
        else begin
          top = 0.0;
          top_drive = 0.0;
          for (n = 1; n <= SEARCH && closed_form(gi, bi, 3.0 * quiet.peak[gi][bi] * n / SEARCH) > top; n++) begin
            top = closed_form(gi, bi, 3.0 * quiet.peak[gi][bi] * n / SEARCH);
            top_drive = 3.0 * quiet.peak[gi][bi] * n / SEARCH;
          end
          if ($abs(top_drive - quiet.peak[gi][bi]) > 1.0e-3 * quiet.peak[gi][bi]) search_faults++;
          previous = 0.0;
          for (n = 0; n <= STEPS; n++) begin
            drive = 3.0 * quiet.peak[gi][bi] * n / STEPS;
            step(drive * $cos(0.7), drive * $sin(0.7));
            level = magnitude(quiet_i(), quiet_q());
            if (!(level >= previous * (1.0 - 1.0e-12))) fall_faults++;
            if (drive >= quiet.peak[gi][bi] && !($abs(level - top) <= 1.0e-6 * top)) flat_faults++;
            if (drive < quiet.peak[gi][bi] &&
                !($abs(level - closed_form(gi, bi, drive)) <= 1.0e-9 * closed_form(gi, bi, drive))) form_faults++;
            previous = level;
          end
        end
      end
    verdict("clamp", no_peak == 0 && fall_faults == 0 && flat_faults == 0 && form_faults == 0 && search_faults == 0,
            $sformatf("16 entries, %0d with no peak, %0d falls, %0d samples off the peak past it, %0d off the closed form below it, %0d peaks off the bench's own search by more than 0.1 %%; g3 b%0d peak %0.6f V at %0.6f V",
                      no_peak, fall_faults, flat_faults, form_faults, search_faults, trim,
                      closed_form(3, trim, quiet.peak[3][trim]), quiet.peak[3][trim]));

    // Noise variance at zero input in each gain setting at trim and the noisiest entry,
    // against |a1|^2 en2 fs; none with the source off
    for (k = 0; k < 5; k++) begin
      gi = k < 4 ? 3 - k : 0;
      bi = k < 4 ? trim : 3;
      g = gi;
      b = bi;
      repeat (4) step(0.0, 0.0);
      capture_noise();
      expected = (quiet.a1_re[gi][bi] ** 2 + quiet.a1_im[gi][bi] ** 2) * noisy.en2[gi][bi] * SAMPLE_HZ;
      verdict($sformatf("noise variance g%0d b%0d", gi, bi),
              $abs(square_i / expected - 1.0) <= 0.05 && $abs(square_q / expected - 1.0) <= 0.05,
              $sformatf("I %0.4g, Q %0.4g V^2 against |a1|^2 en2 fs = %0.4g V^2 (en2 %0.4g V^2/Hz) over %0d samples, limit 5 %%",
                        square_i, square_q, expected, noisy.en2[gi][bi], WINDOW));
      verdict($sformatf("no noise when off g%0d b%0d", gi, bi), quiet_largest == 0.0 && expected > 0.0,
              $sformatf("largest NOISE=0 output %0g V at zero input", quiet_largest));
    end

    // Unknown codes: valid low and the outputs 0 for that sample, valid back on the next
    x_faults = 0;
    back_faults = 0;
    for (k = 0; k < 4; k++) begin
      g = 2'd3;
      b = trim;
      step(SMALL, 0.0);
      case (k)
        0: g = 2'bx1;
        1: g = 2'bzz;
        2: b = 2'b1x;
        3: begin g = 2'bxx; b = 2'bzz; end
      endcase
      step(SMALL, 0.0);
      if (noisy_valid !== 1'b0 || quiet_valid !== 1'b0 || noisy_pi != 0.0 || noisy_pq != 0.0 ||
          noisy_ni != 0.0 || noisy_nq != 0.0 || quiet_pi != 0.0 || quiet_pq != 0.0 ||
          quiet_ni != 0.0 || quiet_nq != 0.0) x_faults++;
      g = 2'd2;
      b = trim;
      step(SMALL, 0.0);
      if (noisy_valid !== 1'b1 || quiet_valid !== 1'b1 || linear_error(2, trim, SMALL, 0.0) > 1.0e-6) back_faults++;
    end
    verdict("unknown code", x_faults == 0 && back_faults == 0,
            $sformatf("%0d of 4 samples with an X or Z in g or b left valid or an output set, %0d of 4 next samples not valid at a1 x",
                      x_faults, back_faults));

    // Same seed, same first samples after a reset; codes changed at every sample (and one
    // unknown) leave the unit noise sequence as it was
    repeat_faults = 0;
    reset_faults = 0;
    stream_faults = 0;
    for (k = 0; k < 3; k++) begin
      rst_n = 1'b0;
      #0.1;
      if (noisy_valid !== 1'b0 || noisy_pi != 0.0 || noisy_pq != 0.0 || noisy_ni != 0.0 || noisy_nq != 0.0)
        reset_faults++;
      g = 2'd3;
      b = trim;
      step(0.0, 0.0);
      rst_n = 1'b1;
      for (n = 0; n < FIRST; n++) begin
        if (k == 2) begin
          g = 3 - n % 4;
          b = (n / 4 + n) % 4;
          skip = n == FIRST / 2;
          if (skip) g = 2'bx0;
        end
        step(0.0, 0.0);
        if (k == 0) begin
          unit_noise(3, trim, first_i[n], first_q[n]);
        end else if (k == 1) begin
          unit_noise(3, trim, u_i, u_q);
          if (u_i != first_i[n] || u_q != first_q[n] || u_i == 0.0) repeat_faults++;
        end else if (!skip) begin
          unit_noise(g, b, u_i, u_q);
          if (magnitude(u_i - first_i[n], u_q - first_q[n]) > 1.0e-6 * (1.0 + magnitude(first_i[n], first_q[n])))
            stream_faults++;
        end
      end
    end
    verdict("reset mid-run", reset_faults == 0, $sformatf("%0d of 3 resets left an output or valid set", reset_faults));
    verdict("same seed", repeat_faults == 0,
            $sformatf("%0d of %0d first samples after a reset differ or are zero, first unit I %0g", repeat_faults, FIRST, first_i[0]));
    verdict("noise stream across codes", stream_faults == 0,
            $sformatf("%0d of %0d samples' unit noise differs from the fixed-code run by more than 1e-6 with g and b changed every sample",
                      stream_faults, FIRST - 1));

    running = 1'b0;
    verdict("outp = -outn", mirror_faults == 0, $sformatf("%0d of %0d samples break it", mirror_faults, samples));
    verdict("no X, NaN or invalid sample", bad_samples == 0, $sformatf("%0d bad samples out of reset with the codes known", bad_samples));

    $display("model check: %0d passed, %0d failed", passed, failed);
    if (failed > 0) $fatal(1, "lnad_model_check_tb: %0d checks failed", failed);
    $finish(0);
  end
endmodule
