// Real-number passband model of the partrack-lna, clocked at SAMPLE_HZ.
// Each sample x of the incident wave, with the amplifier's own input noise n, passes the input
// match, a compressive stage, a soft limit and the drain tank, then a fixed delay:
//   u = H_in(x + n)
//   v = a1 u (1 + |k| u^2)^(-sign(k)/2),   k = -2 a3 / a1, so that v = a1 u + a3 u^3 + ...
//   w = v / (1 + |v / L|^(2 S))^(1 / (2 S))
//   y = H_tank(w), D seconds late
// H_in and H_tank are second-order band-pass sections, bilinear with their centre prewarped and
// scaled to unit gain at F_CENTER_HZ. The pins hg and en pick the normal, high-gain or
// power-down set, and the coefficients follow a change as a first-order lag, with TAU_HG_S
// after hg and TAU_WAKE_S after en. The model holds from 2.0 to 2.9 GHz and needs a clock of
// 50 GHz or more, exactly SAMPLE_HZ; it stops on any other clock period.
`timescale 1ps / 1fs

module lna_model #(
  // normal gain
  parameter real    A1,          // small-signal gain, output volts per incident volt
  parameter real    A3,          // third-order coefficient, 1/V^2
  parameter real    LIMIT_V,     // soft limit L of the output, V peak; 0 for none
  parameter real    SMOOTH,      // smoothness S of the limit, 1 or more
  parameter real    NF_DB,       // noise figure at the reference temperature
  parameter real    F_IN_HZ,     // input match: centre and Q
  parameter real    Q_IN,
  parameter real    F_TANK_HZ,   // drain tank: centre and Q
  parameter real    Q_TANK,

  // high gain
  parameter real    A1_HG,
  parameter real    A3_HG,
  parameter real    LIMIT_V_HG,
  parameter real    SMOOTH_HG,
  parameter real    NF_DB_HG,
  parameter real    F_IN_HZ_HG,
  parameter real    Q_IN_HG,
  parameter real    F_TANK_HZ_HG,
  parameter real    Q_TANK_HG,

  // power-down: linear feed-through through the normal sections, without noise of its own
  parameter real    A1_OFF,

  // settling of a mode change
  parameter real    TAU_HG_S,
  parameter real    TAU_WAKE_S,

  parameter real    DELAY_S,     // delay D beyond the two sections
  parameter real    F_CENTER_HZ = 2.44e9,
  parameter real    R0_OHM = 50.0,
  parameter real    SAMPLE_HZ,   // rate of clk; the noise is white up to half of it
  parameter integer SEED         // give each instance its own
) (
  input  logic clk,
  input  logic hg,  // high gain when 1
  input  logic en,  // power-down when 0
  input  real  x,   // incident voltage wave at rfin
  output real  y    // voltage across the R0 load at rfout
);

  localparam real PI = 3.14159265358979323846;
  localparam real BOLTZMANN = 1.380649e-23;
  localparam real T0_K = 290.0;
  localparam real LOWEST_SAMPLE_HZ = 50.0e9;
  localparam real CLOCK_TOLERANCE = 1.0e-3;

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

  localparam integer DELAY_SAMPLES = $rtoi(DELAY_S * SAMPLE_HZ + 0.5);

  // Each section is b0 (1 - z^-2) / (1 + d1 z^-1 + d2 z^-2), bilinear from
  // (w / q) s / (s^2 + (w / q) s + w^2) with its centre prewarped.
  function automatic real section_d1(input real centre_hz, input real q);
    real w, k;
    w = 2.0 * PI * centre_hz;
    k = w / $tan(w / (2.0 * SAMPLE_HZ));
    return 2.0 * (w * w - k * k) / (k * k + w * k / q + w * w);
  endfunction

  function automatic real section_d2(input real centre_hz, input real q);
    real w, k;
    w = 2.0 * PI * centre_hz;
    k = w / $tan(w / (2.0 * SAMPLE_HZ));
    return (k * k - w * k / q + w * w) / (k * k + w * k / q + w * w);
  endfunction

  // b0 scaled to unit gain at F_CENTER_HZ
  function automatic real section_b0(input real centre_hz, input real q);
    real theta, d1, d2, re, im;
    theta = 2.0 * PI * F_CENTER_HZ / SAMPLE_HZ;
    d1 = section_d1(centre_hz, q);
    d2 = section_d2(centre_hz, q);
    re = 1.0 + d1 * $cos(theta) + d2 * $cos(2.0 * theta);
    im = d1 * $sin(theta) + d2 * $sin(2.0 * theta);
    return $sqrt(re * re + im * im)
           / $sqrt((1.0 - $cos(2.0 * theta)) ** 2 + $sin(2.0 * theta) ** 2);
  endfunction

  integer seed = SEED;

  // coefficients in use and the set that they head for
  real a1 = 0.0, a3 = 0.0, noise_v = 0.0, inverse_limit = 0.0, smooth = 1.0;
  // b0, d1 and d2 of the input section (index 0 to 2), then of the tank (3 to 5)
  function automatic real coefficient(input integer index, input real input_hz, input real input_q,
                                      input real tank_hz, input real tank_q);
    real centre_hz, q;
    centre_hz = (index < 3) ? input_hz : tank_hz;
    q = (index < 3) ? input_q : tank_q;
    case (index % 3)
      0: return section_b0(centre_hz, q);
      1: return section_d1(centre_hz, q);
      default: return section_d2(centre_hz, q);
    endcase
  endfunction

  // b0, d1 and d2 of the input section, then of the tank
  real normal_sections [0:5], high_sections [0:5], sections [0:5], sections_target [0:5];
  real a1_target, a3_target, noise_target, inverse_limit_target, smooth_target;
  real step = 1.0;
  logic hg_last, en_last;
  logic started = 1'b0;
  realtime last_edge;

  // section states (direct form II) and the delay line
  real input_1 = 0.0, input_2 = 0.0, tank_1 = 0.0, tank_2 = 0.0;
  real line [0:DELAY_SAMPLES];
  integer head = 0;
  real u, v, w, k, state, period;

  initial begin
    if (A1 <= 0.0 || A1_HG <= 0.0 || A1_OFF < 0.0)
      $fatal(1, "lna_model: A1 and A1_HG must be positive, A1_OFF not negative");
    if (LIMIT_V < 0.0 || LIMIT_V_HG < 0.0 || NF_DB < 0.0 || NF_DB_HG < 0.0)
      $fatal(1, "lna_model: LIMIT_V, LIMIT_V_HG, NF_DB and NF_DB_HG must not be negative");
    if (SMOOTH < 1.0 || SMOOTH_HG < 1.0)
      $fatal(1, "lna_model: SMOOTH and SMOOTH_HG must be 1 or more");
    if (Q_IN <= 0.0 || Q_TANK <= 0.0 || Q_IN_HG <= 0.0 || Q_TANK_HG <= 0.0)
      $fatal(1, "lna_model: every Q must be positive");
    if (TAU_HG_S < 0.0 || TAU_WAKE_S < 0.0 || DELAY_S < 0.0)
      $fatal(1, "lna_model: TAU_HG_S, TAU_WAKE_S and DELAY_S must not be negative");
    if (R0_OHM <= 0.0)
      $fatal(1, "lna_model: R0_OHM must be positive");
    if (SAMPLE_HZ < LOWEST_SAMPLE_HZ)
      $fatal(1, "lna_model: SAMPLE_HZ is %g, the model needs %g or more", SAMPLE_HZ,
             LOWEST_SAMPLE_HZ);
    if (F_IN_HZ >= SAMPLE_HZ / 4.0 || F_TANK_HZ >= SAMPLE_HZ / 4.0
        || F_IN_HZ_HG >= SAMPLE_HZ / 4.0 || F_TANK_HZ_HG >= SAMPLE_HZ / 4.0
        || F_IN_HZ <= 0.0 || F_TANK_HZ <= 0.0 || F_IN_HZ_HG <= 0.0 || F_TANK_HZ_HG <= 0.0)
      $fatal(1, "lna_model: each centre must lie between 0 and a quarter of SAMPLE_HZ");
    for (int i = 0; i <= DELAY_SAMPLES; i++) line[i] = 0.0;

    for (int i = 0; i < 6; i++) begin
      normal_sections[i] = coefficient(i, F_IN_HZ, Q_IN, F_TANK_HZ, Q_TANK);
      high_sections[i] = coefficient(i, F_IN_HZ_HG, Q_IN_HG, F_TANK_HZ_HG, Q_TANK_HG);
    end
  end

  // $dist_normal draws integers, so draw in millionths of a standard deviation
  function automatic real gauss();
    return $itor($dist_normal(seed, 0, 1000000)) * 1.0e-6;
  endfunction

  always @(posedge clk) begin
    // clock check
    if (started) begin
      period = ($realtime - last_edge) * 1.0e-12;
      if (period * SAMPLE_HZ > 1.0 + CLOCK_TOLERANCE || period * SAMPLE_HZ < 1.0 - CLOCK_TOLERANCE)
        $fatal(1, "lna_model: clock period %g s, but SAMPLE_HZ is %g", period, SAMPLE_HZ);
    end
    last_edge = $realtime;

    // coefficient set of the pins
    if (en !== 1'b1) begin
      a1_target = A1_OFF;
      a3_target = 0.0;
      noise_target = 0.0;
      inverse_limit_target = 0.0;
      smooth_target = smooth;
      for (int i = 0; i < 6; i++) sections_target[i] = normal_sections[i];
    end else if (hg === 1'b1) begin
      a1_target = A1_HG;
      a3_target = A3_HG;
      noise_target = NOISE_V_HG;
      inverse_limit_target = INVERSE_LIMIT_HG;
      smooth_target = SMOOTH_HG;
      for (int i = 0; i < 6; i++) sections_target[i] = high_sections[i];
    end else begin
      a1_target = A1;
      a3_target = A3;
      noise_target = NOISE_V;
      inverse_limit_target = INVERSE_LIMIT;
      smooth_target = SMOOTH;
      for (int i = 0; i < 6; i++) sections_target[i] = normal_sections[i];
    end

    // The first clock loads the set at once. After that, an edge of either pin sets the rate
    // until the next edge. Stepping the sections' coefficients keeps them inside the
    // triangle of stable second-order sections, which is convex.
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
    smooth = smooth + (smooth_target - smooth) * step;
    for (int i = 0; i < 6; i++)
      sections[i] = sections[i] + (sections_target[i] - sections[i]) * step;

    // input match
    state = x + noise_v * gauss() - sections[1] * input_1 - sections[2] * input_2;
    u = sections[0] * (state - input_2);
    input_2 = input_1;
    input_1 = state;

    // compression and limit
    k = (a1 > 0.0) ? -2.0 * a3 / a1 : 0.0;
    if (k > 0.0) v = a1 * u / $sqrt(1.0 + k * u * u);
    else v = a1 * u * $sqrt(1.0 - k * u * u);
    if (inverse_limit > 0.0)
      w = v / (1.0 + (((v < 0.0) ? -v : v) * inverse_limit) ** (2.0 * smooth))
              ** (0.5 / smooth);
    else w = v;

    // drain tank
    state = w - sections[4] * tank_1 - sections[5] * tank_2;
    line[head] = sections[3] * (state - tank_2);
    tank_2 = tank_1;
    tank_1 = state;

    // delay
    head = (head == DELAY_SAMPLES) ? 0 : head + 1;
    y <= line[head];
  end

endmodule
