// One or two tones of PIN_DBM each into lna_model, its mode pins held or toggled once;
// writes time and output, one sample a line.
`timescale 1ps / 1fs

module lna_model_tb #(
  parameter real    A1,
  parameter real    A3,
  parameter real    LIMIT_V,
  parameter real    NF_DB,
  parameter real    A1_HG,
  parameter real    A3_HG,
  parameter real    LIMIT_V_HG,
  parameter real    NF_DB_HG,
  parameter real    A1_OFF,
  parameter real    TAU_HG_S,
  parameter real    TAU_WAKE_S,
  parameter real    R0_OHM = 50.0,
  parameter real    SAMPLE_HZ = 200.0e9,
  parameter integer SEED = 1,
  parameter integer TONES = 2,
  parameter real    PIN_DBM = -30.0,
  parameter real    F1_HZ = 2.44e9,
  parameter real    F2_HZ = 2.46e9,
  parameter integer SAMPLES = 12001,

  // mode pins, each inverted at its sample number if that is not negative
  parameter integer HG = 0,
  parameter integer EN = 1,
  parameter integer HG_TOGGLE_AT = -1,
  parameter integer EN_TOGGLE_AT = -1
);

  localparam real PI = 3.14159265358979323846;
  localparam real HALF_PS = 0.5e12 / SAMPLE_HZ;
  localparam real AMPLITUDE = $sqrt(2.0 * R0_OHM * 1.0e-3 * 10.0 ** (PIN_DBM / 10.0));

  logic clk = 1'b0;
  logic hg = (HG == 1);
  logic en = (EN == 1);
  real x = 0.0;
  real y;
  real t;
  integer record;
  string path;

  lna_model #(
    .A1(A1), .A3(A3), .LIMIT_V(LIMIT_V), .NF_DB(NF_DB),
    .A1_HG(A1_HG), .A3_HG(A3_HG), .LIMIT_V_HG(LIMIT_V_HG), .NF_DB_HG(NF_DB_HG),
    .A1_OFF(A1_OFF), .TAU_HG_S(TAU_HG_S), .TAU_WAKE_S(TAU_WAKE_S),
    .R0_OHM(R0_OHM), .SAMPLE_HZ(SAMPLE_HZ), .SEED(SEED)
  ) dut (
    .clk(clk), .hg(hg), .en(en), .x(x), .y(y)
  );

  initial begin
    if (!$value$plusargs("record=%s", path))
      $fatal(1, "lna_model_tb: give the output file as +record=PATH");
    if (TONES < 0 || TONES > 2)
      $fatal(1, "lna_model_tb: TONES must be 0, 1 or 2");
    if (HG < 0 || HG > 1 || EN < 0 || EN > 1)
      $fatal(1, "lna_model_tb: HG and EN must be 0 or 1");
    record = $fopen(path, "w");
    if (record == 0)
      $fatal(1, "lna_model_tb: cannot open %s", path);

    for (int k = 0; k < SAMPLES; k++) begin
      t = k / SAMPLE_HZ;
      x = 0.0;
      if (TONES >= 1) x = x + AMPLITUDE * $sin(2.0 * PI * F1_HZ * t);
      if (TONES == 2) x = x + AMPLITUDE * $sin(2.0 * PI * F2_HZ * t);
      if (k == HG_TOGGLE_AT) hg = !hg;
      if (k == EN_TOGGLE_AT) en = !en;
      #(HALF_PS) clk = 1'b1;
      #(HALF_PS) clk = 1'b0;
      $fwrite(record, "%.15e %.15e\n", t, y);
    end

    $fclose(record);
    $finish;
  end

endmodule
