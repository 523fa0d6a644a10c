.. ---------------------------------------------------------------------------
.. datasheet.rst    Gemlin four-phase DLL datasheet
.. ---------------------------------------------------------------------------

Gemlin four-phase DLL
=====================

1. Description
--------------

Gemlin is a four-phase analog delay-locked loop in IHP SG13G2 (1.2 V, sg13_lv
devices, rppd and cap_cmim) that clocks a four-way time-interleaved ADC at
2 GS/s from a 500 MHz reference, and accepts any reference from 400 MHz to
560 MHz. There is no divider. At lock the delay line spans one reference
period, so its four taps fall a quarter period apart on the ADC's
sampling-switch gates.

The delay line has four current-starved stages and a dummy fifth. A
square-law bias stage, fed from an rppd-referenced current, makes the
starving current close to the reciprocal of a linear function of the
differential control voltage Vdiff = Vctrl+ - Vctrl-, so the stage delay is
linear in Vdiff over the central +-0.25 V. A 5-bit switched load on every
starved node selects one of 32 bands. Two cross-connected charge pumps set
Vctrl+ and Vctrl-, a proportional push-pull common-mode loop holds their mean at vcm, and a dynamic
phase detector compares the reference with the last tap through a matched
replica buffer. The controller gemlin_ctrl, in SystemVerilog, runs on the
reference divided by four. It sequences the start-up, searches the band at
Vdiff = 0, guards against harmonic and stuck lock by sampling the taps,
releases the loop a quarter period short of lock and flags lock and loss of
lock. A register port runs on the host clock.

The block diagram is given below.

::

   ref -> in_buf -+-> stage1 -> stage2 -> stage3 -> stage4 -> dummy stage      band[4:0]
                  |     |          |          |         |
                  |  tap_buf    tap_buf    tap_buf   tap_buf -> tap1..tap4 (ADC switch gates)
                  |                                     |
                  +-> tap_buf (replica) ------> pd_dyn <-+
                  +-> tap_buf (sampler clock) -> tap_sampler <- tap1..tap4 -> s1..s4
                  +-> ref_detect -> ref_ok
       up/dn -> cp_half x2 (crossed) -> Vctrl+, Vctrl- <- cmfb, preset, ctrl_window
                 vcdl_bias <- Vctrl+- ;  ref_bias -> every bias current
       gemlin_ctrl (ref/4) <- s1..s4, near, win_hi, win_lo, ref_ok ; -> en, preset, start, band[4:0], locked

2. Pins
-------

The analog top gemlin_dll has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 6 60

   * - Pin
     - Dir
     - Description
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - ref
     - in
     - reference clock, 400 MHz to 560 MHz, from a 50 ohm source
   * - tap1 to tap4
     - out
     - the four phases, each driving one ADC sampling switch and its hold
       capacitor; every timing figure is taken on the falling edge at the gate
   * - band[4:0]
     - in
     - band code, 0 is the fastest band
   * - en
     - in
     - bias and reference enable
   * - preset
     - in
     - pumps off, detector held in reset, Vctrl+- held by the preset network
   * - start
     - in
     - with preset high, low holds Vdiff = 0 and high holds the start level,
       a quarter period short of the band centre
   * - s1 to s4
     - out
     - tap samples taken on the replica's edge, for the band search and guard
   * - win_hi, win_lo
     - out
     - Vdiff above or below 90 % of its window
   * - ref_ok
     - out
     - reference present
   * - near
     - out
     - tap4's edge within the near window of the sampling edge

The controller gemlin_ctrl has the pins below.

