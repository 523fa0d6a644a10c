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
schematic netlists (the named bench or loop run at tt_27C_1v20); nothing has
been extracted from layout.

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
     - benches/loop_behavioural.sp locks from D = 0.75T and 1.25T with the
       retimed release and fails with the unretimed one; the loop run
       releases preset between edges; the pd bench releases at several phases
       (release_ok).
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
     - Pending: drawn line.
   * - S4
     - Detector, pump, CMFB and replica offsets are random and absent from a
       nominal loop run, yet they move the closing interval.
     - high
     - Their fixed-seed offsets, converted to time, are added to the
       reference interval before it is judged.
     - Open: ref_interval_error stands in signoff/pending until the offsets
       are added.
