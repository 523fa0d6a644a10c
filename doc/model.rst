.. ---------------------------------------------------------------------------
.. model.rst    Datasheet section of the phase-domain model
.. ---------------------------------------------------------------------------

Gemlin loop model
=================

1. Design
---------

gemlin/model.py steps the DLL one reference cycle at a time. In each cycle
the line's delay D follows the band and the line's bias, the phase detector
compares one reference edge with one tap4 edge, and the crossed pumps put a
charge Q(e) on each control node for the tap4 error e. Vdiff then moves by
2Q/C, where C is the capacitance on each control node, and the line's bias
follows the Vdiff of bias_delay before through the pole of the bias stage,
by 1 - a of the way in each cycle with a = exp(-T/bias_tau). The delay is
taken between the values of Vdiff at the ends of past cycles. The bias
stage lags more than one pole would (vbp follows vbn through one more
mirror), so bias_tau and bias_delay are fitted to the running line's delay
after a step of Vdiff at the lock point, in the model's own cycle
(model.bias_path), rather than read from an AC run.

Q(e) is measured on the transistors along a settling trajectory and holds
the detector's gain, offset and dead zone, the pumps' switching charge and
the charge that the pumps carry from one pulse to the next. Because of that
carried charge the slope of Q near zero error depends on the pace at which
the error shrinks, and the settling trajectory shrinks it by 0.65 a cycle
there, far faster than the loop. The slope near zero is therefore measured
again as the small-signal charge gain g at the lock point, while the error
shrinks by a tenth a cycle from 20 ps. Within a few picoseconds of the
error e0 at which Q(e) balances the model's charge follows g (e - e0), and
it joins the measured curve with the weight exp(-abs(e - e0) / 10 ps). The
curve is scaled across Vdiff by the pumps' DC current from charge_vdiff and
g from small_signal_vdiff. The current falls to zero at the ends of the
pump table, where a control node nears its rail. No pulse outlasts a period.

