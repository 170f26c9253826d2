// Zero, one or two tones into lna_model, its pins held or stepped; writes time and output,
// one sample a line. The model's set is fixed at compile time, the run's stimulus by plusargs:
// +record=PATH +samples=N +tones=0|1|2 +pin_dbm=P +f1_hz=F +f2_hz=F +hg=0|1 +en=0|1
// +hg_toggle=K +en_off=K +en_on=K (sample numbers, negative for never).
`timescale 1ps / 1fs

module lna_model_tb #(
  parameter real    A1,
  parameter real    A3,
  parameter real    LIMIT_V,
  parameter real    SMOOTH,
  parameter real    NF_DB,
  parameter real    F_IN_HZ,
  parameter real    Q_IN,
  parameter real    F_TANK_HZ,
  parameter real    Q_TANK,
  parameter real    A1_HG,
  parameter real    A3_HG,
  parameter real    LIMIT_V_HG,
  parameter real    SMOOTH_HG,
  parameter real    NF_DB_HG,
  parameter real    F_IN_HZ_HG,
  parameter real    Q_IN_HG,
  parameter real    F_TANK_HZ_HG,
  parameter real    Q_TANK_HG,
  parameter real    A1_OFF,
  parameter real    TAU_HG_S,
  parameter real    TAU_WAKE_S,
  parameter real    DELAY_S,
  parameter real    R0_OHM = 50.0,
  parameter real    SAMPLE_HZ = 200.0e9,
  parameter real    CLOCK_HZ = SAMPLE_HZ,
  parameter integer SEED = 1
);

  localparam real PI = 3.14159265358979323846;
  localparam real HALF_PS = 0.5e12 / CLOCK_HZ;

  logic clk = 1'b0;
  logic hg, en;
  real x = 0.0;
  real y;
  real t, amplitude;
  integer record;
  string path;

  // stimulus
  integer samples = 12001, tones = 2, hg_level = 0, en_level = 1;
  integer hg_toggle = -1, en_off = -1, en_on = -1;
  real pin_dbm = -30.0, f1_hz = 2.44e9, f2_hz = 2.46e9;

  lna_model #(
    .A1(A1), .A3(A3), .LIMIT_V(LIMIT_V), .SMOOTH(SMOOTH), .NF_DB(NF_DB),
    .F_IN_HZ(F_IN_HZ), .Q_IN(Q_IN), .F_TANK_HZ(F_TANK_HZ), .Q_TANK(Q_TANK),
    .A1_HG(A1_HG), .A3_HG(A3_HG), .LIMIT_V_HG(LIMIT_V_HG), .SMOOTH_HG(SMOOTH_HG),
    .NF_DB_HG(NF_DB_HG), .F_IN_HZ_HG(F_IN_HZ_HG), .Q_IN_HG(Q_IN_HG),
    .F_TANK_HZ_HG(F_TANK_HZ_HG), .Q_TANK_HG(Q_TANK_HG),
    .A1_OFF(A1_OFF), .TAU_HG_S(TAU_HG_S), .TAU_WAKE_S(TAU_WAKE_S), .DELAY_S(DELAY_S),
    .R0_OHM(R0_OHM), .SAMPLE_HZ(SAMPLE_HZ), .SEED(SEED)
  ) dut (
    .clk(clk), .hg(hg), .en(en), .x(x), .y(y)
  );

  initial begin
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "lna_model_tb: give the output file as +record=PATH");
    void'($value$plusargs("samples=%d", samples));
    void'($value$plusargs("tones=%d", tones));
    void'($value$plusargs("pin_dbm=%f", pin_dbm));
    void'($value$plusargs("f1_hz=%f", f1_hz));
    void'($value$plusargs("f2_hz=%f", f2_hz));
    void'($value$plusargs("hg=%d", hg_level));
    void'($value$plusargs("en=%d", en_level));
    void'($value$plusargs("hg_toggle=%d", hg_toggle));
    void'($value$plusargs("en_off=%d", en_off));
    void'($value$plusargs("en_on=%d", en_on));
    if (tones < 0 || tones > 2)
      $fatal(1, "lna_model_tb: +tones must be 0, 1 or 2");
    if (hg_level < 0 || hg_level > 1 || en_level < 0 || en_level > 1)
      $fatal(1, "lna_model_tb: +hg and +en must be 0 or 1");
    if (samples < 1)
      $fatal(1, "lna_model_tb: +samples must be positive");
    hg = (hg_level == 1);
    en = (en_level == 1);
    amplitude = $sqrt(2.0 * R0_OHM * 1.0e-3 * 10.0 ** (pin_dbm / 10.0));
    record = $fopen(path, "w");
    if (record == 0)
      $fatal(1, "lna_model_tb: cannot open %s", path);

    for (int k = 0; k < samples; k++) begin
      t = k / SAMPLE_HZ;
      x = 0.0;
      if (tones >= 1) x = x + amplitude * $sin(2.0 * PI * f1_hz * t);
      if (tones == 2) x = x + amplitude * $sin(2.0 * PI * f2_hz * t);
      if (k == hg_toggle) hg = !hg;
      if (k == en_off) en = 1'b0;
      if (k == en_on) en = 1'b1;
      #(HALF_PS) clk = 1'b1;
      #(HALF_PS) clk = 1'b0;
      $fwrite(record, "%.15e %.15e\n", t, y);
    end

    $fclose(record);
    $finish;
  end

endmodule
