// Real-number passband model of the partrack-lna, clocked at SAMPLE_HZ.
// Each sample adds the amplifier's own input noise, passes the cubic (held at its turning
// point when it compresses) and then a soft limit of the Rapp form with smoothness 2,
// whose first term beyond the cubic is fifth order, so a1 and a3 stay as fitted.
// The pins hg and en pick the normal, high-gain or power-down set of coefficients. After a
// change of either pin the coefficients settle to the new set as a first-order lag, with
// TAU_HG_S after hg and TAU_WAKE_S after en in both directions, and power-down is as slow as wake.
`timescale 1ps / 1fs

module lna_model #(
  // normal gain
  parameter real    A1,          // small-signal gain, output volts per incident volt
  parameter real    A3,          // third-order coefficient, 1/V^2
  parameter real    LIMIT_V,     // soft limit of the output, V peak; 0 for none
  parameter real    NF_DB,       // noise figure at the reference temperature

  // high gain
  parameter real    A1_HG,
  parameter real    A3_HG,
  parameter real    LIMIT_V_HG,
  parameter real    NF_DB_HG,

  // power-down: linear feed-through without noise of its own
  parameter real    A1_OFF,

  // settling of a mode change
  parameter real    TAU_HG_S,
  parameter real    TAU_WAKE_S,

  parameter real    R0_OHM,      // port reference impedance
  parameter real    SAMPLE_HZ,   // rate of clk; the noise is white up to half of it
  parameter integer SEED
) (
  input  logic clk,
  input  logic hg,  // high gain when 1
  input  logic en,  // power-down when 0
  input  real  x,   // incident voltage wave at rfin
  output real  y    // voltage across the R0 load at rfout
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_K = 290.0;

  // excess noise only; the source's own kT0 belongs to the testbench
  localparam real NOISE_V = $sqrt((10.0 ** (NF_DB / 10.0) - 1.0) * BOLTZMANN * T0_K * R0_OHM
                                  * SAMPLE_HZ / 2.0);
  localparam real NOISE_V_HG = $sqrt((10.0 ** (NF_DB_HG / 10.0) - 1.0) * BOLTZMANN * T0_K
                                     * R0_OHM * SAMPLE_HZ / 2.0);

  // the limit settles as its inverse, so that "no limit" (0) is its far end and not a hard clip
  localparam real INVERSE_LIMIT = (LIMIT_V > 0.0) ? 1.0 / LIMIT_V : 0.0;
  localparam real INVERSE_LIMIT_HG = (LIMIT_V_HG > 0.0) ? 1.0 / LIMIT_V_HG : 0.0;

  // fraction of the remaining change taken in one sample
  localparam real STEP_HG = (TAU_HG_S > 0.0) ? 1.0 - $exp(-1.0 / (SAMPLE_HZ * TAU_HG_S)) : 1.0;
  localparam real STEP_WAKE = (TAU_WAKE_S > 0.0) ? 1.0 - $exp(-1.0 / (SAMPLE_HZ * TAU_WAKE_S))
                                                 : 1.0;

  integer seed = SEED;
  real u, p, turn;

  // coefficients in use and the set that they head for
  real a1 = 0.0, a3 = 0.0, noise_v = 0.0, inverse_limit = 0.0;
  real a1_target, a3_target, noise_target, inverse_limit_target;
  real step = 1.0;
  logic hg_last, en_last;
  logic started = 1'b0;

  initial begin
    if (A1 <= 0.0 || A1_HG <= 0.0 || A1_OFF < 0.0)
      $fatal(1, "lna_model: A1 and A1_HG must be positive, A1_OFF not negative");
    if (LIMIT_V < 0.0 || LIMIT_V_HG < 0.0 || NF_DB < 0.0 || NF_DB_HG < 0.0)
      $fatal(1, "lna_model: LIMIT_V, LIMIT_V_HG, NF_DB and NF_DB_HG must not be negative");
    if (TAU_HG_S < 0.0 || TAU_WAKE_S < 0.0)
      $fatal(1, "lna_model: TAU_HG_S and TAU_WAKE_S must not be negative");
    if (R0_OHM <= 0.0 || SAMPLE_HZ <= 0.0)
      $fatal(1, "lna_model: R0_OHM and SAMPLE_HZ must be positive");
  end

  // $dist_normal draws integers, so draw in millionths of a standard deviation
  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  always @(posedge clk) begin
    // coefficient set of the pins
    if (en !== 1'b1) begin
      a1_target = A1_OFF;
      a3_target = 0.0;
      noise_target = 0.0;
      inverse_limit_target = 0.0;
    end else if (hg === 1'b1) begin
      a1_target = A1_HG;
      a3_target = A3_HG;
      noise_target = NOISE_V_HG;
      inverse_limit_target = INVERSE_LIMIT_HG;
    end else begin
      a1_target = A1;
      a3_target = A3;
      noise_target = NOISE_V;
      inverse_limit_target = INVERSE_LIMIT;
    end

    // The first clock loads the set at once. After that, an edge of either pin sets the rate
    // until the next edge.
    if (!started) step = 1.0;
    else if (en !== en_last) step = STEP_WAKE;
    else if (hg !== hg_last) step = STEP_HG;
    started = 1'b1;
    hg_last = hg;
    en_last = en;

    a1 = a1 + (a1_target - a1) * step;
    a3 = a3 + (a3_target - a3) * step;
    noise_v = noise_v + (noise_target - noise_v) * step;
    inverse_limit = inverse_limit + (inverse_limit_target - inverse_limit) * step;

    // one sample
    u = x + noise_v * gauss();
    turn = (a3 < 0.0) ? $sqrt(-a1 / (3.0 * a3)) : 0.0;
    if (turn > 0.0) begin
      if (u > turn) u = turn;
      if (u < -turn) u = -turn;
    end
    p = a1 * u + a3 * u * u * u;
    y <= (inverse_limit > 0.0) ? p / (1.0 + (p * inverse_limit) ** 4) ** 0.25 : p;
  end

endmodule