Near lock the loop is linear, with beta = 2 g Kdl / C, where Kdl is the
line's delay gain at the lock point. Taken in the order of the model's cycle
(the pumps' charge, the step of Vdiff, the move of the bias, the next
cycle's delay), the transfer from the reference period to the line's delay,
which is tap4's phase against the reference edge that launched it, is

    H(z) = beta (1 - a) z L(z) / ((z - 1)(z - a) + beta (1 - a) z L(z))

with L(z) = z^-n ((1 - f) + f z^-1) for a bias delay of n + f cycles,
and the tap4 error follows H - 1. The loop bandwidth is the frequency at
which the magnitude of H first falls to 1/sqrt(2) of its DC value, the
peaking is the largest magnitude of H below fref/2 against its DC value,
and the dominant time constant is that of the slowest closed-loop pole,
with which a small phase step decays. Without the bias pole
(a = 0) H is the first-order loop beta z^-1 / (1 - (1 - beta) z^-1), whose
bandwidth is close to beta fref / 2 pi. With it the two closed-loop poles
move together and a small step decays with the time constant of the slower
one. The bias pole alone raises the bandwidth by 16 % to 19 % over the
first-order figure of the same beta at 500 MHz and the CI corners (model
bench at commit d0847a0, before the delay). The delay moves the -3 dB
point out faster with beta. With the pole and delay the -3 dB point and
the dominant time constant no longer follow each other as in a first-order
loop, so the bench prints both, with the peaking.

The detector is released halfway between sampling edges, so it pairs the
first reference and tap4 edges after the release. The error is then D less
a whole number of periods, within half a period of zero, and the pairing is
kept from then on. A line released between 1.5T and 2T therefore settles at
2T, as on silicon. A tap4 edge that comes a whole period late, or early,
moves the pairing by one period and gives a full-period pulse.

The sampler reads the line-node levels at the replica's sampling edge. Node
k is the receiver's output delayed by k D / 4, so at Vdiff = 0 a line of
delay D reads as follows (s1 first).

============  =======
Line delay    s1..s4
============  =======
below T/2     0000
T/2 to 2T/3   0001
2T/3 to T     0011
T to 4T/3     0110
4T/3 to 1.5T  0100
1.5T to 2T    0101
============  =======

A line that is long against the period loses its edges node by node, and
each lost node holds the level that the sampler read there on the
transistors. While tap4 has no edges the detector holds up for the whole
cycle. With preset high Vdiff relaxes with the preset network's time
constant to 0 (start low) or to the start level (start high). The window
flags rise where the window comparators trip, and ref_ok falls while the
reference is stopped, when the samples hold. near is high while tap4's edge,
wrapped into half a period of the sampling edge, lies within NEAR_WINDOW
(25 ps, the stated half-width of tap_sampler's window).

Plant can add a Gaussian timing error of a given rms to the delay that the
sampler sees, drawn once a cycle from numpy's Generator with a given seed, so
that a line near an edge of the table splits the votes. It moves s1 to s4 and
near but leaves the detector's error and the loop alone, and with no noise the
samples are those of the table.

2. Parameters
-------------

The model's Parameters hold the following figures of one corner, in SI
units. Parameters.save and Parameters.load write and read them as JSON, and
Parameters.plan gives the plan's design values for tests.

===================  ================================================================
Field                Meaning
===================  ================================================================
run                  corner, commit and command of the run that measured the set
capacitance          capacitance on each control node, loads included
pump_vdiff           Vdiff points of the pump tables
pump_up, pump_down   DC pump current on each node, shortening and lengthening
charge_error         tap4 errors of the charge curve
charge               charge on each node in one cycle at each error
charge_vdiff         Vdiff at which the charge curve holds
small_signal_gain    slope of the charge near zero error, 0.1 a cycle (A)
small_signal_vdiff   Vdiff at which small_signal_gain holds, the lock point of the
                     500 MHz band; absent in older sets, which refer it to
                     charge_vdiff
band_delay           line delay of each band at Vdiff = 0
tuning               line delay against Vdiff in the bands picked at 400, 500, 560 MHz
loss                 line delay over period from which nodes hold a static level
flag_high            Vdiff at which win_hi rises
flag_low             Vdiff below which win_lo is set
start_vdiff          Vdiff that preset holds with start high
preset_tau           time constant of the preset network
bias_tau             time constant of the line's bias against Vdiff, from the bias step
bias_delay           delay of the line's bias ahead of its pole, from the bias step
supply_sensitivity   the whole line's delay change per volt of vdd at fixed Vdiff (s/V,
                     signed), in the band and at the Vdiff of lock at 500 MHz; None
                     where the bench did not measure it (the loop bench)
===================  ================================================================

A band without its own tuning curve takes the nearest measured band's curve,
scaled to its own delay at Vdiff = 0.

Plant.supply is vdd's departure from the corner's supply, and the line's
delay follows it by supply_sensitivity, so that the logic bench can step the
supply after lock. Plant.offset is a phase error that the detector does not
see: the loop settles with tap4 that much late, which the logic bench uses
for a sustained phase error.

3. Model bench
--------------

The model bench (python3 -m gemlin.model_bench model, bench model of
signoff/gemlin.toml) measures every parameter on the analog top gemlin_dll
at the corner that signoff sets, through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST, and runs the model on them. Every run drives the top
through its pins and 50 ohm, loads each tap with a sample_load, and reaches
the control nodes, the bias nodes and the detector outputs by their
hierarchical names. The runs are listed below.

==============  ===============================================================
Run             What it gives
==============  ===============================================================
pumps           pump current each way against Vdiff (DC, detector outputs
                forced), capacitance of the control nodes and the bias pole
                at Vdiff = 0 (AC, printed for comparison), window trip
                points, bias levels against Vdiff
bands           delay of codes 0, 1, 2, 4, 8, 16 and 31 at Vdiff = 0, edges
                6 ns apart, fitted as a constant plus one weight a band bit
tuning          delay against Vdiff in the picked band at 400, 500 and 560
                MHz, with vbp and vbn forced to their DC levels, and the
                delay gain of vbn and vbp at 500 MHz
detector        Q(e) from the change of Vdiff across each cycle, free control
                nodes from the start level, line stepped through a settling
                trajectory
small signal    g, the detector's circuit with start low and Vdiff held at
                the 500 MHz band's lock point until preset falls after five
                cycles, then five cycles at lock and a step of the line's
                error to +20 ps (and in a second run -20 ps) that shrinks by
                0.1 a cycle to 1 ps; g is the least-squares slope of the
                charge over the errors within 10 ps of both runs, referred
                to the lock point
bias step       bias_tau and bias_delay: the line in the 500 MHz band with
                its bias free and Vdiff forced, 10 mV below the lock point
                for seven cycles and 10 mV above it for 18, the step placed
                at the replica's edge, where the pumps act in the loop; the
                pole and delay that make model.bias_path fit the delay of
                each cycle (least squares, with a constant and the gain)
loss            nodes that stop toggling, bands 6 to 31 at 560 MHz, preset
                high and Vdiff = 0
preset          start level and time constant of the preset network
node noise      noise current into each slewing node at its bias point
bias noise      line delay noise from the bias stage and reference
control noise   differential noise current on the control nodes, pumps idle
                and on
kicks           tap4 shift per unit charge kicked into each slewing node
supply          the line bench's supply deck (benches/line_supply.sp) in the
                500 MHz band at the Vdiff where the tuning curve spans the
                period: the whole line's delay at vdd - 20 mV and + 20 mV
                with Vctrl+- held, printed as line_supply_ps_mv
==============  ===============================================================

The band that the search picks at each reference is the slowest band whose
delay at Vdiff = 0 is not longer than the period, as the controller's search
finds it. The bench checks that the model's own search picks the same band.
The bench then prints the loop figures at 400, 500 and 560 MHz in those
bands (among them small_signal_gain_*_ua, the curve's own slope
charge_gain_*_ua for comparison, beta_*, bandwidth_*_mhz, the peaking of H
peaking_*_db and the dominant time constant dominant_tau_*_cycles and
dominant_tau_*_ns), and lock_time_us, the slowest
lock from reset over the three references, from gemlin_ctrl around the
model (gemlin.logic.lock_time).
It writes the parameter set (parameters.json) and the phase-noise plot
(phase_noise.png) in its run folder.

4. Jitter estimate
------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so jitter_ps is an estimate from device noise and simulated
sensitivities, not from any transient run. It is the random jitter that the
DLL adds at tap4 against the reference, integrated from 10 kHz to 250 MHz at
500 MHz.

Each slewing node on the path of the reference's rising edge is held at
mid-supply with the device that drives it on, as while it slews, and .noise
gives the noise current into it. Charge kicks of 2 fC into the running line
give the shift of the edge per unit charge against the kick's time, the
impulse sensitivity Gamma. White noise S adds a variance of S/2 times the
integral of Gamma squared to each edge, and slow noise adds S(f) times the
square of the integral of Gamma. Stage 2 stands for all four stages. The
bias stage and reference are taken through the line's delay gain from vbn
and vbp together, and the pumps and common-mode loop as noise current on the
control nodes. Each source is shaped by the sampled loop as listed below.

=====================  ======================================  ====================
Source                 Noise                                   Shaping at tap4
=====================  ======================================  ====================
stage thermal          white part of the stage nodes           high-pass
stage flicker          excess over white, stage nodes          high-pass
receiver               in_buf nodes                            none
tap buffer             tap4's buffer, and the replica's alike  high-pass, low-pass
bias                   vcdl_bias and ref_bias through vbn/vbp  high-pass
cmfb                   control nodes, pumps idle               low-pass
pumps                  pumps on, times their duty at lock      low-pass
=====================  ======================================  ====================

5. Results
----------

The table gives the model bench's figures at each CI corner. They come from
the model with parameters measured at that corner (the line extracted from
its layout, every other cell from its schematic), in one run of
signoff sim signoff/gemlin.toml model --corner
tt_27C_1v20,ss_125C_1v14,ff_m40C_1v26 -j 3 at commit d0847a0. The jitter
figures are estimates from device noise and sensitivities. The loop figures
are taken in the band that the search picks at each reference, and each
bandwidth is the -3 dB frequency of H(z) of section 1 with g scaled to that
band's lock point and the bias pole. g and the curve slope are given at the
lock point of the 500 MHz band.

=================================  ================  ================  ================
Figure                             tt_27C_1v20       ss_125C_1v14      ff_m40C_1v26
=================================  ================  ================  ================
Pump current each way (uA)         11.7              9.8               14.4
Loop capacitance each node (pF)    1.049             1.148             0.954
Detector gain                      1.454             1.463             1.436
Detector offset (ps)               0.44              0.43              0.47
Detector dead zone (ps)            0                 0                 0
Least detector pulse (ps)          122               175               92
Bias time constant (ns)            5.90              7.69              4.86
Preset time constant (ns)          7.07              9.09              5.55
Start level (mV)                   -299              -283              -315
win_hi trip (mV)                   269.7             256.2             283.7
win_lo trip (mV)                   -269.7            -256.2            -283.7
Bands at 400, 500, 560 MHz         14, 8, 6          3, 0, 0           31, 27, 22
Kdl at 400, 500, 560 MHz (ns/V)    1.77, 1.34, 1.20  1.66, 1.24, 1.19  1.74, 1.49, 1.31
Charge curve slope near lock (uA)  31.9              32.5              24.2
Small-signal charge gain g (uA)    25.6              20.0              23.5
Offset of the g fit (ps)           0.15              0.11              0.24
beta at 500 MHz                    0.065             0.043             0.074
Time constant at 500 MHz (cycles)  11.3              18.3              10.3
Bandwidth at 400 MHz (MHz)         6.80              4.45              6.52
Bandwidth at 500 MHz (MHz)         6.37              4.09              7.11
Bandwidth at 560 MHz (MHz)         6.41              4.47              6.95
Jitter, stage thermal (ps)         0.77              1.15              0.49
Jitter, stage flicker (ps)         0.13              0.19              0.09
Jitter, receiver (ps)              0.12              0.18              0.08
Jitter, tap buffer (ps)            0.03              0.06              0.02
Jitter, bias and reference (ps)    2.28              2.18              2.26
Jitter, common-mode loop (ps)      0.12              0.12              0.14
Jitter, pumps (ps)                 0.14              0.17              0.15
jitter_ps, estimate (ps)           2.42              2.48              2.33
lock_time_us (us)                  1.68              1.68              1.68
=================================  ================  ================  ================

The small-signal charge gain lies below the charge curve's slope near lock
at every corner, by 20 % at tt_27C_1v20 and 38 % at ss_125C_1v14. At
ss_125C_1v14 the bandwidth is 4.09 to 4.47 MHz, below the 5 MHz of
bandwidth_low by up to 0.91 MHz, and the row is open there. The first-order
figure from the curve's slope, without the bias pole, gave 5.78 to 6.29 MHz
there in the same command run before the change (commit 4481a02).

The recorded transistor settling at tt_27C_1v20
(tests/cases/loop_trace_tt_27C_1v20.csv, loop bench at commit 796591b)
shrinks by about 0.81 a cycle from 10 ps to 1 ps of error, where the
model's slower small-signal pole at that corner gives 0.915 a cycle (11.3
cycles). A small phase step after lock has not yet been run on the
transistors, so the small-signal figures are not yet checked against them.