.. list-table::
   :header-rows: 1
   :widths: 14 6 6 54

   * - Pin
     - Dir
     - Width
     - Description
   * - ref_clk
     - in
     - 1
     - reference clock from the analog receiver, divided by 4 inside
   * - rst_n
     - in
     - 1
     - asynchronous reset of the ref/4 domain, active low
   * - ref_ok
     - in
     - 1
     - reference present; low resets the ref/4 domain
   * - s
     - in
     - 4
     - tap samples, s[0] = s1 to s[3] = s4
   * - win_hi, win_lo
     - in
     - 1 each
     - window flags of the analog top
   * - near
     - in
     - 1
     - tap4 within the near window of the sampling edge
   * - en, preset, start
     - out
     - 1 each
     - sequence outputs to the analog top
   * - band
     - out
     - 5
     - band code
   * - locked
     - out
     - 1
     - lock flag
   * - hclk, hrst_n
     - in
     - 1 each
     - host clock and its asynchronous reset, active low
   * - addr, wdata, wr
     - in
     - 4, 16, 1
     - register address, write data and a one-cycle write strobe
   * - rdata
     - out
     - 16
     - read data of addr

3. Operating conditions
-----------------------

The DLL is specified over the conditions below. Every row of section 4 is
judged at the three corners, and the mismatch rows at 20 fixed-seed samples
at the typical corner.

.. list-table::
   :header-rows: 1
   :widths: 30 50

   * - Condition
     - Range
   * - Supply
     - 1.14 V to 1.26 V (1.2 V +- 5 %)
   * - Temperature
     - -40 C to 125 C
   * - Reference
     - 400 MHz to 560 MHz, 50 % duty
   * - Load on each tap
     - one ADC sampling switch with its hold capacitor
   * - Corners
     - tt_27C_1v20 (typical), ss_125C_1v14 (slow, hot, low supply),
       ff_m40C_1v26 (fast, cold, high supply)

Outside CI, each block's shortest bench was run once at the crossings that
these ranges allow (slow and cold at low supply, fast and hot at low supply,
and passives against transistors both ways). Every block works there, and
every row that those benches print is met except the line's slope error,
which reaches 20.9 % at ss_m40C_1v14 and 16.4 % at ff_125C_1v14 against 15 %
(make crossings, started at commit 509d7db).

4. Performance
--------------

The table gives every row of the specification with its limit, the worst
figure over the corners (and the mismatch samples where the row has them),
that corner, and the source of the figure. The transistor loop and the line
bench's lock point run with a 500 MHz reference, so the rows that those runs
give (static error, spacing and duty at the corners and under mismatch, lock,
common-mode offset) hold at that reference. "Extracted line" is a bench that
holds the drawn delay line's extraction, with the blocks round it as
schematics. "Schematic" is a bench with no part of the line. "Model" is the
phase-domain model with parameters measured on the extracted line at that
corner, and "RTL" the controller's own benches. Random jitter is an estimate
from device noise and simulated sensitivities, because ngspice has no
periodic noise analysis and its devices are silent in a transient. The
status is the sign-off's own. It reads "on the schematic" for every row of
the DLL's configuration, because the blocks round the drawn line stay
schematics there. Every figure comes from the CI run at commit 4262291
(bash .ci/run in a clean clone), and a row that is missed stands in the
project's pending list with its reason and the attempts made on it.

