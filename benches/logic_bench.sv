`timescale 1ns / 1ps

module logic_bench;

  localparam real PERIOD_NS = 20.0;           // 50 MHz
  localparam int SETTLE_CYCLES = 1024;
  localparam int SYNC_STAGES = 2;             // bias_ok synchroniser
  localparam int EN_STAGES = 3;               // clk edges from en_req to en
  localparam int READY_FALL_CYCLES = 3;       // latest clk edge after bias_ok falls
  localparam real VDD_NOMINAL = 3.3;
  localparam real VCM = 1.4;
  localparam real TONE_HZ = 200.0e3;
  localparam real TONE_PEAK_V = 0.15;         // differential, 300 mVpp
  localparam real PI = 3.14159265358979;
  localparam int BIAS_WAIT_CYCLES = 25000;    // 500 us
  localparam int ABSENT_CYCLES = 3000;        // 60 us, more than a start-up and a full count
  localparam real WATCHDOG_NS = 3.0e6;
  localparam real RANGE_PHASE_MIN = 1.8;      // phase at range 1 over range 0, same code and tone
  localparam real RANGE_PHASE_MAX = 2.2;

  // DUT AND MODEL
  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       en_req = 1'b0;
  logic       trim_load = 1'b0;
  logic [2:0] trim_in = 3'd0;
  logic       range_in = 1'b0;
  logic       en;
  logic [2:0] trim;
  logic       range;
  logic       ready;
  logic       bias_ok;
  real        vdd = VDD_NOMINAL;
  real        inp = VCM;
  real        inn = VCM;
  real        outp;
  real        outn;

  alrif_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en_req(en_req), .trim_load(trim_load), .trim_in(trim_in), .range_in(range_in),
    .bias_ok(bias_ok), .en(en), .trim(trim), .range(range), .ready(ready)
  );

  alrif_model filter (
    .vdd(vdd), .inp(inp), .inn(inn), .outp(outp), .outn(outn),
    .en(en), .trim(trim), .range(range), .bias_ok(bias_ok)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // INPUT TONE
  always #1 begin
    inp = VCM + TONE_PEAK_V / 2 * $sin(2 * PI * TONE_HZ * $realtime * 1.0e-9);
    inn = VCM - TONE_PEAK_V / 2 * $sin(2 * PI * TONE_HZ * $realtime * 1.0e-9);
  end

  // RESULTS
  int checks = 0;
  int failures = 0;
  int unknown_outputs = 0;
  bit after_reset = 1'b0;

  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("logic_bench: FAIL at %0.1f ns: %s", $realtime, message);
    end
  endtask

  // SUPPLY THRESHOLD
  // The bench dips vdd to 90% of the model's own fall threshold, read from the
  // same parameter file.
  real vdd_fall = -1.0;

  initial begin : read_threshold
    string path, line, name;
    real value;
    int file;
    if (!$value$plusargs("alrif_params=%s", path))
      $fatal(1, "logic_bench: no parameter file, give +alrif_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "logic_bench: cannot open parameter file %s", path);
    while ($fgets(line, file) > 0)
      if ($sscanf(line, "%s = %f", name, value) == 2 && name == "vdd_fall_v") vdd_fall = value;
    $fclose(file);
    if (vdd_fall <= 0.0)
      $fatal(1, "logic_bench: %s has no positive vdd_fall_v", path);
  end

  // EDGE TIMES
  realtime bias_rise = 0, bias_fall = 0, ready_rise = 0, ready_fall = 0;

  always @(bias_ok) if (bias_ok === 1'b1) bias_rise = $realtime; else if (bias_ok === 1'b0) bias_fall = $realtime;
  always @(ready) if (ready === 1'b1) ready_rise = $realtime; else if (ready === 1'b0) ready_fall = $realtime;

  // UNKNOWN VALUES
  // Icarus gives $isunknown of a concatenation as 1 even when every bit is
  // known, so the reduction XOR is used instead.
  function automatic bit is_unknown(input logic [7:0] value);
    return (^value) === 1'bx;
  endfunction

  // MONITORS
  // Sampled 1 ns after each edge. ready must never be high without en, nor
  // later than READY_FALL_CYCLES edges after bias_ok fell.
  int bias_low_edges = 0;
  bit reported_unknown = 1'b0;
  bit reported_ready_en = 1'b0;
  bit reported_ready_bias = 1'b0;

  always @(posedge clk) begin
    #1;
    if (after_reset) begin
      if (bias_ok === 1'b1) bias_low_edges = 0;
      else bias_low_edges++;
      if (is_unknown({en, trim, range, ready, bias_ok}) && !reported_unknown) begin
        reported_unknown = 1'b1;
        check(1'b0, $sformatf("unknown output after reset: en %b trim %b range %b ready %b bias_ok %b",
                              en, trim, range, ready, bias_ok));
      end
      if (ready === 1'b1 && en !== 1'b1 && !reported_ready_en) begin
        reported_ready_en = 1'b1;
        check(1'b0, "ready is high while en is low");
      end
      if (ready === 1'b1 && bias_low_edges >= READY_FALL_CYCLES && !reported_ready_bias) begin
        reported_ready_bias = 1'b1;
        check(1'b0, $sformatf("ready is still high %0d edges after bias_ok fell", bias_low_edges));
      end
    end
  end

  // HELPERS
  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Changes of the bench's inputs are made just after a falling edge.
  task automatic at_negedge;
    @(negedge clk);
    #1;
  endtask

  task automatic load_trim(input logic [2:0] code, input logic doubled);
    at_negedge();
    trim_in = code;
    range_in = doubled;
    trim_load = 1'b1;
    @(posedge clk);
    #1;
    trim_load = 1'b0;
  endtask

  task automatic wait_bias(input logic value, input int limit, output bit seen);
    int count;
    count = 0;
    while (bias_ok !== value && count < limit) begin
      @(posedge clk);
      count++;
    end
    seen = bias_ok === value;
  endtask

  task automatic wait_ready(input logic value, input int limit, output bit seen, output int count);
    count = 0;
    while (ready !== value && count < limit) begin
      @(posedge clk);
      #1;
      count++;
    end
    seen = ready === value;
  endtask

  // ready must rise a full count after a load while running, with en and
  // bias_ok held.
  task automatic expect_full_count(input string what);
    bit seen;
    int count;
    wait_ready(1'b1, SETTLE_CYCLES + 2, seen, count);
    check(seen && count == SETTLE_CYCLES,
          $sformatf("ready rose %0d edges after a %s load, not %0d", seen ? count : -1, what, SETTLE_CYCLES));
    check(bias_ok === 1'b1 && en === 1'b1, $sformatf("en or bias_ok fell on a %s load", what));
  endtask

  // Checks that ready rises a full count after bias_ok. bias_ok can rise on a
  // clk edge, where the synchroniser may or may not take it, so one period of
  // the window is allowed for that.
  task automatic expect_start(input string label);
    bit seen;
    int count;
    realtime delay, earliest, latest;
    wait_bias(1'b1, BIAS_WAIT_CYCLES, seen);
    check(seen, {label, ": bias_ok never rose"});
    if (!seen) return;
    check(ready === 1'b0, {label, ": ready is high as bias_ok rises"});
    wait_ready(1'b1, SYNC_STAGES + SETTLE_CYCLES + 2, seen, count);
    check(seen, {label, ": ready never rose after bias_ok"});
    if (!seen) return;
    delay = ready_rise - bias_rise;
    earliest = (SYNC_STAGES + SETTLE_CYCLES - 1) * PERIOD_NS;
    latest = (SYNC_STAGES + SETTLE_CYCLES) * PERIOD_NS;
    check(delay >= earliest && delay <= latest,
          $sformatf("%s: ready rose %0.1f ns after bias_ok, not %0.1f to %0.1f ns", label, delay, earliest, latest));
  endtask

  // Checks that ready falls within the stated latency of a bias_ok fall made
  // at the given time after a rising clk edge.
  task automatic expect_drop(input string label, input real phase_ns);
    bit seen;
    int count;
    realtime delay;
    @(posedge clk);
    #(phase_ns);
    vdd = 0.9 * vdd_fall;
    #0.1;
    check(bias_ok === 1'b0, {label, ": bias_ok did not fall with vdd"});
    wait_ready(1'b0, READY_FALL_CYCLES + 1, seen, count);
    check(seen, {label, ": ready did not fall"});
    delay = ready_fall - bias_fall;
    check(seen && delay >= (READY_FALL_CYCLES - 1) * PERIOD_NS && delay <= READY_FALL_CYCLES * PERIOD_NS,
          $sformatf("%s: ready fell %0.1f ns after bias_ok, not %0.1f to %0.1f ns", label, delay,
                    (READY_FALL_CYCLES - 1) * PERIOD_NS, READY_FALL_CYCLES * PERIOD_NS));
    check(en === 1'b1, {label, ": en fell with bias_ok"});
  endtask

  // Lock-in measurement of the differential output against the input tone,
  // over whole periods.
  task automatic measure_tone(input string label, output real gain_db, output real phase_deg);
    real in_phase, quadrature, angle, output_v;
    int samples;
    in_phase = 0.0;
    quadrature = 0.0;
    samples = 0;
    repeat (1000) begin
      #10;
      angle = 2 * PI * TONE_HZ * $realtime * 1.0e-9;
      output_v = outp - outn;
      in_phase += output_v * $sin(angle);
      quadrature += output_v * $cos(angle);
      samples++;
    end
    in_phase = 2.0 * in_phase / samples;
    quadrature = 2.0 * quadrature / samples;
    gain_db = 20.0 * $log10($sqrt(in_phase * in_phase + quadrature * quadrature) / TONE_PEAK_V + 1.0e-30);
    phase_deg = $atan2(quadrature, in_phase) * 180.0 / PI;
    $display("logic_bench: tone at 200 kHz, %s, range %b, code %0d, gain %0.4f dB, phase %0.3f deg",
             label, range, trim, gain_db, phase_deg);
    check(gain_db > -1.0 && gain_db < 1.0, $sformatf("%s: output tone gain %0.3f dB, not within 1 dB", label, gain_db));
    check(phase_deg > -60.0 && phase_deg < 5.0, $sformatf("%s: output tone phase %0.1f deg, not -60 to 5", label, phase_deg));
  endtask

  // Counts outputs of the control and of the model that are X, Z or NaN.
  task automatic count_unknown(inout bit [7:0] seen);
    logic [5:0] bits;
    bits = {en, trim, range, ready};
    for (int k = 0; k < 6; k++) if (is_unknown(bits[k])) seen[k] = 1'b1;
    if (is_unknown(bias_ok)) seen[6] = 1'b1;
    if (outp != outp || outn != outn) seen[7] = 1'b1;
  endtask

  // SEQUENCES
  initial begin : sequences
    bit seen;
    bit [7:0] unknown;
    int count;
    real gain_db, phase_deg, first_gain_db, first_phase_deg, range0_phase_deg;

    // RESET
    #1 rst_n = 1'b0;
    cycles(4);
    #1;
    unknown = '0;
    count_unknown(unknown);
    at_negedge();
    rst_n = 1'b1;
    cycles(2);
    #1;
    count_unknown(unknown);
    unknown_outputs = $countones(unknown);
    check(en === 1'b0 && trim === 3'd3 && range === 1'b0 && ready === 1'b0,
          $sformatf("after reset en %b trim %b range %b ready %b, not 0, 011, 0, 0", en, trim, range, ready));
    after_reset = 1'b1;
    cycles(50);
    check(bias_ok === 1'b0, "bias_ok is not low while en is low");

    // NORMAL START
    at_negedge();
    en_req = 1'b1;
    cycles(EN_STAGES);
    #1;
    check(en === 1'b1, $sformatf("en is not high %0d edges after en_req", EN_STAGES));
    check(ready === 1'b0, "ready is high as en rises");
    expect_start("start");
    cycles(100);
    measure_tone("start", first_gain_db, first_phase_deg);

    // TRIM LOAD WHILE RUNNING
    // A second load halfway through the count must start it again.
    load_trim(3'd5, 1'b0);
    check(trim === 3'd5, $sformatf("trim is %b after loading 101", trim));
    check(ready === 1'b0, "ready did not fall in the cycle of a trim load");
    cycles(SETTLE_CYCLES / 2);
    #1;
    check(ready === 1'b0, "ready rose within half a count of a trim load");
    load_trim(3'd6, 1'b0);
    check(trim === 3'd6, $sformatf("trim is %b after loading 110", trim));
    expect_full_count("trim");
    cycles(100);
    measure_tone("trimmed", gain_db, range0_phase_deg);

    // RANGE LOAD WHILE RUNNING
    // Only the range changes. Range 1 halves the corner, so at a tenth of it
    // the tone's phase about doubles, which the model shows only if it sees the
    // controller's range.
    load_trim(3'd6, 1'b1);
    check(trim === 3'd6 && range === 1'b1, $sformatf("trim %b range %b after loading 110 at range 1", trim, range));
    check(ready === 1'b0, "ready did not fall in the cycle of a range load");
    expect_full_count("range");
    cycles(100);
    measure_tone("range load", gain_db, phase_deg);
    check(phase_deg > RANGE_PHASE_MAX * range0_phase_deg && phase_deg < RANGE_PHASE_MIN * range0_phase_deg,
          $sformatf("tone phase %0.2f deg at range 1 against %0.2f deg at range 0, not %0.1f to %0.1f times",
                    phase_deg, range0_phase_deg, RANGE_PHASE_MIN, RANGE_PHASE_MAX));

    // EN FALLING
    at_negedge();
    en_req = 1'b0;
    @(negedge en or negedge ready);
    #0.1;
    check(en === 1'b0 && ready === 1'b0, "ready and en did not fall at the same edge");
    wait_bias(1'b0, 10, seen);
    check(seen, "bias_ok did not fall after en");

    // TRIM AND RANGE LOAD WHILE EN IS LOW
    load_trim(3'd2, 1'b0);
    check(trim === 3'd2 && range === 1'b0, $sformatf("trim %b range %b after loading 010 at range 0 with en low", trim, range));
    wait_ready(1'b1, SETTLE_CYCLES + 100, seen, count);
    check(!seen, "ready rose after a trim and range load with en low");
    load_trim(3'd3, 1'b0);
    check(trim === 3'd3 && range === 1'b0, $sformatf("trim %b range %b after loading 011 at range 0 with en low", trim, range));

    // START AFTER A LOAD WITH EN LOW
    // The filter must run as it did at the first start, at code 3 and range 0.
    at_negedge();
    en_req = 1'b1;
    expect_start("restart");
    check(trim === 3'd3 && range === 1'b0, "trim or range changed on an en edge");
    cycles(100);
    measure_tone("restart", gain_db, phase_deg);
    check($abs(gain_db - first_gain_db) < 0.01 && $abs(phase_deg - first_phase_deg) < 0.1,
          $sformatf("tone after the restart %0.4f dB %0.3f deg, at the first start %0.4f dB %0.3f deg",
                    gain_db, phase_deg, first_gain_db, first_phase_deg));

    // BIAS_OK DROPPING WHILE RUNNING
    // Two dips at different phases of the clock, each followed by a recovery.
    expect_drop("dip early in the cycle", 3.0);
    cycles(10);
    vdd = VDD_NOMINAL;
    expect_start("after the early dip");
    expect_drop("dip late in the cycle", 17.0);
    cycles(10);
    vdd = VDD_NOMINAL;
    expect_start("after the late dip");

    // VDD ABSENT WITH EN HIGH
    at_negedge();
    en_req = 1'b0;
    cycles(10);
    vdd = 0.0;
    at_negedge();
    en_req = 1'b1;
    wait_ready(1'b1, ABSENT_CYCLES, seen, count);
    check(!seen, "ready rose with vdd absent");
    check(bias_ok === 1'b0, "bias_ok is high with vdd absent");
    check(en === 1'b1, "en is not high with vdd absent");

    // VDD ARRIVING AFTER EN
    at_negedge();
    vdd = VDD_NOMINAL;
    expect_start("vdd after en");

    // SUMMARY
    cycles(10);
    $display("logic_bench: checks = %0d", checks);
    $display("logic_bench: failures = %0d", failures);
    $display("logic_bench: unknown_outputs = %0d", unknown_outputs);
    $display("logic_bench: done");
    $finish;
  end

  // A stuck sequence ends the run without its summary.
  initial begin
    #(WATCHDOG_NS);
    $display("logic_bench: FAIL at %0.1f ns: watchdog, the sequences did not finish", $realtime);
    $fatal(1, "logic_bench: watchdog");
  end

endmodule
