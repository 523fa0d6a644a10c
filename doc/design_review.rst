.. ---------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that cover them
.. ---------------------------------------------------------------------------

Gemlin design review
====================

The plan was reviewed twice before the circuits were drawn. The first review
(R1 to R13) worked concrete cases through the plan's ordinary operation, its
limits and mode changes, and its budgets. The second (S1 to S4) worked cases
through the plan against the specification. Every finding was accepted. The
table below gives the failing case, its severity, the fix and the test or run
that covers it; "pending" names the part still to be built, which is listed
in signoff/pending. Figures quoted in the table come from runs of the
schematic netlists (the named bench or loop run at tt_27C_1v20), except
where a row names the drawn line.

1. Findings
-----------

Each row names the finding, the case that fails without the fix, and where it
is covered now.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 27 27

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The ADC samples on the falling gate edge; a 2.5 % duty error at tap4
       leaves one falling-edge interval 37.5 ps long while rising-edge benches
       pass.
     - high
     - Inverting tap buffers; every timing figure is taken on the falling edge
       at the sample_load gate.
     - Line bench and loop run time falling edges at the gates;
       tests/test_measure.py has waveforms whose rising and falling edges
       differ.
   * - R2
     - Preset released just after a reference edge with the line a quarter
       period long pairs tap4(n) with ref(n+1) and drives Vdiff to a rail.
     - high
     - pd_dyn's reset is released last, retimed to the reference's falling
       edge (pd_release).
     - The loop run releases preset between edges and settles from the
       quarter-period start; the pd bench releases at several phases
       (release_ok, make pd). The behavioural loop deck that first showed
       the case was removed, because no row ran it.
   * - R3
     - Samplers behind the controller's clock tree see the line 11 % late on
       top of a 10 % band step, beyond the band's reach.
     - high
     - tap_sampler in the analog macro, clocked by its own tap_buf; bands reach
       +-25 %.
     - pd bench prints sampler_offset_ps; the line bench prints the band steps.
       The reach is short of +-25 %, most at ss_125C_1v14 (design notes 2.2).
   * - R4
     - The quarter-period start needs 25 % of reach inside a window that gave
       15 %.
     - high
     - Window of +-0.30 V with +-25 % reach per band; the loop run starts at
       D = 0.75T.
     - Loop run prints start_error_ps (about -500 ps) and settles. The reach
       at tt is about -22 % in the searched band, so the preset lies just
       outside the window (preset_vdiff_mv).
   * - R5
     - At ss -40 C and 1.14 V the input pair's tail leaves saturation above
       Vdiff = +0.14 V.
     - high
     - vcm = 0.35 V, Vctrl from 0.20 to 0.50 V, pair near weak inversion with
       bulk on source.
     - Pending: crossing runs (make crossings).
   * - R6
     - A constant-gm reference spreads the line delay 0.52 to 1.81 times
       typical at the crossings; bands sized for 1.6:1 miss the range.
     - high
     - 32 binary bands spanning about 4:1.
     - Range rows at every CI corner (line bench); crossings pending.
   * - R7
     - Thin receiving gates push the stage sigma to 1.55 %; with 20 ps of
       static error the closing interval exceeds 35 ps.
     - high
     - Static budget of 12 ps; receiving gates of W*L 0.5 um2 or more.
     - spacing_error and ref_interval_error rows under the fixed-seed
       mismatch run; the goal spacing_with_static_error_ps.
   * - R8
     - Non-inverting stages add their rise-fall asymmetry; a 30 mV threshold
       difference gives 4.4 to 5 % duty error at tap4.
     - medium
     - The output buffer's first inverter copies the second starved
       inverter's devices.
     - duty_error rows (line bench).
   * - R9
     - Stage 4 drove no next stage and stage 1 was driven by in_buf, so tap3
       to tap4 came out 8 ps short.
     - medium
     - A fifth (dummy) stage, in_buf ending in a stage output buffer, equal
       tap loads through tap_dummy.
     - spacing rows; the line bench and the loop run use the same vcdl netlist.
   * - R10
     - A stopped reference stops the controller with locked still high.
     - medium
     - ref_detect one-shot gives ref_ok; the register port runs on hclk.
     - Support bench prints ref_ok_timeout_ns; controller case pending.
   * - R11
     - Shared-bias noise at 25 uA gives 2.1 ps rms against its 1.2 ps share.
     - medium
     - Bias branches near 100 uA.
     - Bias bench prints icp_ua (about 125 uA); jitter by source pending
       (model).
   * - R12
     - R*C corners, lock position and slope tolerance spread the bandwidth
       0.63 to 1.59 times.
     - medium
     - Typical target 8.5 MHz; Icp from the reference that biases the line.
     - Pending: bandwidth rows (model).
   * - R13
     - The plan called the stages inverting in one place.
     - low
     - Text corrected.
     - None needed.
   * - S1
     - The tap buffers invert, so at lock tap1 is high and tap3 low at the
       sampling edge; a guard written for the line nodes (s1 low, s3 high)
       rejects correct lock and accepts 3T.
     - high
     - tap_sampler's outputs are the complements of the taps, so s1 is low
       and s3 high at lock, which is the guard's pattern. Every guard and
       search pattern of the controller is stated in the sampler's polarity.
     - Loop run prints sampled_s1 to sampled_s4 at lock and
       guard_polarity_ok; the controller's bench is pending.
   * - S2
     - The first search trial (band 16) can be so slow at a fast reference
       that pulses vanish in the line, and static taps read as a short line.
     - high
     - The search treats a missing tap edge and every pattern beyond T as
       too slow; the model loses edges as the line does.
     - Pending: controller and model.
   * - S3
     - Cells laid out alone leave the assembled line's routes and shared bias
       wires unextracted, so a 40 ps route skew passes every cell's check.
     - high
     - The whole vcdl with vcdl_bias is drawn and extracted as one analog
       configuration, and the line and loop benches run on it.
     - layout/vcdl.tcl draws the block; signoff/vcdl.toml checks its DRC and
       LVS and runs spacing_error_drawn on the extracted line at every
       corner, and every row of signoff/gemlin.toml runs on the extraction.
       The extraction puts 8.9 fF on each of the four taps and 10.5 fF to
       11.3 fF on every starved node (design notes 1.11).
       fault_layout_slip, about 200 um of Metal3 on one starved node, which
       LVS does not see, is caught by spacing_error_drawn (CI run at commit
       36752ac).
   * - S4
     - Detector, pump, CMFB and replica offsets are random and absent from a
       nominal loop run, yet they move the closing interval.
     - high
     - Their fixed-seed offsets, converted to time, are added to the
       reference interval before it is judged.
     - ref_interval_error under the fixed-seed mismatch run (line bench),
       as in L3 below.