.. performance table: generated by python3 -m gemlin.datasheet, do not edit by hand

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 14 14 18

   * - Row
     - Limit
     - Worst
     - Where
     - Source
     - Status (CI run at commit 4262291)
   * - lowest reference that a band spans within the control window
     - at most 400 MHz
     - 375.03 MHz
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - highest reference that a band spans within the control window
     - at least 560 MHz
     - 612.36 MHz
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - least overlap of adjacent bands, as a share of the narrower band
     - at least 10 %
     - 82.477 %
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - magnitude of the last tap's static phase error, untrimmed, transistor loop
     - at most 40 ps
     - 1.8472 ps
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - worst adjacent-tap interval error over four intervals, untrimmed, mismatch
     - at most 35 ps
     - 12.424 ps
     - tt_27C_1v20 sample 18
     - extracted line
     - met on the schematic
   * - error of the interval that the loop's static error moves, mismatch
     - at most 35 ps
     - 16.273 ps
     - tt_27C_1v20 sample 11
     - extracted line
     - met on the schematic
   * - worst adjacent-tap interval error at every corner, nominal devices
     - at most 35 ps
     - 9.1119 ps
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - worst tap duty-cycle departure from 50%, mismatch
     - at most 4 %
     - 1.0836 %
     - tt_27C_1v20 sample 6
     - extracted line
     - met on the schematic
   * - worst tap duty-cycle departure from 50% at every corner, nominal devices
     - at most 4 %
     - 0.73261 %
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - departure of d(1/Icp)/dVdiff from its mean over the central +-0.25 V
     - at most 15 %
     - 4.508 %
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - departure of the delay slope from its mean over the central +-0.25 V, every band
     - at most 15 %
     - 9.6955 %
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - random jitter added at the last tap, 10 kHz to 250 MHz, 500 MHz, estimated from .noise and sensitivities
     - at most 4 ps
     - 2.461 ps
     - ss_125C_1v14
     - model, parameters from the extracted line
     - met on the schematic
   * - reset to lock with band search, worst of 400, 500 and 560 MHz
     - at most 2 us
     - 1.6825 us
     - tt_27C_1v20
     - model, parameters from the extracted line
     - met on the schematic
   * - supply power of the locked loop at 500 MHz with every tap loaded
     - at most 7 mW
     - 3.3739 mW
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - lowest loop bandwidth over 400 to 560 MHz in the band chosen
     - at least 5 MHz
     - 6.34 MHz
     - ss_125C_1v14
     - model, parameters from the extracted line
     - met on the schematic
   * - highest loop bandwidth over 400 to 560 MHz in the band chosen
     - at most 15 MHz
     - 10.294 MHz
     - tt_27C_1v20
     - model, parameters from the extracted line
     - met on the schematic
   * - transistor loop reaches and holds lock from preset codes and a quarter-period error
     - at least 1
     - 1
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - transistor loop reaches and holds lock at every corner
     - at least 1
     - 1
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - jitter_stretch (stretch)
     - at most 2.5 ps
     - 2.461 ps
     - ss_125C_1v14
     - model, parameters from the extracted line
     - met on the schematic (stretch)
   * - spacing_stretch (stretch)
     - at most 15 ps
     - 12.424 ps
     - tt_27C_1v20 sample 18
     - extracted line
     - met on the schematic (stretch)
   * - model against transistors on settling after the phase step
     - at most 20 %
     - 34.851 %
     - ss_125C_1v14
     - extracted line
     - missed on the schematic
   * - failed cases of the self-checking bench, out-of-band reference included
     - at most 0
     - 0
     - tt_27C_1v20
     - RTL
     - met
   * - outputs unknown after reset in Icarus
     - at most 0
     - 0
     - tt_27C_1v20
     - RTL
     - met
   * - worst setup slack of the routed logic at the slow and fast corners
     - at least 0 ns
     - 0.466 ns
     - tt_27C_1v20
     - routed controller
     - met
   * - worst hold slack of the routed logic at the slow and fast corners
     - at least 0 ns
     - 0.102 ns
     - tt_27C_1v20
     - routed controller
     - met
   * - detailed-route violations of the routed logic
     - at most 0
     - 0
     - tt_27C_1v20
     - routed controller
     - met
   * - worst adjacent-tap interval error of the extracted line and bias at every corner, nominal devices
     - at most 35 ps
     - 9.1119 ps
     - ff_m40C_1v26
     - extracted line
     - met
   * - tap samples at lock read s1 low and s3 high, the controller's guard pattern
     - at least 1
     - 1
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - held mean of Vctrl+- from vcm, detector-driven pumps as load, Vdiff 0, +-0.25 and +-0.3 V
     - at most 30 mV
     - 5.339 mV
     - ff_m40C_1v26
     - schematic
     - met on the schematic
   * - difference of the common-mode loop's injection into the two sides at the held mean
     - at most 45 nA
     - 28.424 nA
     - ff_m40C_1v26
     - schematic
     - met on the schematic
   * - least \|Vds\| - vdss of pump source, cascode and sink over Vctrl 0.2 to 0.5 V, switch on
     - at least 30 mV
     - 46.372 mV
     - ss_125C_1v14
     - schematic
     - met on the schematic
   * - least \|Vds\| - vdss of every biased device of cp_half and cmfb over Vdiff +-0.30 V and at the start level, cmfb in its closed loop
     - at least 30 mV
     - 35.1 mV
     - ss_125C_1v14
     - schematic
     - met on the schematic
   * - margin_all at ss, 1.14 V and -40 C
     - at least 30 mV
     - 49.779 mV
     - ss_125C_1v14 temp=-40
     - schematic
     - met on the schematic
   * - least pump source or sink current over Vctrl 0.2 to 0.5 V, against its value at 0.35 V
     - at least 0.9
     - 0.95506
     - ff_m40C_1v26
     - schematic
     - met on the schematic
   * - DC pump source current at Vctrl+- 0.35 V, switch on
     - at least 8.5, at most 16 uA
     - 9.6778 uA
     - ss_125C_1v14
     - schematic
     - met on the schematic
   * - DC pump sink current at Vctrl+- 0.35 V, switch on
     - at least 8.5, at most 16 uA
     - 9.9726 uA
     - ss_125C_1v14
     - schematic
     - met on the schematic
   * - mean of Vctrl+- from vcm over the lock window of the transistor loop, where the pumps load it as in use
     - at least -10, at most 10 mV
     - -7.9149 mV
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - unity-gain frequency of the common-mode loop, Vdiff 0 and +-0.25 V
     - at least 2 MHz
     - 2.1634 MHz
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - phase margin of the common-mode loop, Vdiff 0 and +-0.25 V
     - at least 60 deg
     - 79.542 deg
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - frequency at which the common-mode loop gain lags 135 degrees, the lowest internal pole
     - at least 25 MHz
     - 27.74 MHz
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - time from a 1 uA, 20 ns kick out of both control nodes until the mean stays within 1 mV
     - at most 250 ns
     - 233.35 ns
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - time from a 1 uA, 20 ns kick into both control nodes until the mean stays within 1 mV
     - at most 250 ns
     - 190.35 ns
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - time from a 20 mV rise of vdd until the mean of Vctrl+-, against vcm, stays within 1 mV of its final value
     - at most 250 ns
     - 121 ns
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - time from a 20 mV fall of vdd until the mean of Vctrl+-, against vcm, stays within 1 mV of its final value
     - at most 250 ns
     - 112.5 ns
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - pump_cmfb_imbalance under mismatch, each of 20 samples, the pumps' own mismatch in their load
     - at most 45 nA
     - 72.846 nA
     - tt_27C_1v20 sample 10
     - schematic
     - missed on the schematic
   * - the controller's own lock flag at the end of the transistor loop run
     - at least 1
     - 1
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - tap4 error at which near rises, tap4 early; above the static error and jitter, inside the 40 ps row
     - at least -35, at most -15 ps
     - -29.775 ps
     - ss_125C_1v14
     - extracted line
     - met on the schematic
   * - tap4 error at which near falls, tap4 late
     - at least 15, at most 35 ps
     - 20.44 ps
     - ff_m40C_1v26
     - extracted line
     - met on the schematic
   * - tap4 error at its last edge before the controller asserts lock in the transistor loop run
     - at least -40, at most 40 ps
     - 2.2389 ps
     - tt_27C_1v20
     - extracted line
     - met on the schematic
   * - last tap's error when preset falls, about a quarter period short at 500 MHz
     - at least -600, at most -400 ps
     - -327.15 ps
     - ss_125C_1v14
     - extracted line
     - missed on the schematic
   * - whole line's delay change per mV of vdd at fixed Vdiff, in the band and at the Vdiff of lock at 500 MHz
     - at most 1 ps/mV
     - 3.8915 ps/mV
     - ss_125C_1v14
     - extracted line
     - missed on the schematic

