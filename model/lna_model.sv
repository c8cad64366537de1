// Memoryless complex-envelope model of the Kelvane LNA, cubic gain held flat past its peak, with input-referred noise.
`timescale 1ns / 1ps

module lna_model #(
  parameter PARAMS = "lna_model.params",  // parameter file, read once at start
  parameter real SAMPLE_HZ = 1.0e9,
  parameter integer SEED = 1,
  parameter NOISE = 1                      // 0 turns the noise source off
) (
  input  logic clk,                        // one sample each rising edge, at SAMPLE_HZ
  input  logic rst_n,
  input  real  in_i, in_q,                 // source EMF (50 ohm source), envelope, volts peak
  output real  out_i, out_q,               // RF_OUT into 150 fF || 50 ohm, envelope, volts peak
  output logic valid
);
  localparam real TWO_PI = 6.283185307179586;

  real a1_re, a1_im;   // V/V, S21 = 2 |a1|
  real a3_re, a3_im;   // 1/V^2, phase against a1 as the stepped-tone fit reads it
  real en2;            // V^2/Hz, one-sided EMF noise density
  real sigma;          // volts, each of I and Q
  real peak;           // input magnitude at the peak of |y|, 0 when |y| never falls
  integer seed;

  // Read parameter file
  initial begin : read
    integer fd, index, count;
    reg [8*256-1:0] line;                  // Icarus 12 reads a line only into a reg
    reg [8*16-1:0] key, rest, keys [0:5];
    real value [0:5];
    keys[0] = "code";
    keys[1] = "a1_re";
    keys[2] = "a1_im";
    keys[3] = "a3_re";
    keys[4] = "a3_im";
    keys[5] = "en2";
    fd = $fopen(PARAMS, "r");
    if (fd == 0) $fatal(1, "lna_model: cannot open parameter file %0s", PARAMS);
    for (index = 0; index < 6; index++) begin
      key = 0;
      count = $fgets(line, fd) ? $sscanf(line, "%s %f %s", key, value[index], rest) : 0;
      if (count != 2 || key != keys[index])
        $fatal(1, "lna_model: %0s line %0d must be '%0s <number>' alone, read key '%0s'", PARAMS, index + 1, keys[index], key);
      if (value[index] - value[index] != 0.0)
        $fatal(1, "lna_model: %0s %0s is not finite", PARAMS, key);
    end
    if ($fgets(line, fd) && $sscanf(line, "%s", rest) == 1)
      $fatal(1, "lna_model: %0s has a line after en2", PARAMS);
    $fclose(fd);
    a1_re = value[1];
    a1_im = value[2];
    a3_re = value[3];
    a3_im = value[4];
    en2 = value[5];
    if (a1_re == 0.0 && a1_im == 0.0) $fatal(1, "lna_model: a1 is zero");
    if (en2 < 0.0) $fatal(1, "lna_model: en2 is negative");
    sigma = NOISE ? $sqrt(en2 * SAMPLE_HZ) : 0.0;
    peak = peak_drive(1'b0);
  end

  // Peak of |y| against |x|
  // With c = (3/4) a3/a1 = rho e^(j theta) and u = |x|^2, d|y|^2/du is zero at
  // 3 rho^2 u^2 + 4 rho cos(theta) u + 1 = 0, whose smaller root is the peak;
  // it is real and positive only when theta is within 30 degrees of 180.
  function automatic real peak_drive(input logic required);
    real c_re, c_im, rho, cosine, discriminant;
    if (a3_re == 0.0 && a3_im == 0.0) begin
      if (required) $fatal(1, "lna_model: a3 is zero, the output has no peak");
      return 0.0;
    end
    c_re = 0.75 * (a3_re * a1_re + a3_im * a1_im) / (a1_re ** 2 + a1_im ** 2);
    c_im = 0.75 * (a3_im * a1_re - a3_re * a1_im) / (a1_re ** 2 + a1_im ** 2);
    rho = $sqrt(c_re ** 2 + c_im ** 2);
    cosine = c_re / rho;
    discriminant = 4.0 * cosine ** 2 - 3.0;
    if (cosine >= 0.0 || discriminant <= 0.0) begin
      if (required) $fatal(1, "lna_model: a3 is not within 30 degrees of -a1, the output has no peak");
      return 0.0;
    end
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
      real uniform, radius, angle, x_i, x_q, size, scale, square, g_re, g_im;
      // Box-Muller pair from the seeded stream, uniform in (0, 1]
      uniform = ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      angle = TWO_PI * ($unsigned($random(seed)) + 1.0) / 4294967296.0;
      radius = sigma * $sqrt(-2.0 * $ln(uniform));
      x_i = in_i + radius * $cos(angle);
      x_q = in_q + radius * $sin(angle);
      // Clamp the drive at the peak, phase kept
      size = $sqrt(x_i ** 2 + x_q ** 2);
      scale = (peak > 0.0 && size > peak) ? peak / size : 1.0;
      x_i = x_i * scale;
      x_q = x_q * scale;
      // y = (a1 + (3/4) a3 |x|^2) x
      square = x_i ** 2 + x_q ** 2;
      g_re = a1_re + 0.75 * a3_re * square;
      g_im = a1_im + 0.75 * a3_im * square;
      out_i <= g_re * x_i - g_im * x_q;
      out_q <= g_re * x_q + g_im * x_i;
      valid <= 1'b1;
    end
endmodule