The lock time is that of gemlin_ctrl with its default registers around the
model, taken at the first cycle after which locked stays high. The lock count
needs near, tap4 within 25 ps of the sampling edge (NEAR_WINDOW), as well as
the guard, and the model's loop brings tap4 there within the settling count
at each corner, so the lock time is still set by the counts. The two small-signal runs start beside the detector
run. With the three corners run together on three cores they ended 36 s to
78 s after it, and the bench took 1247 s to 1308 s a corner to its figures,
against 949 s to 977 s before the change (commit 4481a02, the same command,
three cores, other jobs on the machine), and 9 s to 11 s more for the lock
time. At tt_27C_1v20 alone on three cores (-j 1) they ended 5 s after the
detector run, and the bench took 524 s, against 527 s before the change.

6. Settling against the transistors
-----------------------------------

The loop bench (python3 -m gemlin.model_bench loop) measures the pumps, the
capacitance, the searched band's tuning curve, the preset network, Q(e),
g and the bias step at the corner, runs the transistor loop through
gemlin.loop.closed_loop with gemlin_ctrl acting in it, and compares the
model with it twice. From the Vdiff held at release the model runs for as
many cycles as the transistor trace, which starts at the second comparison
after release, so the model's first cycle is dropped. Each time constant of
this start comparison comes from a straight-line fit of the log of the
error's distance from its final value (the mean of the last 16 cycles),
over the cycles from the first within 80 % of the starting distance to the
first within 10 % of it. After the 20 ps period step the transistors
return to the static error held before it, and the model, started at its
own lock point, to its own. Both recoveries are fitted over the same edges,
the 80 % to 10 % window of the transistors' recovery, so that the figure
compares the trajectories and not two windows. settling_error_pct is the
worse of the two errors of the model's time constant against the
transistors', in percent of the latter. The bench prints the window's
edges and the model's constant over its own window beside them.