.. performance table ends

.. loop dynamics table: generated by python3 -m gemlin.datasheet, do not edit by hand

Model bench of the CI run at commit 4262291, model with parameters from the extracted line, in the band that the search picks at each reference. The bandwidth is the -3 dB point of the phase transfer with the line bias's pole and delay, the peaking is its largest magnitude above the DC value, and a small phase step decays with the dominant time constant, that of its slowest pole.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure at 400, 500, 560 MHz
     - tt_27C_1v20
     - ss_125C_1v14
     - ff_m40C_1v26
   * - Band searched
     - 14, 8, 6
     - 3, 0, 0
     - 31, 27, 22
   * - -3 dB bandwidth (MHz)
     - 10.29, 9.57, 9.64
     - 7.01, 6.34, 7.04
     - 8.85, 9.86, 9.58
   * - Peaking of the phase transfer (dB)
     - 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00
     - 0.00, 0.00, 0.00
   * - Dominant time constant (cycles)
     - 7.8, 9.5, 10.7
     - 10.7, 13.1, 15.0
     - 5.2, 6.7, 7.4
   * - Dominant time constant (ns)
     - 19.5, 19.1, 19.1
     - 26.8, 26.3, 26.9
     - 13.0, 13.3, 13.2

.. loop dynamics table ends

