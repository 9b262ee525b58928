// Real-number model of the Alrif fifth-order Butterworth gm-C ladder filter.
`timescale 1ns / 1ps

module alrif_model #(
  parameter real STEP_NS = 1.0                // integration step, a simulation setting
) (
  input  real        vdd,
  input  real        inp,
  input  real        inn,
  output real        outp,
  output real        outn,
  input  logic       en,
  input  logic [2:0] trim,
  input  logic       range,
  output logic       bias_ok
);

  // PROTOTYPE LADDER
  // Butterworth g values for 1 ohm terminations. Node k gets gk Gm / w0, so
  // every node capacitance is the middle node's times gk / g3.
  localparam real G1 = 0.6180340;
  localparam real G2 = 1.6180340;
  localparam real G3 = 2.0;
  localparam real G4 = 1.6180340;
  localparam real G5 = 0.6180340;
  localparam real PI = 3.14159265358979;
  localparam real STEP_S = STEP_NS * 1.0e-9;

  // PARAMETERS OF THE CIRCUIT
  real gm;                                    // cell Gm at small signal, S
  real rout;                                  // cell differential output resistance, ohm
  real linear_range;                          // Vlin of the cell, V
  real node_c;                                // middle node at code 3, F
  real trim_fixed;                            // C(code) = node_c (trim_fixed + trim_unit code)
  real trim_unit;
  real switch_resistance;                     // one trim unit's switches, differential, ohm
  real range_ratio;                           // range 1 over range 0 at code 3
  real range_slope;                           // change of that ratio per code
  real range_time;                            // Ron C of every range part, s
  real buffer_gain;                           // V/V
  real buffer_pole;                           // rad/s
  real buffer_cm;                             // V
  real startup_ns;
  real vdd_rise;
  real vdd_fall;
  logic loaded = 1'b0;

  // PARAMETER FILE
  localparam int COUNT = 16;
  string names [COUNT] = '{
    "cell_gm_us", "cell_rout_mohm", "cell_linear_range_v", "node_c_pf",
    "trim_fixed", "trim_unit", "trim_switch_ohm", "buffer_gain_db", "buffer_bandwidth_mhz",
    "buffer_cm_v", "startup_us", "vdd_rise_v", "vdd_fall_v",
    "range_ratio", "range_ratio_slope", "range_switch_ns"
  };
  real values [COUNT];
  bit found [COUNT];

  initial begin : read_parameters
    string path, line, first, name, rest;
    real value;
    int file, number, fields, index;

    if (!$value$plusargs("alrif_params=%s", path))
      $fatal(1, "alrif_model: no parameter file, give +alrif_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "alrif_model: cannot open parameter file %s", path);

    number = 0;
    while ($fgets(line, file) > 0) begin
      number = number + 1;
      if ($sscanf(line, "%s", first) < 1) continue;
      if (first.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s = %f %s", name, value, rest);
      if (fields != 2 || value != value)
        $fatal(1, "alrif_model: %s:%0d: not a 'name = value' line: %s", path, number, line);
      index = -1;
      for (int k = 0; k < COUNT; k++)
        if (names[k] == name) index = k;
      if (index < 0)
        $fatal(1, "alrif_model: %s:%0d: unknown parameter %s", path, number, name);
      if (found[index])
        $fatal(1, "alrif_model: %s:%0d: %s is given twice", path, number, name);
      values[index] = value;
      found[index] = 1'b1;
    end
    $fclose(file);
    for (int k = 0; k < COUNT; k++)
      if (!found[k]) $fatal(1, "alrif_model: %s has no %s", path, names[k]);

    gm = values[0] * 1.0e-6;
    rout = values[1] * 1.0e6;
    linear_range = values[2];
    node_c = values[3] * 1.0e-12;
    trim_fixed = values[4];
    trim_unit = values[5];
    switch_resistance = values[6];
    buffer_gain = 10.0 ** (values[7] / 20.0);
    buffer_pole = 2.0 * PI * values[8] * 1.0e6;
    buffer_cm = values[9];
    startup_ns = values[10] * 1.0e3;
    vdd_rise = values[11];
    vdd_fall = values[12];
    range_ratio = values[13];
    range_slope = values[14];
    range_time = values[15] * 1.0e-9;

    if (gm <= 0.0 || rout <= 0.0 || linear_range <= 0.0 || node_c <= 0.0 || buffer_pole <= 0.0)
      $fatal(1, "alrif_model: %s: Gm, Rout, linear range, node capacitance and buffer bandwidth must be positive", path);
    if (trim_fixed <= 0.0 || trim_unit <= 0.0 || switch_resistance < 0.0)
      $fatal(1, "alrif_model: %s: trim_fixed and trim_unit must be positive, trim_switch_ohm not negative", path);
    if (startup_ns < 0.0 || vdd_fall > vdd_rise)
      $fatal(1, "alrif_model: %s: start-up time below zero or vdd_fall_v above vdd_rise_v", path);
    if (range_ratio - 3.0 * range_slope <= 1.0 || range_ratio + 4.0 * range_slope <= 1.0 || range_time < 0.0)
      $fatal(1, "alrif_model: %s: range_ratio must exceed 1 at codes 0 to 7, range_switch_ns not negative", path);

    // The bias block below waits on loaded; the #0 lets every process reach
    // its event control first, whatever order they start in at time zero.
    #0 loaded = 1'b1;
  end

  // BIAS AND BIAS_OK
  // An unknown en gives an unknown bias_ok while VDD is up.
  logic supply_good = 1'b0;
  logic enabled = 1'b0;

  always @(vdd or en or loaded) begin
    if (loaded) begin
      if (vdd >= vdd_rise) supply_good = 1'b1;
      else if (vdd < vdd_fall) supply_good = 1'b0;
    end
    if (!(loaded && supply_good) || en === 1'b0) begin
      enabled = 1'b0;
      disable start_up;
      bias_ok = 1'b0;
    end else if (en !== 1'b1) begin
      enabled = 1'b0;
      disable start_up;
      bias_ok = 1'bx;
    end else begin
      enabled = 1'b1;
    end
  end

  always @(posedge enabled) begin : start_up
    #(startup_ns) bias_ok = 1'b1;
  end

  initial bias_ok = 1'b0;

  // TRIM CODE, RANGE AND SUPPLY
  // trim and range are read at every step, so a code set before time zero is
  // seen. An unknown code or range, or a VDD below the specification's range
  // while the bias runs, makes both outputs NaN, because the circuit's output
  // is undefined there.
  localparam real VDD_MIN = 3.0;
  localparam logic [63:0] NAN_BITS = 64'h7ff8_0000_0000_0000;
  int code;
  bit doubled;
  bit warned_trim = 1'b0;
  bit warned_range = 1'b0;
  bit warned_vdd = 1'b0;

  // CELL
  function automatic real gm_cell(input real v);
    return gm * linear_range * $tanh(v / linear_range);
  endfunction

  // NODE CURRENTS
  // Sum of the currents of the cells on each node, every output loaded by its
  // own Rout. v2 and v4 are the gyrator nodes of L2 and L4.
  task automatic node_currents(
    input  real vin, v1, v2, v3, v4, v5,
    output real i1, i2, i3, i4, i5
  );
    i1 = 2.0 * gm_cell(vin) - gm_cell(v1) - gm_cell(v2) - 4.0 * v1 / rout;
    i2 = gm_cell(v1) - gm_cell(v3) - 2.0 * v2 / rout;
    i3 = gm_cell(v2) - gm_cell(v4) - 2.0 * v3 / rout;
    i4 = gm_cell(v3) - gm_cell(v5) - 2.0 * v4 / rout;
    i5 = gm_cell(v4) - gm_cell(v5) - 2.0 * v5 / rout;
  endtask

  // LADDER AND BUFFER
  // The states are the capacitor voltages q1 to q5 and the buffer output vb.
  // Every node is its capacitance in series with the resistance of its
  // switched parts. The trim units have the same switches in every bank, so
  // their share of the ESR is the same at every node. At range 1 the range
  // section adds (ratio - 1) times the range-0 capacitance, and its switches
  // scale with their parts, so its share is Ron C over the node capacitance.
  // The node voltage is q + esr i, found in one correction, since esr Gm is
  // about 1e-3.
  task automatic slope(
    input  real vin, q1, q2, q3, q4, q5, vb,
    output real d1, d2, d3, d4, d5, db
  );
    real base, total, c3, trim_esr, range_esr, e1, e2, e3, e4, e5, i1, i2, i3, i4, i5;
    base = trim_fixed + trim_unit * code;
    total = doubled ? base * (range_ratio + range_slope * (code - 3)) : base;
    c3 = node_c * total;
    trim_esr = switch_resistance * code * (trim_unit / total) ** 2;
    range_esr = range_time * (total - base) / (c3 * total);
    e1 = trim_esr + range_esr * G3 / G1;
    e2 = trim_esr + range_esr * G3 / G2;
    e3 = trim_esr + range_esr;
    e4 = trim_esr + range_esr * G3 / G4;
    e5 = trim_esr + range_esr * G3 / G5;
    node_currents(vin, q1, q2, q3, q4, q5, i1, i2, i3, i4, i5);
    node_currents(vin, q1 + e1 * i1, q2 + e2 * i2, q3 + e3 * i3, q4 + e4 * i4, q5 + e5 * i5,
                  i1, i2, i3, i4, i5);
    d1 = i1 / (c3 * G1 / G3);
    d2 = i2 / (c3 * G2 / G3);
    d3 = i3 / c3;
    d4 = i4 / (c3 * G4 / G3);
    d5 = i5 / (c3 * G5 / G3);
    db = buffer_pole * (buffer_gain * (q5 + e5 * i5) - vb);
  endtask

  // INTEGRATION
  // Fourth-order Runge-Kutta with the input held over the step. Forward Euler
  // would move the corner by about w0 dt / 2, 0.6% at a 1 ns step.
  real q1 = 0.0, q2 = 0.0, q3 = 0.0, q4 = 0.0, q5 = 0.0, vb = 0.0;
  real a [6], b [6], c [6], d [6];
  real vin;
  real h;

  always #(STEP_NS) begin
    if (bias_ok === 1'b1 && ($isunknown(trim) || $isunknown(range) || vdd < VDD_MIN)) begin
      if ($isunknown(trim) && !warned_trim) $warning("alrif_model: trim is unknown, the outputs are NaN");
      if ($isunknown(range) && !warned_range) $warning("alrif_model: range is unknown, the outputs are NaN");
      if (vdd < VDD_MIN && !warned_vdd) $warning("alrif_model: vdd %0.3f V is below %0.1f V, the outputs are NaN", vdd, VDD_MIN);
      warned_trim = warned_trim || $isunknown(trim);
      warned_range = warned_range || $isunknown(range);
      warned_vdd = warned_vdd || vdd < VDD_MIN;
      outp = $bitstoreal(NAN_BITS);
      outn = $bitstoreal(NAN_BITS);
    end else if (bias_ok === 1'b1) begin
      code = trim;
      doubled = range;
      vin = inp - inn;
      h = STEP_S;
      slope(vin, q1, q2, q3, q4, q5, vb, a[0], a[1], a[2], a[3], a[4], a[5]);
      slope(vin, q1 + h/2 * a[0], q2 + h/2 * a[1], q3 + h/2 * a[2], q4 + h/2 * a[3], q5 + h/2 * a[4], vb + h/2 * a[5],
            b[0], b[1], b[2], b[3], b[4], b[5]);
      slope(vin, q1 + h/2 * b[0], q2 + h/2 * b[1], q3 + h/2 * b[2], q4 + h/2 * b[3], q5 + h/2 * b[4], vb + h/2 * b[5],
            c[0], c[1], c[2], c[3], c[4], c[5]);
      slope(vin, q1 + h * c[0], q2 + h * c[1], q3 + h * c[2], q4 + h * c[3], q5 + h * c[4], vb + h * c[5],
            d[0], d[1], d[2], d[3], d[4], d[5]);
      q1 = q1 + h/6 * (a[0] + 2.0 * b[0] + 2.0 * c[0] + d[0]);
      q2 = q2 + h/6 * (a[1] + 2.0 * b[1] + 2.0 * c[1] + d[1]);
      q3 = q3 + h/6 * (a[2] + 2.0 * b[2] + 2.0 * c[2] + d[2]);
      q4 = q4 + h/6 * (a[3] + 2.0 * b[3] + 2.0 * c[3] + d[3]);
      q5 = q5 + h/6 * (a[4] + 2.0 * b[4] + 2.0 * c[4] + d[4]);
      vb = vb + h/6 * (a[5] + 2.0 * b[5] + 2.0 * c[5] + d[5]);
      outp = buffer_cm + vb / 2.0;
      outn = buffer_cm - vb / 2.0;
    end else begin
      q1 = 0.0;
      q2 = 0.0;
      q3 = 0.0;
      q4 = 0.0;
      q5 = 0.0;
      vb = 0.0;
      outp = 0.0;
      outn = 0.0;
    end
  end

endmodule
