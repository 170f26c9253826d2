// Real-number passband model of the partrack-lna, clocked at SAMPLE_HZ.
// Each sample adds the amplifier's own input noise, passes the cubic (held at its turning
// point when it compresses) and then a soft limit of the Rapp form with smoothness 2,
// whose first term beyond the cubic is fifth order, so a1 and a3 stay as fitted.
`timescale 1ps / 1fs

module lna_model #(
  parameter real    A1,         // small-signal gain, output volts per incident volt
  parameter real    A3,         // third-order coefficient, 1/V^2
  parameter real    LIMIT_V,    // soft limit of the output, V peak; 0 for none
  parameter real    NF_DB,      // noise figure at the reference temperature
  parameter real    R0_OHM,     // port reference impedance
  parameter real    SAMPLE_HZ,  // rate of clk; the noise is white up to half of it
  parameter integer SEED
) (
  input  logic clk,
  input  real  x,  // incident voltage wave at rfin
  output real  y   // voltage across the R0 load at rfout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_K = 290.0;

  // excess noise only; the source's own kT0 belongs to the testbench
  localparam real NOISE_V = $sqrt((10.0 ** (NF_DB / 10.0) - 1.0) * BOLTZMANN * T0_K * R0_OHM
                                  * SAMPLE_HZ / 2.0);

  localparam real X_TURN = (A3 < 0.0) ? $sqrt(-A1 / (3.0 * A3)) : 0.0;

  integer seed = SEED;
  real u, p;

  initial begin
    if (A1 <= 0.0 || LIMIT_V < 0.0 || NF_DB < 0.0 || R0_OHM <= 0.0 || SAMPLE_HZ <= 0.0)
      $fatal(1, "lna_model: A1, R0_OHM and SAMPLE_HZ must be positive, LIMIT_V and NF_DB not negative");
  end

  // $dist_normal draws integers, so draw in millionths of a standard deviation
  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  always @(posedge clk) begin
    u = x + NOISE_V * gauss();
    if (X_TURN > 0.0) begin
      if (u > X_TURN) u = X_TURN;
      if (u < -X_TURN) u = -X_TURN;
    end
    p = A1 * u + A3 * u * u * u;
    y <= (LIMIT_V > 0.0) ? p / (1.0 + (p / LIMIT_V) ** 4) ** 0.25 : p;
  end

endmodule
