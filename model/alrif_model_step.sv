// Step response of alrif_model at one supply, trim code and range, for the model bench.
`timescale 1ns / 1ps

module alrif_model_step;

  parameter real STEP_NS = 1.0;               // integration step of the model
  parameter real STEP_V = 1.0e-3;             // differential input step, small against Vlin
  parameter real START_LIMIT_NS = 1.0e5;      // bias_ok must rise within this time
  parameter real SETTLE_NS = 200.0;           // after bias_ok, before the record
  parameter int BEFORE = 10;                  // samples before the step
  parameter int AFTER = 15000;                // samples from the step on, 35 time constants at 1.2 MHz
                                              // (doubled at range 1)

  real vdd = 0.0;
  real inp = 0.0;
  real inn = 0.0;
  real outp, outn;
  logic en = 1'b0;
  logic [2:0] trim;
  logic range;
  logic bias_ok;

  alrif_model #(.STEP_NS(STEP_NS)) model (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .en(en), .trim(trim), .range(range), .bias_ok(bias_ok)
  );

  initial begin : record
    string path;
    real supply, start, offset;
    int code, doubled, samples, file;

    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "alrif_model_step: give +vdd=VOLTS");
    if (!$value$plusargs("code=%d", code) || code < 0 || code > 7) $fatal(1, "alrif_model_step: give +code=0..7");
    if (!$value$plusargs("range=%d", doubled) || doubled < 0 || doubled > 1) $fatal(1, "alrif_model_step: give +range=0 or 1");
    if (!$value$plusargs("record=%s", path)) $fatal(1, "alrif_model_step: give +record=FILE");
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "alrif_model_step: cannot write %s", path);

    // POWER-UP
    trim = code[2:0];
    range = doubled[0];
    vdd = supply;
    #(10.0 * STEP_NS) en = 1'b1;
    start = $realtime;
    fork
      wait (bias_ok === 1'b1);
      #(START_LIMIT_NS);
    join_any
    if (bias_ok !== 1'b1) $fatal(1, "alrif_model_step: bias_ok did not rise within %0g ns", START_LIMIT_NS);
    #(SETTLE_NS);

    // RECORD
    // Samples fall half a step after each update of the model, so no sample
    // races the model's own loop.
    offset = (($realtime / STEP_NS) - $floor($realtime / STEP_NS)) * STEP_NS;
    #(1.5 * STEP_NS - offset);
    samples = doubled ? 2 * AFTER : AFTER;
    for (int n = -BEFORE; n < samples; n++) begin
      if (n == 0) begin
        inp = STEP_V / 2.0;
        inn = -STEP_V / 2.0;
      end
      $fdisplay(file, "%.6e %.15e", n * STEP_NS * 1.0e-9, outp - outn);
      #(STEP_NS);
    end
    $fclose(file);
    $finish;
  end

endmodule
