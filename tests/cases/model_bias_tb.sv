// Enable, supply thresholds and start-up of alrif_model, self-checking.
`timescale 1ns / 1ps

module model_bias_tb;

  real vdd = 0.0;
  real inp = 0.0;
  real inn = 0.0;
  real outp, outn;
  logic en = 1'b0;
  logic [2:0] trim = 3'd3;
  logic range = 1'b0;
  logic bias_ok;
  int failures = 0;
  real startup_ns, rise_v, fall_v, cm_v;

  alrif_model model (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .en(en), .trim(trim), .range(range), .bias_ok(bias_ok)
  );

  task automatic expect_state(input logic ok, input real out, input string what);
    if (bias_ok !== ok || outp != out || outn != out) begin
      $display("failed: %s: bias_ok %b, outp %g, outn %g at %0t", what, bias_ok, outp, outn, $time);
      failures++;
    end
  endtask

  // The outputs are NaN where the circuit's output is undefined.
  task automatic expect_undefined(input logic ok, input string what);
    if (bias_ok !== ok || outp == outp || outn == outn) begin
      $display("failed: %s: bias_ok %b, outp %g, outn %g at %0t, not NaN", what, bias_ok, outp, outn, $time);
      failures++;
    end
  endtask

  initial begin
    if (!$value$plusargs("startup_ns=%f", startup_ns) || !$value$plusargs("rise_v=%f", rise_v)
        || !$value$plusargs("fall_v=%f", fall_v) || !$value$plusargs("cm_v=%f", cm_v))
      $fatal(1, "model_bias_tb: give +startup_ns, +rise_v, +fall_v and +cm_v");

    // EN LOW WITH VDD UP
    vdd = 3.3;
    #100 expect_state(1'b0, 0.0, "en low");

    // START-UP
    en = 1'b1;
    #(startup_ns - 2.0) expect_state(1'b0, 0.0, "before the start-up time");
    #4 expect_state(1'b1, cm_v, "after the start-up time");

    // EN FALLS
    #100 en = 1'b0;
    #0.001 if (bias_ok !== 1'b0) begin
      $display("failed: bias_ok did not fall with en");
      failures++;
    end
    #2 expect_state(1'b0, 0.0, "after en fell");

    // EN SHORTER THAN THE START-UP TIME
    en = 1'b1;
    #(startup_ns / 2) en = 1'b0;
    #(startup_ns) expect_state(1'b0, 0.0, "short en pulse");

    // VDD BELOW THE FALL THRESHOLD
    en = 1'b1;
    #(startup_ns + 10) expect_state(1'b1, cm_v, "running again");
    vdd = fall_v - 0.01;
    #0.001 if (bias_ok !== 1'b0) begin
      $display("failed: bias_ok did not fall with vdd");
      failures++;
    end

    // HYSTERESIS
    // Between the thresholds the bias stays off when VDD comes from below.
    vdd = (rise_v + fall_v) / 2;
    #(2 * startup_ns) expect_state(1'b0, 0.0, "vdd between the thresholds from below");
    vdd = rise_v + 0.01;
    #(startup_ns + 2) expect_undefined(1'b1, "vdd above the rise threshold, below 3.0 V");
    vdd = (rise_v + fall_v) / 2;
    #10 expect_undefined(1'b1, "vdd between the thresholds from above");
    vdd = 3.0;
    #2 expect_state(1'b1, cm_v, "vdd back at 3.0 V");

    // UNKNOWN TRIM
    trim = 3'bx1x;
    #2 expect_undefined(1'b1, "trim unknown");
    trim = 3'd3;
    #2 expect_state(1'b1, cm_v, "trim known again");

    // UNKNOWN RANGE
    range = 1'bz;
    #2 expect_undefined(1'b1, "range unknown");
    range = 1'b1;
    #2 expect_state(1'b1, cm_v, "range known again");

    // UNKNOWN EN
    en = 1'bx;
    #2 if (bias_ok !== 1'bx) begin
      $display("failed: bias_ok is %b with en unknown", bias_ok);
      failures++;
    end
    en = 1'b0;
    #2 expect_state(1'b0, 0.0, "en low after unknown");

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
