// Memoryless complex-envelope model of the Kelvane LNA with its five-bit gain trim code: a cubic
// gain per code held flat past its peak, with input-referred noise.
//
//   x   = in + n                          source EMF (50 ohm source) plus the input-referred
//                                         noise n of the present code t
//   x   = x * min(1, peak[t] / |x|)       |x| clamped at the peak of |y|, phase kept
//   y   = (a1[t] + (3/4) a3[t] |x|^2) x   RF_OUT into 150 fF || 50 ohm
//   S21 = 2 |a1[t]|
//   n_i, n_q = sigma[t] * (unit Gaussian pair), sigma[t] = sqrt(en2[t] * SAMPLE_HZ)
//
// The 32 entries [t], t = {T4..T0}, come from the parameter file, which the model bench
// writes from the blocks simulated apart at the bank code the blocks' trim chose:
//
//   a1[t] = -Gm[t] Z_D[t] A_buf           Gm[t] the input stage's drain current per volt of
//                                         EMF at code t, so that Gm[t] / Gm[0], about
//                                         (50 - t) / 50, is the share of M1's signal current
//                                         that code t steers to the tank; Z_D[t] TANK's
//                                         voltage per ampere of it, the tank behind the supply
//                                         route with the stage's output admittance at code t
//                                         and the follower's input admittance across it, and
//                                         the current dumped into the core's VDD node, which
//                                         reaches TANK through the tank and the decoupling
//   a3[t] = (4/3) c[t] a1[t]              c[t] from the tone fit of the stage's stepped tone at
//                                         the trimmed code times Gm[t] / Gm[trim], through Z_D[t]
//                                         and the follower at the tank amplitude code t reaches
//   en2[t]                                one-sided EMF noise density, V^2/Hz, of the stage's
//                                         drain noise at code t, the tank's and the follower's
//
// trim is the gain code the whole circuit's trim chose (the largest code whose S21 across the
// band stays at least 8.05 dB, else 0); code is the bank code {B1, B0}, which the model does
// not take.
//
// Not modelled: the circuit's settling after a code change, since the code is static in use
// and the next sample already uses the new entry.
`timescale 1ns / 1ps

module lna_model #(
  parameter PARAMS = "lna_model.params",  // parameter file, read once at start
  parameter real SAMPLE_HZ = 1.0e9,
  parameter integer SEED = 1,
  parameter NOISE = 1                      // 0 turns the noise source off
) (
  input  logic clk,                        // one sample each rising edge, at SAMPLE_HZ
  input  logic rst_n,
  input  logic [4:0] t,                    // gain trim code {T4..T0}, may change at any sample
  input  real  in_i, in_q,                 // source EMF (50 ohm source), envelope, volts peak
  output real  out_i, out_q,               // RF_OUT into 150 fF || 50 ohm, envelope, volts peak
  output logic valid
);
  localparam real TWO_PI = 6.283185307179586;
  localparam integer CODES = 32;

  // Entries [t]
  real a1_re [0:CODES-1], a1_im [0:CODES-1];  // V/V, S21 = 2 |a1|
  real a3_re [0:CODES-1], a3_im [0:CODES-1];  // 1/V^2, phase against a1 as the stepped-tone fit reads it
  real en2 [0:CODES-1];                       // V^2/Hz, one-sided EMF noise density
  real sigma [0:CODES-1];                     // volts, each of I and Q
  real peak [0:CODES-1];                      // input magnitude at the peak of |y|, 0 when |y| never falls
  integer code;                               // bank code the blocks' trim chose
  integer trim;                               // gain code the whole circuit's trim chose
  integer seed;

  // Read parameter file: 'code <0..3>', 'trim <0..31>', then 32 lines
  // 't a1_re a1_im a3_re a3_im en2', t from 0 to 31
  initial begin : read
    integer fd, row, count, ti, k;
    reg [8*256-1:0] line;                  // Icarus 12 reads a line only into a reg
    reg [8*16-1:0] key, rest;
    real value [0:4];
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lna_model: cannot open parameter file %0s", PARAMS);
    key = 0;
    count = $fgets(line, fd) ? $sscanf(line, "%s %d %s", key, code, rest) : 0;
    if (count != 2 || key != "code")
      $fatal(1, "lna_model: %0s line 1 must be 'code <0..3>' alone, read key '%0s' and %0d fields", PARAMS, key, count);
    if (code < 0 || code > 3)
      $fatal(1, "lna_model: %0s line 1: code %0d is not 0..3", PARAMS, code);
    key = 0;
    count = $fgets(line, fd) ? $sscanf(line, "%s %d %s", key, trim, rest) : 0;
    if (count != 2 || key != "trim")
      $fatal(1, "lna_model: %0s line 2 must be 'trim <0..31>' alone, read key '%0s' and %0d fields", PARAMS, key, count);
    if (trim < 0 || trim >= CODES)
      $fatal(1, "lna_model: %0s line 2: trim %0d is not 0..31", PARAMS, trim);
    for (row = 0; row < CODES; row++) begin
      if (!$fgets(line, fd))
        $fatal(1, "lna_model: %0s line %0d is missing, the entry of code %0d is due", PARAMS, row + 3, row);
      count = $sscanf(line, "%d %f %f %f %f %f %s", ti, value[0], value[1], value[2], value[3], value[4], rest);
      if (count != 6)
        $fatal(1, "lna_model: %0s line %0d must be 't a1_re a1_im a3_re a3_im en2' alone, read %0d fields",
               PARAMS, row + 3, count);
      if (ti != row)
        $fatal(1, "lna_model: %0s line %0d is out of order: code %0d where code %0d is due", PARAMS, row + 3, ti, row);
      for (k = 0; k < 5; k++)
        if (value[k] - value[k] != 0.0)
          $fatal(1, "lna_model: %0s line %0d: a value is not finite", PARAMS, row + 3);
      if (value[0] == 0.0 && value[1] == 0.0)
        $fatal(1, "lna_model: %0s line %0d: a1 is zero", PARAMS, row + 3);
      if (value[4] < 0.0)
        $fatal(1, "lna_model: %0s line %0d: en2 is negative", PARAMS, row + 3);
      a1_re[ti] = value[0];
      a1_im[ti] = value[1];
      a3_re[ti] = value[2];
      a3_im[ti] = value[3];
      en2[ti] = value[4];
      sigma[ti] = NOISE ? $sqrt(value[4] * SAMPLE_HZ) : 0.0;
      peak[ti] = peak_drive(value[0], value[1], value[2], value[3]);
    end
    for (row = CODES + 3; $fgets(line, fd); row++)
      if ($sscanf(line, "%s", rest) == 1)
        $fatal(1, "lna_model: %0s line %0d follows the last entry", PARAMS, row);
    $fclose(fd);
  end

  // Peak of |y| against |x|, one entry
  // With c = (3/4) a3/a1 = rho e^(j theta) and u = |x|^2, d|y|^2/du is zero at
  // 3 rho^2 u^2 + 4 rho cos(theta) u + 1 = 0, whose smaller root is the peak;
  // it is real and positive only when theta is within 30 degrees of 180.
  function automatic real peak_drive(input real p1_re, p1_im, p3_re, p3_im);
    real c_re, c_im, rho, cosine, discriminant;
    if (p3_re == 0.0 && p3_im == 0.0) return 0.0;
    c_re = 0.75 * (p3_re * p1_re + p3_im * p1_im) / (p1_re ** 2 + p1_im ** 2);
    c_im = 0.75 * (p3_im * p1_re - p3_re * p1_im) / (p1_re ** 2 + p1_im ** 2);
    rho = $sqrt(c_re ** 2 + c_im ** 2);
    cosine = c_re / rho;
    discriminant = 4.0 * cosine ** 2 - 3.0;
    if (cosine >= 0.0 || discriminant <= 0.0) return 0.0;
    return $sqrt((-2.0 * cosine - $sqrt(discriminant)) / (3.0 * rho));
  endfunction

  // One sample each edge
  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      out_i <= 0.0;
      out_q <= 0.0;
      valid <= 1'b0;
      seed <= SEED;
    end else begin : sample
      real uniform, radius, angle, unit_i, unit_q, x_i, x_q, size, scale, square, g_re, g_im;
      integer ti;
      // Unit Box-Muller pair from the seeded stream, uniform in (0, 1]; one pair every
      // sample, whatever the code, so the sequence does not depend on t
      uniform = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      angle = TWO_PI * ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      radius = $sqrt(-2.0 * $ln(uniform));
      unit_i = radius * $cos(angle);
      unit_q = radius * $sin(angle);
      // Unknown code (a bit X or Z): no output and no valid for this sample
      if ($isunknown(t)) begin
        out_i <= 0.0;
        out_q <= 0.0;
        valid <= 1'b0;
      end else begin
        ti = t;
        // x = in + n
        x_i = in_i + sigma[ti] * unit_i;
        x_q = in_q + sigma[ti] * unit_q;
        // Clamp the drive at the peak, phase kept
        size = $sqrt(x_i ** 2 + x_q ** 2);
        scale = (peak[ti] > 0.0 && size > peak[ti]) ? peak[ti] / size : 1.0;
        x_i = x_i * scale;
        x_q = x_q * scale;
        // y = (a1 + (3/4) a3 |x|^2) x
        square = x_i ** 2 + x_q ** 2;
        g_re = a1_re[ti] + 0.75 * a3_re[ti] * square;
        g_im = a1_im[ti] + 0.75 * a3_im[ti] * square;
        out_i <= g_re * x_i - g_im * x_q;
        out_q <= g_re * x_q + g_im * x_i;
        valid <= 1'b1;
      end
    end
endmodule