2. Review of the first loop
---------------------------

The first closed loop was reviewed on its bias, pump and loop runs at the
three corners and at two crossings. The table below gives each finding, the
case that failed, the fix and the row or run that covers it now. Figures of
those rows are in the README's results and in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 5 33 27 35

   * - #
     - Failing case
     - Fix
     - Test or run
   * - L1
     - slope_bias gave 22.7 %, 24.1 % and 30.8 % and slope_line 16 % to 24 %
       over the corners, and band 0 reached only +-9 % at ss_125C_1v14. One
       square-law current matched the reciprocal only to second order, and
       the pair's normalised input tracked mu R.
     - vcdl_bias redesigned with a second square-law branch and a tail from
       a reference that forces a quarter of vdd across rppd, and the pump
       current taken from the same reference (design notes 2.1 to 2.13).
     - slope_bias (bias bench) and slope_line (line bench) at every corner.
       The reach of every band is still short of plan (band_reach in
       signoff/pending), and the crossings that make crossings found out of
       reach are listed there (doc/crossings.rst).
   * - L2
     - The mean of Vctrl+- fell from 0.35 V to 0.23 V and was still falling,
       and the lock flag did not look at it.
     - An integrating common-mode loop with fixed sinks and rest sources
       (cmfb), a source cascode in the pumps, and a loop run whose locked
       needs the mean within 30 mV of vcm and still to within 2 mV over the
       last 64 edges.
     - pump_cm_error and pump_cmfb_imbalance (pump bench) at every corner;
       locked in the loop run (lock_typical, lock_corners), whose status is
       given in signoff/pending.
   * - L3
     - ref_interval_error was judged without the detector, pump and
       common-mode offsets (case S4).
     - The line bench drives a detector, both pumps and the common-mode loop
       of the same mismatch sample and adds their offsets, as time, to the
       two reference intervals.
     - ref_interval_error under the fixed-seed mismatch run (line bench).
   * - L4
     - Band and preset release came from Python, so the controller had never
       acted on transistors.
     - gemlin_ctrl runs in the transistor loop through d_cosim on Icarus and
       drives band, en, preset and start itself.
     - ctrl_lock (loop run at tt_27C_1v20 prints ctrl_locked).
   * - L5
     - Findings C1 to C5 of the changed plan had no run.
     - See the next table.
     - As listed there.

