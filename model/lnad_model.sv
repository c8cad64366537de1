// Memoryless complex-envelope model of Kelvane-D, the differential LNA with its four gain settings
// and two-bit bank code: a cubic gain per setting held flat past its peak, with input-referred noise.
//
//   x    = (inp - inn) + n                 differential EMF of the 100 ohm source plus the
//                                          input-referred noise n of the present entry [g][b]
//   x    = x * min(1, peak / |x|)          |x| clamped at the peak of |y|, phase kept
//   y    = (a1 + (3/4) a3 |x|^2) x         differential output
//   outp = +y / 2,  outn = -y / 2
//   Sdd21 = 2 |a1|                         100 ohm differential on both sides
//   n_i, n_q = sigma * (unit Gaussian pair), sigma = sqrt(en2 * SAMPLE_HZ)
//
// en2 is the one-sided density of the differential EMF, V^2/Hz, referred to the input
// from the blocks' .noise runs. The 16 entries [g][b] come from the parameter file; g is
// the gain code {G1, G0} (3 the highest, each setting 6.02 dB under the one above) and b
// the bank code {B1, B0}; trim is the bank code the blocks' trim chose.
//
// Not modelled: the circuit's own settling after a code change (at most 0.2 us), since
// the next sample already uses the new entry; and the circuit's Sdc21 (the drawn
// circuit rejects a common-mode input by more than 70 dB), since the model carries the
// differential mode only and a common-mode input gives no output.
`timescale 1ns / 1ps

module lnad_model #(
  parameter PARAMS = "lnad_model.params",  // parameter file, read once at start
  parameter real SAMPLE_HZ = 1.0e9,
  parameter integer SEED = 1,
  parameter NOISE = 1                       // 0 turns the noise source off
) (
  input  logic clk,                         // one sample each rising edge, at SAMPLE_HZ
  input  logic rst_n,
  input  logic [1:0] g,                     // gain code {G1, G0}, may change at any sample
  input  logic [1:0] b,                     // bank code {B1, B0}, may change at any sample
  input  real  inp_i, inp_q,                // EMF of each side of the 100 ohm differential
  input  real  inn_i, inn_q,                //   source (50 ohm a side), envelope, volts peak
  output real  outp_i, outp_q,              // RF_OUTP and RF_OUTN, each into 150 fF and its 50 ohm
  output real  outn_i, outn_q,              //   side of the 100 ohm test port, envelope, volts peak
  output logic valid
);
  localparam real TWO_PI = 6.283185307179586;

  // Entries [g][b]
  real a1_re [0:3][0:3], a1_im [0:3][0:3];  // V/V, Sdd21 = 2 |a1|
  real a3_re [0:3][0:3], a3_im [0:3][0:3];  // 1/V^2, phase against a1 as the stepped-tone fit reads it
  real en2 [0:3][0:3];                      // V^2/Hz, one-sided differential EMF noise density
  real sigma [0:3][0:3];                    // volts, each of I and Q
  real peak [0:3][0:3];                     // input magnitude at the peak of |y|, 0 when |y| never falls
  integer trim;                             // bank code the blocks' trim chose
  integer seed;

  // Read parameter file: 'trim <0..3>', then 16 lines 'g b a1_re a1_im a3_re a3_im en2',
  // g from 3 down to 0 and, for each, b from 0 to 3
  initial begin : read
    integer fd, row, count, gi, bi, want_g, want_b, k;
    reg [8*256-1:0] line;                   // Icarus reads a line only into a reg
    reg [8*16-1:0] key, rest;
    real value [0:4];
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lnad_model: cannot open parameter file %0s", PARAMS);
    key = 0;
    count = $fgets(line, fd) ? $sscanf(line, "%s %d %s", key, trim, rest) : 0;
    if (count != 2 || key != "trim")
      $fatal(1, "lnad_model: %0s line 1 must be 'trim <0..3>' alone, read key '%0s' and %0d fields", PARAMS, key, count);
    if (trim < 0 || trim > 3)
      $fatal(1, "lnad_model: %0s line 1: trim %0d is not 0..3", PARAMS, trim);
    for (row = 0; row < 16; row++) begin
      want_g = 3 - row / 4;
      want_b = row % 4;
      if (!$fgets(line, fd))
        $fatal(1, "lnad_model: %0s line %0d is missing, the entry g %0d b %0d is due", PARAMS, row + 2, want_g, want_b);
      count = $sscanf(line, "%d %d %f %f %f %f %f %s", gi, bi, value[0], value[1], value[2], value[3], value[4], rest);
      if (count != 7)
        $fatal(1, "lnad_model: %0s line %0d must be 'g b a1_re a1_im a3_re a3_im en2' alone, read %0d fields",
               PARAMS, row + 2, count);
      if (gi != want_g || bi != want_b)
        $fatal(1, "lnad_model: %0s line %0d is out of order: g %0d b %0d where g %0d b %0d is due",
               PARAMS, row + 2, gi, bi, want_g, want_b);
      for (k = 0; k < 5; k++)
        if (value[k] - value[k] != 0.0)
          $fatal(1, "lnad_model: %0s line %0d: a value is not finite", PARAMS, row + 2);
      if (value[0] == 0.0 && value[1] == 0.0)
        $fatal(1, "lnad_model: %0s line %0d: a1 is zero", PARAMS, row + 2);
      if (value[4] < 0.0)
        $fatal(1, "lnad_model: %0s line %0d: en2 is negative", PARAMS, row + 2);
      a1_re[gi][bi] = value[0];
      a1_im[gi][bi] = value[1];
      a3_re[gi][bi] = value[2];
      a3_im[gi][bi] = value[3];
      en2[gi][bi] = value[4];
      sigma[gi][bi] = NOISE ? $sqrt(value[4] * SAMPLE_HZ) : 0.0;
      peak[gi][bi] = peak_drive(value[0], value[1], value[2], value[3]);
    end
    for (row = 18; $fgets(line, fd); row++)
      if ($sscanf(line, "%s", rest) == 1)
        $fatal(1, "lnad_model: %0s line %0d follows the last entry", PARAMS, row);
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
      outp_i <= 0.0;
      outp_q <= 0.0;
      outn_i <= 0.0;
      outn_q <= 0.0;
      valid <= 1'b0;
      seed <= SEED;
    end else begin : sample
      real uniform, radius, angle, unit_i, unit_q, x_i, x_q, size, scale, square, g_re, g_im, y_i, y_q;
      integer gi, bi;
      // Unit Box-Muller pair from the seeded stream, uniform in (0, 1]; one pair every
      // sample, whatever the codes, so the sequence does not depend on g or b
      uniform = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      angle = TWO_PI * ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      radius = $sqrt(-2.0 * $ln(uniform));
      unit_i = radius * $cos(angle);
      unit_q = radius * $sin(angle);
      // Unknown code: no output and no valid for this sample (each code tested alone:
      // Icarus 13 reads $isunknown of the concatenation {g, b} as 1 when both are known)
      if ($isunknown(g) || $isunknown(b)) begin
        outp_i <= 0.0;
        outp_q <= 0.0;
        outn_i <= 0.0;
        outn_q <= 0.0;
        valid <= 1'b0;
      end else begin
        gi = g;
        bi = b;
        // x = (inp - inn) + n
        x_i = (inp_i - inn_i) + sigma[gi][bi] * unit_i;
        x_q = (inp_q - inn_q) + sigma[gi][bi] * unit_q;
        // Clamp the drive at the peak, phase kept
        size = $sqrt(x_i ** 2 + x_q ** 2);
        scale = (peak[gi][bi] > 0.0 && size > peak[gi][bi]) ? peak[gi][bi] / size : 1.0;
        x_i = x_i * scale;
        x_q = x_q * scale;
        // y = (a1 + (3/4) a3 |x|^2) x
        square = x_i ** 2 + x_q ** 2;
        g_re = a1_re[gi][bi] + 0.75 * a3_re[gi][bi] * square;
        g_im = a1_im[gi][bi] + 0.75 * a3_im[gi][bi] * square;
        y_i = g_re * x_i - g_im * x_q;
        y_q = g_re * x_q + g_im * x_i;
        // outp = +y/2, outn = -y/2
        outp_i <= 0.5 * y_i;
        outp_q <= 0.5 * y_q;
        outn_i <= -0.5 * y_i;
        outn_q <= -0.5 * y_q;
        valid <= 1'b1;
      end
    end
endmodule