The bench measures every parameter before the closed loop starts, because
the run's lengths follow the corner. From those parameters the model gives
the small-signal time constant tau, the slowest pole of its closed-loop
transfer with the bias pole and delay; the start time constant, fitted as
above to its own recovery from the preset level; and the large-signal
settling, the first cycle after which that recovery's error stays within
1 ps of its final value. The start constant is about three times tau,
since the detector's charge a cycle grows far less than a large error. The
lock window starts at the largest of 6.5 start constants, that settling and
64 cycles after reference edge 118, by which preset has fallen, and the
recovery after the period step runs 5 tau and at least 24 edges. The run
prints both constants, the settling, the window's start in cycles and in
start constants, and the processor time of the closed loop; the loop bench
adds the window's start in the transistors' own start constant.

The loop bench gave the following at commit f0babfa, the three corners run
together. Each figure comes from one run of the transistor schematic and of
the model with parameters measured in the same run.

=================================  ===========  ============  ============
Figure                             tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26
=================================  ===========  ============  ============
band searched at 500 MHz           8            0             25
error at release (ps)              -447         -326          -487
model time constant (cycles)       23.0         29.9          19.3
transistor time constant (cycles)  22.6         31.0          17.6
settling_error_pct (%)             1.9          3.7           9.7
bench time (s)                     1103         1058          1096
=================================  ===========  ============  ============