3. Findings on the changed plan
-------------------------------

The changed plan was reviewed once more before the controller and the model
were built. Each finding is covered as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 5 33 27 35

   * - #
     - Failing case
     - Fix
     - Test or run
   * - C1
     - Preset held Vctrl+- at vcm through bias start, so the quarter-period
       start decayed to Vdiff = 0 and was never exercised.
     - A start pin selects what preset holds (Vdiff = 0 or the start level),
       and the sequencer raises start before it releases preset.
     - The loop run prints release_vdiff_mv and release_error_ps
       (release_start row); the controller bench checks that start is held
       before release and that the line is short by less than half a period
       at release in every cold start.
   * - C2
     - Icp on a constant-gm reference against a reach held constant spread
       the bandwidth past 3:1.
     - Icp comes from the rppd-referenced current of the pair's tail.
     - bandwidth_low and bandwidth_high at every corner over 400, 500 and
       560 MHz (model bench); pump_flatness at every corner (pump bench).
   * - C3
     - Fixed counts made the loop run 10 to 16 minutes a corner before
       d_cosim's own cost.
     - Bias-start, settling, lock and start counts are registers, written
       short by the loop run's host.
     - The loop run prints run_seconds; CI's time is stated in the README.
   * - C4
     - A band-bit slip planted in a cell that the drawn line replaces would
       reach no simulated row.
     - The second circuit fault sits in the common-mode loop, which stays
       schematic. The layout fault comes with the drawn line.
     - fault_cmfb_pair_on_one_side (caught by pump_cm_error);
       fault_layout_slip (caught by spacing_error_drawn on the extracted
       line).
   * - C5
     - A reference above band 0's reach left the line near 2T, where the
       guard decided by duty cycle and cal_fail never rose.
     - The guard is applied to the chosen band before release, a lock
       timeout follows release, and the model pairs detector edges as the
       circuit does.
     - Controller bench cases: a reference above and below every band, one
       with band 0 between 1.6T and 2T, a line started near 2T, and the
       lock timeout with and without automatic re-search.

4. Findings on the built loop
-----------------------------

