// Small-signal and two-tone bench of the LNA model, printing S21 and the two-tone intercept at one
// gain code, and S21 at every code, for the model bench.
`timescale 1ns / 1ps

module lna_model_twotone_tb #(
  parameter PARAMS = "lna_model.params",
  parameter integer CODE = -1             // gain code driven on t, -1 for the file's trim
);
  // At 160 MHz the 15 MHz products sit well inside the band. The window of
  // 409.6 us (2048 cycles of 5 MHz) leaves about 0.01 dB rms of noise on a
  // -1 dBm intercept at en2 = 1.2e-18 V^2/Hz, shown by lna_model_check_tb.
  localparam real SAMPLE_HZ = 160.0e6;
  localparam integer CYCLE = 32;          // samples a 5 MHz cycle, the bin grid
  localparam integer WINDOW = 65536;
  localparam integer SPAN = 8;            // bins from -40 to +40 MHz
  localparam real SMALL_DBM = -60.0;
  localparam real TONE_DBM = -30.0;
  localparam real CLEAR = 10.0;           // products 20 dB over the noise floor
  localparam integer CODES = 32;
  // S21 at each code from a window of 4096 samples: the noise leaves 0.003 dB rms on the
  // small tone at en2 = 1.2e-18 V^2/Hz, and 0.01 dB at eleven times that
  localparam integer SHORT = 4096;
  localparam integer SETTLE = 64;         // samples let pass after a code change

  logic clk = 1'b0, rst_n = 1'b0, valid;
  logic [4:0] t = 5'd0;
  real in_i = 0.0, in_q = 0.0, out_i, out_q;
  real cosine [0:CYCLE-1], sine [0:CYCLE-1];
  real bin_re [-SPAN:SPAN], bin_im [-SPAN:SPAN];

  lna_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(1)) dut (.*);

  always #(0.5e9 / SAMPLE_HZ) clk = ~clk;

  function automatic real emf(input real dbm);
    return $sqrt(8.0 * 50.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real amplitude(input integer m);
    return $sqrt(bin_re[m] ** 2 + bin_im[m] ** 2) / WINDOW;
  endfunction

  function automatic real short_amplitude(input integer m);
    return $sqrt(bin_re[m] ** 2 + bin_im[m] ** 2) / SHORT;
  endfunction

  // Tones at -5 and +5 MHz, every bin over a window of length samples
  task automatic capture(input real low, input real high, input integer length);
    integer n, m, k;
    for (m = -SPAN; m <= SPAN; m++) begin
      bin_re[m] = 0.0;
      bin_im[m] = 0.0;
    end
    for (n = 0; n < length; n++) begin
      k = n % CYCLE;
      in_i = (low + high) * cosine[k];
      in_q = (high - low) * sine[k];
      @(negedge clk);
      if ($isunknown(valid) || valid !== 1'b1 || out_i != out_i || out_q != out_q)
        $fatal(1, "lna_model_twotone_tb: output X, NaN or not valid at sample %0d of code %0d", n, t);
      for (m = -SPAN; m <= SPAN; m++) begin
        k = ((m * n) % CYCLE + CYCLE) % CYCLE;
        bin_re[m] += out_i * cosine[k] + out_q * sine[k];
        bin_im[m] += out_q * cosine[k] - out_i * sine[k];
      end
    end
  endtask

  initial begin : measure
    integer k, m, code;
    real s21_db, floor, im3_low_dbc, im3_high_dbc, iip3_dbm;
    real s21_code_db [0:CODES-1];
    for (k = 0; k < CYCLE; k++) begin
      cosine[k] = $cos(6.283185307179586 * k / CYCLE);
      sine[k] = $sin(6.283185307179586 * k / CYCLE);
    end
    repeat (4) @(negedge clk);
    if (CODE < -1 || CODE >= CODES) $fatal(1, "lna_model_twotone_tb: CODE %0d is not -1 or 0..31", CODE);
    t = CODE < 0 ? dut.trim : CODE;
    rst_n = 1'b1;
    // Small-signal gain
    capture(0.0, emf(SMALL_DBM), WINDOW);
    if (amplitude(1) == 0.0) $fatal(1, "lna_model_twotone_tb: the small tone's bin is zero");
    s21_db = 20.0 * $log10(2.0 * amplitude(1) / emf(SMALL_DBM));
    // Two tones and their products
    capture(emf(TONE_DBM), emf(TONE_DBM), WINDOW);
    floor = 0.0;
    for (m = 2; m <= SPAN; m += 2) floor += (amplitude(m) ** 2 + amplitude(-m) ** 2) / SPAN;
    floor = $sqrt(floor);
    for (m = -3; m <= 3; m += 2)
      if (amplitude(m) == 0.0) $fatal(1, "lna_model_twotone_tb: the bin at %0d MHz is zero", 5 * m);
    if (amplitude(-3) < CLEAR * floor || amplitude(3) < CLEAR * floor)
      $fatal(1, "lna_model_twotone_tb: IM3 products %g and %g V are not 20 dB over the noise floor %g V",
             amplitude(-3), amplitude(3), floor);
    im3_low_dbc = 20.0 * $log10(amplitude(-3) / amplitude(-1));
    im3_high_dbc = 20.0 * $log10(amplitude(3) / amplitude(1));
    iip3_dbm = TONE_DBM - (im3_low_dbc > im3_high_dbc ? im3_low_dbc : im3_high_dbc) / 2.0;
    // Small-signal gain at every code, the code switched while the model runs
    for (code = 0; code < CODES; code++) begin
      t = code;
      in_i = 0.0;
      in_q = 0.0;
      repeat (SETTLE) @(negedge clk);
      capture(0.0, emf(SMALL_DBM), SHORT);
      if (short_amplitude(1) == 0.0) $fatal(1, "lna_model_twotone_tb: the small tone's bin is zero at code %0d", code);
      s21_code_db[code] = 20.0 * $log10(2.0 * short_amplitude(1) / emf(SMALL_DBM));
      if (s21_code_db[code] - s21_code_db[code] != 0.0)
        $fatal(1, "lna_model_twotone_tb: S21 at code %0d is not finite", code);
    end
    if (s21_db != s21_db || iip3_dbm != iip3_dbm || iip3_dbm - iip3_dbm != 0.0)
      $fatal(1, "lna_model_twotone_tb: a result is not finite");
    $display("code = %0d", CODE < 0 ? dut.trim : CODE);
    $display("s21_db = %0.4f", s21_db);
    $display("iip3_2tone_dbm = %0.4f", iip3_dbm);
    $display("im3_low_dbc = %0.4f", im3_low_dbc);
    $display("im3_high_dbc = %0.4f", im3_high_dbc);
    for (code = 0; code < CODES; code++) $display("s21_t%0d_db = %0.4f", code, s21_code_db[code]);
    $finish(0);
  end
endmodule
