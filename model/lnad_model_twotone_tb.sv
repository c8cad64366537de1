// Small-signal, gain-step and two-tone bench of the Kelvane-D model, printing Sdd21 in each
// gain setting, the steps between them and the two-tone intercept in the highest and lowest.
`timescale 1ns / 1ps

module lnad_model_twotone_tb #(
  parameter PARAMS = "lnad_model.params",
  parameter integer BANK = -1             // bank code driven on b, -1 for the file's trim
);
  // Sampling, window and bin grid as lna_model_twotone_tb: at 160 MHz the 15 MHz
  // products sit well inside the band, and the window is 2048 cycles of 5 MHz.
  localparam real SAMPLE_HZ = 160.0e6;
  localparam integer CYCLE = 32;          // samples a 5 MHz cycle, the bin grid
  localparam integer WINDOW = 65536;
  localparam integer SPAN = 8;            // bins from -40 to +40 MHz
  localparam integer SETTLE = 64;         // samples let pass after a code change
  localparam real SMALL_DBM = -60.0;
  localparam real TONE_HIGH_DBM = -30.0;  // each tone, highest setting
  localparam real TONE_LOW_DBM = -24.0;   // each tone, lowest setting: its input noise is far higher
  localparam real CLEAR = 10.0;           // products 20 dB over the noise floor
  localparam real STEP_DB = 6.0206;       // each setting under the one above

  logic clk = 1'b0, rst_n = 1'b0, valid;
  logic [1:0] g = 2'd3, b = 2'd0;
  real inp_i = 0.0, inp_q = 0.0, inn_i = 0.0, inn_q = 0.0;
  real outp_i, outp_q, outn_i, outn_q;
  real cosine [0:CYCLE-1], sine [0:CYCLE-1];
  real bin_re [-SPAN:SPAN], bin_im [-SPAN:SPAN];

  lnad_model #(.PARAMS(PARAMS), .SAMPLE_HZ(SAMPLE_HZ), .SEED(1), .NOISE(1)) dut (.*);

  always #(0.5e9 / SAMPLE_HZ) clk = ~clk;

  // EMF amplitude of a tone of available power dbm from the 100 ohm differential source
  function automatic real emf(input real dbm);
    return $sqrt(8.0 * 100.0 * 1.0e-3 * 10.0 ** (dbm / 10.0));
  endfunction

  function automatic real amplitude(input integer m);
    return $sqrt(bin_re[m] ** 2 + bin_im[m] ** 2) / WINDOW;
  endfunction

  // Differential drive inp = +x/2, inn = -x/2
  task automatic drive(input real x_i, input real x_q);
    inp_i = 0.5 * x_i;
    inp_q = 0.5 * x_q;
    inn_i = -0.5 * x_i;
    inn_q = -0.5 * x_q;
  endtask

  // New gain code, then SETTLE samples with no drive before a capture
  task automatic set_gain(input logic [1:0] code);
    g = code;
    drive(0.0, 0.0);
    repeat (SETTLE) @(negedge clk);
  endtask

  // Tones at -5 and +5 MHz, every bin of the differential output over one window
  task automatic capture(input real low, input real high);
    integer n, m, k;
    real out_i, out_q;
    for (m = -SPAN; m <= SPAN; m++) begin
      bin_re[m] = 0.0;
      bin_im[m] = 0.0;
    end
    for (n = 0; n < WINDOW; n++) begin
      k = n % CYCLE;
      drive((low + high) * cosine[k], (high - low) * sine[k]);
      @(negedge clk);
      out_i = outp_i - outn_i;
      out_q = outp_q - outn_q;
      if ($isunknown(valid) || valid !== 1'b1 || out_i != out_i || out_q != out_q)
        $fatal(1, "lnad_model_twotone_tb: output X, NaN or not valid at sample %0d of g %0d", n, g);
      for (m = -SPAN; m <= SPAN; m++) begin
        k = ((m * n) % CYCLE + CYCLE) % CYCLE;
        bin_re[m] += out_i * cosine[k] + out_q * sine[k];
        bin_im[m] += out_q * cosine[k] - out_i * sine[k];
      end
    end
  endtask

  // Sdd21 of the present setting from a small tone at +5 MHz
  task automatic sdd21(output real s21_db);
    capture(0.0, emf(SMALL_DBM));
    if (amplitude(1) == 0.0) $fatal(1, "lnad_model_twotone_tb: the small tone's bin is zero in g %0d", g);
    s21_db = 20.0 * $log10(2.0 * amplitude(1) / emf(SMALL_DBM));
  endtask

  // Two-tone intercept of the present setting, the worse of the two IM3 sides
  task automatic intercept(input real tone_dbm, output real iip3_dbm, output real im3_dbc);
    integer m;
    real floor, im3_low_dbc, im3_high_dbc;
    capture(emf(tone_dbm), emf(tone_dbm));
    floor = 0.0;
    for (m = 2; m <= SPAN; m += 2) floor += (amplitude(m) ** 2 + amplitude(-m) ** 2) / SPAN;
    floor = $sqrt(floor);
    for (m = -3; m <= 3; m += 2)
      if (amplitude(m) == 0.0) $fatal(1, "lnad_model_twotone_tb: the bin at %0d MHz is zero in g %0d", 5 * m, g);
    if (amplitude(-3) < CLEAR * floor || amplitude(3) < CLEAR * floor)
      $fatal(1, "lnad_model_twotone_tb: IM3 products %g and %g V in g %0d are not 20 dB over the noise floor %g V",
             amplitude(-3), amplitude(3), g, floor);
    im3_low_dbc = 20.0 * $log10(amplitude(-3) / amplitude(-1));
    im3_high_dbc = 20.0 * $log10(amplitude(3) / amplitude(1));
    im3_dbc = im3_low_dbc > im3_high_dbc ? im3_low_dbc : im3_high_dbc;
    iip3_dbm = tone_dbm - im3_dbc / 2.0;
  endtask

  function automatic logic finite(input real value);
    return value - value == 0.0;
  endfunction

  initial begin : measure
    integer k;
    real s21_g3_db, s21_g2_db, s21_g1_db, s21_g0_db, step_32_db, step_21_db, step_10_db, step_err_db;
    real iip3_high_dbm, iip3_low_dbm, im3_high_dbc, im3_low_dbc;
    for (k = 0; k < CYCLE; k++) begin
      cosine[k] = $cos(6.283185307179586 * k / CYCLE);
      sine[k] = $sin(6.283185307179586 * k / CYCLE);
    end
    repeat (4) @(negedge clk);
    if (BANK < -1 || BANK > 3) $fatal(1, "lnad_model_twotone_tb: BANK %0d is not -1 or 0..3", BANK);
    b = BANK < 0 ? dut.trim : BANK;
    g = 2'd3;
    rst_n = 1'b1;
    // Sdd21 in each setting, g switched while the model runs
    sdd21(s21_g3_db);
    set_gain(2'd2);
    sdd21(s21_g2_db);
    set_gain(2'd1);
    sdd21(s21_g1_db);
    set_gain(2'd0);
    sdd21(s21_g0_db);
    // Steps
    step_32_db = s21_g3_db - s21_g2_db;
    step_21_db = s21_g2_db - s21_g1_db;
    step_10_db = s21_g1_db - s21_g0_db;
    step_err_db = $abs(step_32_db - STEP_DB);
    if ($abs(step_21_db - STEP_DB) > step_err_db) step_err_db = $abs(step_21_db - STEP_DB);
    if ($abs(step_10_db - STEP_DB) > step_err_db) step_err_db = $abs(step_10_db - STEP_DB);
    // Two tones, highest then lowest setting
    set_gain(2'd3);
    intercept(TONE_HIGH_DBM, iip3_high_dbm, im3_high_dbc);
    set_gain(2'd0);
    intercept(TONE_LOW_DBM, iip3_low_dbm, im3_low_dbc);
    if (!finite(s21_g3_db) || !finite(s21_g2_db) || !finite(s21_g1_db) || !finite(s21_g0_db) ||
        !finite(step_err_db) || !finite(iip3_high_dbm) || !finite(iip3_low_dbm))
      $fatal(1, "lnad_model_twotone_tb: a result is not finite");
    $display("s21_g3_db = %0.4f", s21_g3_db);
    $display("s21_g2_db = %0.4f", s21_g2_db);
    $display("s21_g1_db = %0.4f", s21_g1_db);
    $display("s21_g0_db = %0.4f", s21_g0_db);
    $display("step_32_db = %0.4f", step_32_db);
    $display("step_21_db = %0.4f", step_21_db);
    $display("step_10_db = %0.4f", step_10_db);
    $display("step_err_db = %0.4f", step_err_db);
    $display("iip3_high_dbm = %0.4f", iip3_high_dbm);
    $display("iip3_low_dbm = %0.4f", iip3_low_dbm);
    $display("im3_high_dbc = %0.4f", im3_high_dbc);
    $display("im3_low_dbc = %0.4f", im3_low_dbc);
    $finish(0);
  end
endmodule