The built loop was reviewed once its controller, model, drawn line and flow
had landed. Each finding is covered as the table gives, or is still to be
built and listed in signoff/pending under the key in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 33 27 35

   * - #
     - Failing case
     - Fix
     - Test or run
   * - D1
     - The proportional-integral common-mode loop crossed over barely above
       its zero with 37 to 40 degrees of margin, and its ringing tail kept
       the mean moving over the lock window at every corner.
     - cmfb is proportional: the sense pairs' error current is folded into
       a small drive diode ahead of the cascoded outputs (design notes
       5.12 and 5.13).
     - cm bench at every corner and crossing (cm_crossover, cm_phase_margin,
       cm_pole, cm_kick); cm_offset, lock_typical and lock_corners in the
       loop run.
   * - D2
     - The controller's lock flag does not look at the phase.
     - tap_sampler's near output (tap4 within about 25 ps of the sampling
       edge) is required by the lock count, and near low held for the loss
       run is a loss of lock; the model carries the same flag, and its lock
       time is the first cycle after which locked stays high (design notes
       7.5).
     - near bench at every corner (near_early, near_late); logic bench case
       with ten times the loop capacitance and the phase error checked at
       every lock (logic bench at commit d51363f: lock 736 reference cycles
       after release, tap4 8.6 ps early); ctrl_lock_error in the loop run.
       In the CI run at commit 29018f5 the window spans -29.8 ps to -23.4 ps
       early and +20.4 ps to +26.8 ps late over the corners, and the
       controller locks with tap4 within 2.2 ps at every corner.
   * - D3
     - The bandwidth rows used a first-order figure, and the model was
       compared with the transistors only on the slew-limited start.
     - The model's bandwidth comes from its closed-loop transfer with the
       small-signal charge gain, the bias pole and the bias delay (design
       notes 8.13); the loop run lengthens every reference period by 20 ps
       after lock (design notes 5.14).
     - bandwidth_low and bandwidth_high from the small-signal transfer
       (model bench); model_agreement is the worse of the start and step
       comparisons (loop bench).
   * - D4
     - Every square-law current follows mobility, so the slow corner picks
       band 0 and starts short, and the delay follows the supply.
     - Starving current referred to the rppd current, bands re-centred:
       built, drawn and run, then set aside, because the slow corner's
       stages lost reach at the higher current (design notes 2.14); the
       stage's delay at a fixed current barely follows vdd, so the supply
       row needs a supply-independent starving current (design notes 2.15).
     - The line bench's supply deck prints supply_sensitivity at every
       corner; release_start, band_reach and supply_sensitivity stand in
       signoff/pending.
   * - D5
     - The drawn line's Metal1 rails drop about 7 mV a stage pitch.
     - Upper-metal straps fed from both ends, a bias feed of its own.
     - Still to be built (supply_drop).
   * - D6
     - The band buses break the kit's antenna rule on the band[0] and
       band[1] switch gates.
     - Protection diodes or a jump to top metal, the antenna deck in CI.
     - Still to be built (antenna).
   * - D7
     - Matched bias devices are drawn side by side without dummies, and
       stage 1 has no left neighbour.
     - Interdigitated devices with end dummies, a dummy column.
     - Still to be built (stage_capacitance_spread).
   * - D8
     - The logic bench missed three of eight controller slips, and hrst_n
       reaches reset flops without a synchroniser.
     - Seeded sample noise in the model, bounded flag times, a crossing
       check of the RTL, hrst_n through a reset synchroniser (design notes
       7.7 to 7.9).
     - logic bench: split votes and scripted 4 and 5 of 8 at the search and
       the guard, cal_fail within 42 cycles with automatic re-search off and
       on, a new search within 22 cycles of a loss, reset-test misses
       counted as failures; make cdc in CI (logic_bench and reset_unknowns
       met, cdc_violations = 0 in the CI run at commit 29018f5).
   * - D9
     - The model parameter sets in tests/cases predate the drawn line.
     - Sets regenerated by the model bench from the drawn line.
     - tests/cases/model_*.json from make model-cases at the three corners
       at commit f86514d, the drawn line after the common-mode change (each
       file's run entry names it).
   * - D10
     - The support bench runs in no row, and a planted pump fault reruns the
       whole model bench.
     - Support rows, faults aimed at the shortest bench.
     - fault_pump_mirror_ratio is caught by pump_source_current of the
       pump bench's compliance deck, and fault_cmfb_pair_on_one_side by
       pump_cm_error of the common-mode deck (design notes 6.11); the CI
       time is covered under E1; the support rows are still to be built
       (support_rows).

5. Findings on the locked loop
------------------------------

The locked loop was reviewed once the proportional common-mode loop, the
phase-qualified lock and the small-signal comparison had landed. Each finding
is covered as the table gives, or is still to be built and listed in
signoff/pending under the key in the last column.

.. list-table::
   :header-rows: 1
   :widths: 5 33 27 35

   * - #
     - Failing case
     - Fix
     - Test or run
   * - E1
     - CI used 7157 s of its 7200 s and 49,256 s of processor time on 8
       cores, so it was bound by processor time.
     - The drawn line's parallel fingers merged as m= instances in the
       netlist that both sign-offs simulate (design notes 6.8); the loop
       bench's detector and small-signal decks side by side; the pump bench
       split into a DC deck and a common-mode deck, and the decks that feed
       no row (the pumps' held levels, the line's start level) moved to
       make start (design notes 6.11); each deck's processor time recorded
       in its run folder; the loop bench's characterisation at the closed
       loop's priority (design notes 6.12).
     - CI run at commit 17c859a: 1982 s on 8 cores with 14,199 s of
       processor time, every deck's share in design notes 6.12 (python3 -m
       gemlin.deck_times).
   * - E2
     - At ss_125C_1v14 the lock window began 99 cycles after release, while
       the phase and the mean of Vctrl+- were still moving.
     - The loop run takes its lengths from the model's small-signal and
       start time constants and its large-signal settling, with parameters
       measured before the run: the window starts 6.5 start constants
       after release (design notes 6.9); the maximum step was weighed in a
       convergence run (design notes 6.10).
     - CI run at commit 17c859a: locked at all three corners, the window
       6.39, 6.29 and 6.73 of the transistors' start constants after
       release (tt, ss, ff), the mean of Vctrl+- moving at most 0.028 mV
       over it; model_agreement printed at all three (4.2 %, 26.7 %,
       22.1 %) and pending with E6; release_start pending with E8.
   * - E3
     - near low for four logic samples drops lock after a 20 mV supply step
       at ss_125C_1v14.
     - A loss run of its own for near, from the register loss_count (reset
       32 logic cycles, about six small-signal time constants at
       ss_125C_1v14); window flags and the guard keep their run of 4
       (design notes 7.13).
     - Logic bench in the CI run at commit fd49ae3: 20 mV steps of each
       sign at 400, 500 and 560 MHz with every corner's parameter set, the
       model's line following vdd by the measured sensitivity, hold lock
       with the sticky bit clear; a +-75 ps sustained error ends lock
       exactly a loss run after near falls. make supply-steps at commit
       a5e136d: the transistor loop at ss_125C_1v14 and tt_27C_1v20 held
       lock with the sticky bit clear through both steps (design notes
       7.13).
   * - E4
     - The common-mode loop pulls the mean down only with its sinks' rest
       current, and its output devices leave saturation at the start level.
     - A push-pull output stage, the sinks driven from the fold node as a
       translinear class AB pair (design notes 4.27 to 4.29), and a dump
       buffer with 30 mV of margin at ss_125C_1v14 and ss -40 C (design
       notes 4.21 and 4.36).
     - The cm bench's rows cm_kick, cm_kick_in, cm_supply_rise and
       cm_supply_fall, the pump bench's margin_all (every biased device of
       cp_half and cmfb, also at ss -40 C in margin_all_cold) and
       pump_cmfb_imbalance at the three corners, in the CI run at commit
       4262291 (cm_kick 233 ns and cm_crossover 2.16 MHz at ss_125C_1v14,
       margin_all 35.1 mV there and 49.8 mV at -40 C). pump_cmfb_imbalance_mismatch (20 samples at
       tt_27C_1v20) is run and stays pending with its attempts (design
       notes 4.31 and 4.33).
   * - E5
     - The logic bench misses a lock one cycle late, near ignored after
       lock and a near drop that pauses the lock count.
     - Exact latencies and scripted near in the bench, port-width warnings
       fail the reset test (design notes 7.14).
     - The logic bench's scripted cases (CI run at commit fd49ae3), the
       reset test compiled with -Wall, and tests/test_logic.py, which
       applies the four slips of tests/cases/slips to a copy of the RTL
       and finds each caught.
   * - E6
     - The model's small-step time constant is 15 % to 27 % off the
       transistors'.
     - The small-signal charge gain measured with Vdiff held at the lock
       point, the line's bias fitted from a step of Vdiff in the running
       line, and both recoveries fitted over the transistors' own window of
       edges (design notes 8.14).
     - Loop bench in the CI run at commit 4262291: step comparison 0.4 %,
       34.9 % and 18.4 %, start comparison 10.0 %, 14.9 % and 2.4 % (tt,
       ss, ff); model_agreement stays pending at ss_125C_1v14 with its
       attempts (design notes 8.12 to 8.14), and model_fit holds what the
       model still lacks.
   * - E7
     - The peaking of the phase transfer and its dominant time constant are
       stated nowhere.
     - The model bench prints peaking_<f>_db and dominant_tau_<f>_cycles
       and _ns beside each bandwidth (design notes 8.15).
     - Model bench in the CI run at commit 4262291, stated in the
       datasheet's section 4: no peaking at any corner or reference, and
       dominant time constants of 5.2 to 15.0 cycles beside bandwidths of
       6.3 MHz to 10.3 MHz.
   * - E8
     - A starving current that follows vdd/(4R) still leaves the line at
       1.7 ps/mV to 2.4 ps/mV.
     - A supply-independent reference for the starving current.
     - Still to be built; supply_sensitivity, release_start and band_reach
       pending.
   * - E9
     - The datasheet and README give the 500 MHz loop and lock-point figures
       as the worst over 400 MHz to 560 MHz.
     - Both name the 500 MHz reference of those runs.
     - Documents only, no run.