doc/plots/settling.png shows both trajectories at tt_27C_1v20. The mean of
Vctrl+- stays within 7.3 mV of vcm in these runs (cm_offset_mv), but it still
moves over the last 64 edges (design notes 5.11), which the model does not
follow.

7. Limits of the model
----------------------

The model holds the mean of Vctrl+- at vcm, as the interface of the analog
top requires, and takes the pumps' droop across Vdiff from their DC current.
Its line follows Vdiff through one pole, and its tuning curves come from runs
with vbp and vbn forced to the bias stage's DC levels, which leave out their
ripple (a few picoseconds at Vdiff = 0). The band table is fitted from seven
codes timed in the second cycle after each band switch, while the floating plates of
the band capacitors still settle, so it is good to about 15 ps at
tt_27C_1v20 and 45 ps at ss_125C_1v14 (band_fit_error_ps). The picked bands
are timed on the running line. The loss rows come from 560 MHz and are used
at any reference by the ratio of line delay to period. In the jitter
estimate stage 2 stands for all four stages, the replica's tap buffer is
taken to equal tap4's, and the bias noise is taken at the line's lock point.
Near balance the charge follows one slope, g, measured at one pace and at
the lock point of the band picked at 500 MHz, so a dead zone or a bend
within about 10 ps of balance shows only through that slope. g is taken
while the error shrinks by 0.1 a cycle, not at each corner's own pace, and
the transistors' charge a cycle for one error follows the errors before it:
it falls by about a quarter for a few cycles after a step of the error and
grows as the pace slows (at ss_125C_1v14 the early side gave 10.7, 16.4
and 18.8 uA at 0.2, 0.1 and 0.05 a cycle, fitted with its own offset).
A 20 ps step reaches past the few picoseconds where the charge follows g,
into the curve of the fast descent, which is what keeps the recovery from
being steep in g: 5 % of g moves the model's fitted recovery by 3 % to 5 %
at the three corners. The
bias pole and delay of the 500 MHz band's lock point serve every band and
reference. The jitter estimate shapes each source with the first-order
loop of beta and leaves the bias pole out.