5. Start-up and control
-----------------------

After reset the controller raises en with preset high and start low, which
holds Vdiff at 0 while the bias starts. It then searches band[4:0] at
Vdiff = 0 from the most significant bit, voting over 8 samples of s1 to s4
each step, and ends at the highest band whose line is shorter than the
period. The guard is applied to that band before release, so that a line
outside 0.67T to 1.33T raises cal_fail instead of releasing the loop. start
then goes high for start_count cycles, so that the preset network reaches the
start level a quarter period short of the band centre, and preset falls. The
pumps are released at once and the detector's reset on the next falling edge
of the receiver. After settle_count cycles, locked is asserted once win_hi,
win_lo and the guard have stayed clear and near high for lock_count cycles.
A window flag or a guard failure held for 4 cycles, near low held for
loss_count cycles (reset 32, about six of the loop's time constants at the
slow corner, so that a 20 mV supply step does not end lock), or ref_ok low,
clears locked and sets the sticky lost bit, and with auto_research set the
sequence starts again. A
reference outside every band raises cal_fail, and lock is then never
asserted until a restart, a disable or a reset.

The registers are given in the table below. Counts are in ref/4 cycles, and
the reset values give the normal start-up.

.. list-table::
   :header-rows: 1
   :widths: 6 16 60

   * - Addr
     - Name
     - Bits
   * - 0
     - control
     - [0] enable (reset 1), [1] restart (write 1, reads 0), [2]
       auto_research (reset 0), [3] band_override (reset 0), [4] clear_lost
       (write 1, reads 0)
   * - 1
     - band_value
     - [4:0] override band (reset 0)
   * - 2
     - bias_count
     - [7:0] bias-start cycles (reset 16)
   * - 3
     - settle_count
     - [7:0] settling cycles after release (reset 20)
   * - 4
     - lock_count
     - [7:0] clear cycles before lock (reset 32)
   * - 5
     - timeout_count
     - [9:0] cycles after release before cal_fail or a new start (reset 256)
   * - 6
     - status
     - read only: [0] locked, [1] lost (sticky), [2] cal_fail, [7:3] band,
       [11:8] state, [12] near
   * - 7
     - start_count
     - [7:0] cycles with start high before preset falls (reset 4)
   * - 8
     - loss_count
     - [7:0] cycles of near low in a row that end lock (reset 32; 0 acts as 1)

