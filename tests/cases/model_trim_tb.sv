// Trim codes and ranges given by declaration initializers, set before any process starts.
`timescale 1ns / 1ps

module model_trim_tb;

  real vdd = 3.3;
  real inp = 0.0;
  real inn = 0.0;
  real out3p, out3n, out7p, out7n, out_range_p, out_range_n;
  logic en = 1'b1;
  logic [2:0] trim_three = 3'd3;
  logic [2:0] trim_seven = 3'd7;
  logic range_low = 1'b0;
  logic range_high = 1'b1;
  logic ok3, ok7, ok_range;

  alrif_model model_three (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(out3p), .outn(out3n),
    .en(en), .trim(trim_three), .range(range_low), .bias_ok(ok3)
  );

  alrif_model model_seven (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(out7p), .outn(out7n),
    .en(en), .trim(trim_seven), .range(range_low), .bias_ok(ok7)
  );

  alrif_model model_range (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(out_range_p), .outn(out_range_n),
    .en(en), .trim(trim_three), .range(range_high), .bias_ok(ok_range)
  );

  // STEP AFTER START-UP
  // 300 ns after a 10 mV step, code 7 and range 1 (lower corners) have risen
  // less than code 3 at range 0.
  initial begin
    wait (ok3 === 1'b1 && ok7 === 1'b1 && ok_range === 1'b1);
    #10 inp = 0.005;
    inn = -0.005;
    #300 $display("step_three = %g", out3p - out3n);
    $display("step_seven = %g", out7p - out7n);
    $display("step_range = %g", out_range_p - out_range_n);
    $finish;
  end

endmodule
