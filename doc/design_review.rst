Design review
=============

The plan was reviewed before design work started, by reading and hand calculation
only. Each row below is a case that breaks the plan as first written, the fix that
went into the design, and the run that covers it. Rows DR-1 to DR-9 come from the
first review; rows R2-1 to R2-5 from a second reading of the plan and the
specification; rows R3-1 to R3-8 from the review of the drawn cell, the model
and the logic, and from the bring-up of the drawn cell; rows R4-1 to R4-3 from a
review of the built model and control logic, in which the reviewer ran its own
Icarus testbenches and OpenSTA on the routed block; rows R5-1 and R5-2 from a
review of the landed design, rows R6-1 to R6-5 from a review of the plan
for the second corner and the drawn banks, bias and buffer, and rows R7-1 to
R7-6 from a review of the plan for the drawn blocks, the range drive and the
sampler, all by reading and hand calculation, except R7-6, which came from
running the range change at tt with the internal nodes saved. No limit of the specification was eased for any of them.

.. list-table::
   :header-rows: 1
   :widths: 8 8 34 30 20

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - At ss_cold with the input common mode 0.2 V below vcm, the input tails drop
       to about 50 mV of Vds, go into triode, and the gain moves by several dB.
     - The input common-mode range is vcm +/- 0.1 V. Tails are sized for Vdsat +
       0.15 V at vcm - 0.1 V with the signal peak.
     - Project rows ``function_cm_range`` and ``fc_trimmed_cm_range``,
       ``dc_gain_cm_range`` (deck parameter ``dcm`` at -0.1 and +0.1 V), every corner.
   * - DR-2
     - serious
     - vcm taken from a diode stack fed by a current source is set by two
       current sources in series, so it wanders to about 2.0 V or starves the tails,
       and moves 0.15 V over the supply range.
     - vcm is the Vgs of a replica input device plus Ib Rcm across an rppd
       resistor carrying the constant-gm current.
     - Project rows ``vcm`` and ``tail_headroom`` of the bias bench, every corner.
   * - DR-3
     - serious
     - Node n1 carries four cell outputs, each with its own CMFB, so its common-mode
       loop gain is four times that of one cell. Breaking one cell's loop reads a
       good margin while the node has about 31 degrees.
     - The cmfb_loop bench puts one probe between the output pins of every cell
       on a node and the node, runs every node at code 0, and prints every
       margin.
     - Locked row ``cmfb_stability``, every corner, on the extracted cell.
   * - DR-4
     - serious
     - The control asserts ready 1024 cycles after a trim load with en low, or while
       VDD is still ramping.
     - bias_ok comes from the bias generator through the VDD to VDDD level shifter.
       The settle counter is held while en or bias_ok is low.
     - The startup bench (VDD after en) under ``bias_startup``. The logic bench is
       not built yet and is listed as pending.
   * - DR-5
     - serious
     - At ss_hot, a part whose untrimmed corner lies on the boundary between codes
       0 and 1 drifts to 1.842 MHz after trim, against 1.84 MHz.
     - Degeneration and bias resistors are rppd with about 7% rhigh in series, so
       Gm is flat over temperature to first order.
     - Project row ``fc_trim_boundary`` (ac_trim at ss_hot with the fixed
       capacitance scaled onto the code 0/1 boundary) and ``fc_trimmed``.
   * - DR-6
     - minor
     - A cell gain of 48 dB costs 0.21 dB of DC gain in the ladder.
     - Gm Rout of at least 400 at ss_hot.
     - Project row ``gm_rout`` of the gmcell bench, and ``dc_gain``.
   * - DR-7
     - minor
     - A Gm sigma of 1% per cell gives 0.15 dB of gain sigma at 1 MHz, because a
       mismatched sense or return pair acts as a transformer inside the ladder.
     - sigma(Gm) of at most 0.7% by the sizes of the pair, tails and Rs.
     - Locked row ``gain_sigma_1mhz``, 30 samples.
   * - DR-8
     - minor
     - A 300 mVpp tone near the corner puts 0.29 V peak on n1 while the tail is
       at 0.65 of its typical value at ss_cold.
     - Tail of 38 uA at tt and a linear range of 0.3 V peak.
     - Locked row ``thd_200k``, every corner.
   * - DR-9
     - minor
     - ac_trim with a search at every corner and 30 samples needs 100 to 150
       CPU-minutes.
     - ac_trim.py drives one ngspice process a run through its pipe. The base
       run sweeps all eight codes at 27 C; samples and the common-mode ends
       simulate only the codes that the successive approximation visits, and
       only the base run adds codes 0 and 7 at the corner.
     - doc/ci_time.md: the CI run of 1dd3a5a took 133 CPU-minutes of user
       time.
   * - R2-1
     - serious
     - The psrr bench runs on a matched netlist. If the internal common mode
       follows vdd one for one, 2% asymmetry between the halves gives -34 dB.
     - The vdd-to-common-mode gain is printed and budgeted, and psrr runs with
       mismatch samples.
     - Project rows ``psrr_mismatch`` (10 fixed-seed samples at tt, each held to
       40 dB) and ``cm_gain_1mhz`` (at most -6 dB, so that 2% asymmetry still
       leaves 40 dB). ``psrr_signal_path`` holds the signal gain at the psrr
       bench's own operating point, so a filter that is off cannot pass.
   * - R2-2
     - serious
     - Headroom is designed at ss_hot, but ss transistors with bcs resistors at
       3.0 V and 125 C have every overdrive 22% larger, and the buffer's current
       source leaves saturation.
     - The cell stack, vcm and the followers are sized at that crossing too.
     - The corner ``ss_hot_lowres`` (ss, bcs resistors and capacitors, 3.0 V,
       125 C) in the sign-off configuration, where every row runs, among them
       ``buffer_headroom``, ``tail_headroom``, ``function_corners`` and ``thd_200k``.
   * - R2-3
     - serious
     - The level shifters are never run with VDD at 3.6 V and VDDD at 1.08 V, where
       the PMOS that the NMOS pull-down must overpower is 1.6 times stronger.
     - The shifters are sized for that case. The four levelup instances are the
       same cell, so one shifter toggled both ways stands for en and every trim bit.
     - Project rows ``levelup_high_vdd_max``, ``levelup_low_vdd_max`` and
       ``leveldown_high_vdd_max`` at ss_cold with VDD 3.6 V and VDDD 1.08 V.
   * - R2-4
     - serious
     - Code 7 gives exactly -24.2% with no room for the stray capacitance of the
       switched-off bit 2.
     - The unit step is 0.082 of the node capacitance and the fixed part 0.754.
     - Project rows ``trim_range_up`` and ``trim_range_down`` (codes 0 and 7
       against code 3), every corner.
   * - R2-5
     - minor
     - A signed model error passes ``model_fc`` however low the model's corner is.
     - fc_err_pct is the absolute value of the relative error.
     - The model is not built yet and is listed as pending with this rule.
   * - R3-1
     - serious
     - The extracted gmcell has one device per gate finger (100 against 25), so
       every whole-filter bench runs about twice as long and CI passes its cut.
     - The filter simulates layout/merge_fingers.py's netlist, with parallel
       fingers of equal nets and length merged and every capacitor kept, which
       signoff's lvs and pex hold to the layout. cmfb_loop changes its
       injections with ``alter``, and the trim search visits only the codes of
       its successive approximation outside the base run.
     - doc/ci_time.md, from the clean-clone CI run; lvs and pex of
       signoff/gmcell.toml.
   * - R3-2
     - serious
     - The bias bench probed the tails through alrif (xdut.xin_a.xota.sp). Once
       the cell is drawn that name no longer exists, so the run is void and
       vcm, buffer_headroom and tail_headroom fail.
     - The bias bench loads the bias with 12 gmcells and the buffer that it
       instantiates itself, and prints every tail under the row's own figure.
       The gmcell bench prints the tails at both input common-mode ends.
     - Rows ``vcm``, ``buffer_headroom`` and ``tail_headroom`` with the layout key
       in place, every corner.
   * - R3-3
     - serious
     - A dummy gated by vss beside the pair's source diffusion is a device (sp,
       vss, vss), a dummy resistor with open heads is two nets, and the split-tail
       pair shares no net, so LVS counts extra devices or the common centroid
       cannot be one diffusion.
     - Every dummy has its gate and both diffusions on the one net that it
       touches, each dummy resistor has both heads on one net, and the input
       pair is a row of separate islands.
     - lvs of signoff/gmcell.toml.
   * - R3-4
     - serious
     - Once gmcell is drawn, a slip in ota.spice changes only the LVS reference,
       and no row bounds Gm or the bank's capacitance from both sides, so a bias
       slip is hidden by the trim search.
     - The circuit faults go into the capacitor bank and the bias, which stay
       schematic. Two-sided rows bound the cell's Gm and the bank's capacitance
       per code.
     - The faults check: fault_circuit (capbank), fault_circuit_model (bias,
       caught by gm_range) and fault_layout (gmcell).
   * - R3-5
     - serious
     - bias_ok says that the bias runs, which it does from about 1.6 V, not that
       VDD leaves the filter its headroom.
     - The datasheet requires en_req low until VDD is within 3.0 to 3.6 V. The
       supply-ramp bench measured bias_ok rising at 0.60 to 0.73 V, lower than
       the estimate, and staying high through a dip to 2.5 V. ready falls two to
       three clk edges after bias_ok.
     - Rows ``bias_ok_rise_vdd`` and ``bias_ok_fall_vdd``, every corner;
       logic_bench's supply dips at two clock phases.
   * - R3-6
     - minor
     - fc_trim_boundary's scale of 1.002 was found on the schematic. On the
       extracted filter it lies well inside code 1.
     - The boundary was found again on the extracted filter (code 1 at 1.015,
       code 0 at 1.019) and the row runs at 1.016.
     - Rows ``fc_trim_boundary`` and ``fc_trim_boundary_code`` at ss_hot.
   * - R3-7
     - minor
     - The model's linear range and start-up time have no block bench as their
       source.
     - The gmcell bench measures Gm at 0.3 V peak, and the model reads it with
       the start-up time of the bias bench and the other block figures from its
       parameter file, made at the same corner.
     - Locked row ``model_fc`` and rows ``model_fc_code0``, ``model_fc_code7``,
       ``model_dc_gain``, every corner.
   * - R3-8
     - serious
     - The cmfb_loop bench built its own copy of the cell from the schematic ota
       and cmfb, so it would have judged the schematic after the cell was drawn.
       Tian's combination of the two injections at the cell pins has no
       crossover, because each CMFB senses and drives the same pins.
     - The bench instantiates gmcell and judges the ratio of the cells'
       common-mode admittance to the node's from each injection. The old and
       new margins are in doc/design_notes.md.
     - Locked row ``cmfb_stability``, every corner, on the extracted cell.
   * - R4-1
     - serious
     - The model updated its code only on a change of trim, so a trim given by a
       declaration initializer (code 7) ran at code 3 with no warning, and an
       undriven trim ran at code 3 too.
     - The model reads trim at every step. An unknown trim makes both outputs
       NaN.
     - ``tests/test_model.py``: the trim case (two models at codes 3 and 7 set
       before time zero) and the bias sequences with an unknown trim.
   * - R4-2
     - serious
     - The model filtered a tone cleanly at 0.72 V of VDD, where bias_ok is high
       but the circuit cannot work, with its output common mode above the
       supply.
     - Below the specification's 3.0 V, with the bias running, the model's
       outputs are NaN and it warns once.
     - ``tests/test_model.py``, the bias sequences between the thresholds.
   * - R4-3
     - minor
     - ready was registered from the first stage of the en_req synchroniser and
       en from the second, so with en_req falling near an edge the two could
       resolve differently and ready be high for one cycle with en low.
     - en and ready are both registered from the second stage, so en follows
       en_req three clk edges later.
     - logic_bench checks the three-edge latency of en and that ready is never
       high without en. A zero-delay simulation cannot resolve the two flops
       differently, so the case itself was shown only by the review's timed
       model of the old RTL.
   * - R5-1
     - serious
     - cmfb_loop's probe stood between the cells' output pins and the node, but
       each CMFB senses and drives those pins, so no loop passed the probe. It
       read the ratio of the cells' common-mode admittance to the node's, whose
       phase lead overstated the margin (91.6 deg at ss_cold, 87.0 deg at n1 at
       tt against 77.5 deg from a break inside the schematic cell).
     - ``make extracted`` also writes a probe copy of the merged netlist with
       the gates of the two mirror outputs that feed the loads on a port of
       their own. The bench joins the split ends of every cell on a node and
       puts one Tian probe between them, every node at code 0, at both ranges.
       The admittance ratio is printed as ``admittance_pm_deg``. The old and new
       margins are side by side in doc/design_notes.md.
     - Locked row ``cmfb_stability``, every corner, both ranges (72.4 deg
       worst, ss_hot_lowres, CI run of 1dd3a5a); ``tests/test_merge_fingers.py``
       for the split.
   * - R5-2
     - serious
     - The psrr row was met on a matched netlist, which makes almost no
       differential output from supply ripple, so it could not fail. Mismatch
       ran only at tt and ss_hot, while the least nominal rejection and the
       largest supply-to-common-mode gain are at ss_cold.
     - PSRR under mismatch at every corner, 10 samples each; the datasheet
       quotes the least value over the mismatch runs beside the matched one.
     - Project row ``psrr_mismatch``, every corner, 10 samples, and
       ``psrr_range1_mismatch`` at tt and ss_cold, 10 samples (least 63.0 and
       59.3 dB, ss_cold, CI run of 1dd3a5a).
   * - R6-1
     - serious
     - Once the banks and the bias are drawn, fault_circuit and
       fault_circuit_model only change the LVS reference, and the faults check
       fails.
     - The two faults patch the tables of sizes that the drawn cells' schematics
       and drawing scripts read (R7-3), with a build that redraws and extracts.
       The range step plants fault_range (bits 0 and 1 of the range gates
       swapped).
     - fault_circuit caught by ``bank_code7`` and fault_circuit_model by
       ``gm_range`` on the drawn banks and bias, and fault_range by
       ``range_ratio`` at the corners whose chosen code has unequal bits 0 and
       1, CI run of e064882.
   * - R6-2
     - serious
     - fc_trim_boundary's scale is read only by the schematic bank's fixed part,
       so on drawn banks the row would run the plain ss_hot case.
     - The scale leaves the bank: the trim search adds (cscale - 1) of each
       node's fixed share across the node as two antiparallel kit capacitors,
       doubled at range 1, and the scale is found again on the drawn banks.
     - ``fc_trim_boundary``, ``fc_trim_boundary_code`` and
       ``fc_trim_boundary_range1`` at ss_hot, CI run of e064882.
   * - R6-3
     - serious
     - A ring of full dummy units round each bank would take the five banks to
       about 225 pF of MIM against the area budget.
     - The drawn banks have vss Metal5 strips above and below each array and
       no dummy units.
     - The drawn banks' ``area_um2`` in their own configurations, CI run of
       e064882 (README).
   * - R6-4
     - serious
     - Range 1 at every corner of every bench adds about 48 CPU-minutes and
       every whole-filter run grows 10 to 20%, about 180 CPU-minutes in all.
     - Range 1's 100 kHz gain comes from the range-change transient; THD at
       range 1 at tt and ss_cold; noise at range 1 at tt; the noise bench
       solves its operating point once (21 to under 1 CPU-minute).
     - doc/ci_time.md: the CI run of 1dd3a5a took 133 CPU-minutes of user
       time.
   * - R6-5
     - serious
     - The signal-path guards of psrr and noise hold the gain at 1 MHz, which is
       the corner at range 1, so they either fail there or let a dead filter
       pass.
     - Range 1's guards are at 500 kHz, within 1 dB.
     - Rows ``psrr_signal_path_range1`` and ``noise_signal_path_range1``, CI
       run of 1dd3a5a.
   * - R7-1
     - serious
     - The ADC's sampler, reset to one rail, yanks both outputs by about 2 V at
       every track start; the follower's gate passes 0.16 to 0.3 pC to each
       side of n5, whose floating bank holds little common-mode capacitance,
       so n5 dips 0.15 to 0.4 V and the tails of the two cells on n5 reach
       triode.
     - A small PMOS follower on n5 (a third of the old gate) and a class-AB
       pair of followers behind it, whose isolated NMOS sources and PMOS sinks
       the reset charge; every device of the signal path has its bulk on its
       source. More common-mode capacitance on n5 was not needed.
     - The sampler bench (the whole filter, 2 pF per side through a switched
       100 ohm, 50 ns track at 10 MS/s, reset to vss and to vdd) at every
       corner, at its trim code and at code 0: ``sampler_error_vss_*`` and
       ``sampler_error_vdd_*`` (at most 0.5 LSB), ``sampler_tail_headroom_*``
       (at least 0.15 V) and ``sampler_n5_excursion_*`` (reported), CI run of
       90561fa.
   * - R7-2
     - serious
     - One follower at about 250 uA loses about 0.14 V of headroom at
       ss_hot_lowres, and widening it makes R7-1 worse.
     - That candidate is dropped. The input follower keeps the old current
       density, so its current source keeps its headroom, and the output pair
       idles at about four times the level shift's current.
     - ``buffer_headroom_peak`` and its mismatch row (the input followers'
       sources, 0.45 V, worst at ss_hot_lowres), ``buffer_sink_headroom_peak``
       and its mismatch row (the level-shift sinks, 0.2 V, worst at ss_cold),
       ``buffer_follower_headroom_peak``, ``buffer_gain`` and
       ``buffer_bandwidth`` at every corner, CI run of 90561fa.
   * - R7-3
     - serious
     - A fault patched into a drawing script fails LVS, so every bench stops
       and neither circuit fault is caught; the capbank bench read device
       operating points by schematic name, which extraction renames.
     - The banks' sizes sit in cells/capbank_sizes.spice, from which
       layout/capbank.py types out the schematic cells and draws the GDS, and
       the bias resistors' sizes in cells/bias_sizes.spice, which the bias
       schematic includes and layout/bias.py reads. The faults patch those
       tables. The capbank bench reads the trim and range lines on probe
       gates of its own.
     - fault_circuit (``bank_code7``) and fault_circuit_model (``gm_range``),
       and every capbank row on the drawn banks, CI run of e064882.
   * - R7-4
     - serious
     - The whole-filter macro, listed with a layout in the filter's
       configuration, would hide every leaf's netlist, double the run time
       and turn the leaf faults into errors.
     - The macro gets its own configuration, and signoff/alrif.toml goes on
       simulating the drawn leaves. Not built yet: it belongs to the macro
       step.
     - Not covered yet. signoff/alrif.toml lists leaf cells only.
   * - R7-5
     - serious
     - The five banks need about 0.099 mm2 at perfect packing, which the range
       units cannot reach in a trim unit's pitch.
     - The area budget is 0.12 mm2 for the five banks. Each bank is one array
       of eight MIM rows with the range parts at the row ends and the
       switches under the bottom rows.
     - ``capbank_c1.area_um2``, ``capbank_cl.area_um2`` and
       ``capbank_c3.area_um2`` from lvs in their own configurations, 114567
       um2 for the five banks, CI run of e064882.
   * - R7-6
     - serious
     - Range falling at tt, code 3: the AND gate's clamp output rose about
       1.2 ns before its switch output fell, so switch and clamp conducted
       together; n1's common mode fell from 1.34 to 0.80 V and the output's
       excursion read 341 to 584 mV over the corners.
     - The AND gate is break-before-make: each output is a NOR that senses
       the other side's driven line after its driver, with 2.1 and 2.2 ns of
       dead time at tt (doc/design_notes.md, Range drive).
     - ``range_cm_excursion_up`` and ``range_cm_excursion_down``, bounded at
       0.15 V at every corner, CI run of e064882.

The review of the built model and logic found sound, by simulation: the control
sequences (reset, en_req pulses shorter than a clock, trim loads held or given
while en is low, en_req falling during the count, an asynchronous release of
rst_n), the constraints (the asynchronous inputs bounded by one period, recovery
and removal on rst_n, every output constrained, the 5% derate and the level
shifters' load in place, at the slow corner only), and the model's ladder
polarities, terminations, output resistances and trim law against the cells. It
did not rerun any transistor simulation, the flow or the fast corner's timing,
and did not judge the model's large-signal behaviour.