Every signal between hclk and ref/4 passes a two-flop synchroniser, and
counts and the override band should be written while the sequencer is idle,
held in reset or about to be restarted. rst_n and hrst_n should be asserted
together at power-up.

6. Jitter by source
-------------------

The table gives the random jitter that the DLL adds at tap4 against the
reference, 10 kHz to 250 MHz at 500 MHz, by source and corner. It is an
estimate: each slewing node's noise comes from .noise at its bias point, and
its effect on the edge from the impulse sensitivity measured with small
charge kicks in one transient, shaped by the sampled loop. The bias stage and
reference move every transition together, so they set most of the figure.

.. jitter table: generated by python3 -m gemlin.datasheet, do not edit by hand

Model bench of the CI run at commit 4262291, model with parameters from the extracted line.

.. list-table::
   :header-rows: 1
   :widths: 30 16 16 16

   * - Source
     - tt_27C_1v20 (ps)
     - ss_125C_1v14 (ps)
     - ff_m40C_1v26 (ps)
   * - stage thermal
     - 0.77
     - 1.15
     - 0.49
   * - stage flicker
     - 0.13
     - 0.19
     - 0.09
   * - receiver
     - 0.12
     - 0.18
     - 0.08
   * - tap buffer
     - 0.03
     - 0.06
     - 0.02
   * - bias and reference
     - 2.26
     - 2.15
     - 2.26
   * - common-mode loop
     - 0.10
     - 0.09
     - 0.12
   * - pumps
     - 0.14
     - 0.16
     - 0.15
   * - total, estimate
     - 2.40
     - 2.46
     - 2.32

.. jitter table ends

7. Layout
---------

The delay line with its bias (vcdl: vcdl_bias, four stages and the dummy
fifth, and ten band loads) is drawn as one block with the kit's device
generators. The stages sit in one row at a pitch of 53.98 um with each
stage's two band loads under it and the bias at the left, and every stage and
band load is drawn alike so that the four intervals see the same wiring. The
block measures 447.5 um by 47.5 um (21239 um2). In the CI run at commit
4262291 it passed the kit's DRC deck and LVS, which counted 192 devices
and 15 ports in the CI run at commit 17c859a on the same drawing. Its
extraction gives 10.5 fF to 11.3 fF on each starved node and 8.9 fF on each
tap (extraction of the CI run at commit 36752ac, from the same drawing). Every other analog block is
simulated from its schematic with estimated wire loads.

.. figure:: plots/vcdl_layout.png

   The drawn delay line (make layout at commit d697e38).

The controller gemlin_ctrl is taken through the kit's stock OpenROAD flow
(make flow) with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C)
standard-cell corners and a 5 % derate on every delay. The clocks are
ref_clk at 560 MHz, its divided clock clk4 (ref/4) and hclk at 140 MHz, since
no host clock frequency is specified. In the CI run at commit 4262291 the
routed block held 1345 cells in 25924 um2, 44 % of its core. Its timing and routing figures are the rows
setup_slack, hold_slack and route_violations of section 4.

8. Plots
--------

The plots below come from the CI run at commit 4262291 (bash .ci/run in a
clean clone), at tt_27C_1v20, except the layout plot, which make layout
drew at commit d697e38 from the same drawing as now.

.. figure:: plots/tuning.png

   Tuning curves of the 32 bands, line bench on the extracted line.

.. figure:: plots/lock_transient.png

   Lock transient of the transistor loop on the extracted line, with the
   controller's RTL acting through d_cosim (loop bench).

.. figure:: plots/phase_noise.png

   Phase noise added at tap4 by source, an estimate from device noise and
   sensitivities (model bench, parameters from the extracted line).

.. figure:: plots/settling.png

   Settling after the quarter-period start, the transistor loop against the
   model with parameters measured in the same run (loop bench).
