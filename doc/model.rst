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
follows Vdiff through the pole of the bias stage. Near lock the error
shrinks each cycle by beta = 2 (dQ/de) Kdl / C, where Kdl is the line's delay
gain at the lock point. The loop bandwidth is the -3 dB frequency of the
sampled first-order loop beta z^-1 / (1 - (1 - beta) z^-1), which is close to
beta fref / 2 pi.

Q(e) is measured on the transistors along a settling trajectory and holds
the detector's gain, offset and dead zone, the pumps' switching charge and
the charge that the pumps carry from one pulse to the next. It is scaled
across Vdiff by the pumps' DC current, which falls to zero at the ends of
the pump table, where a control node nears its rail. No pulse outlasts a
period.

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
reference is stopped, when the samples hold.

2. Parameters
-------------

The model's Parameters hold the following figures of one corner, in SI
units. Parameters.save and Parameters.load write and read them as JSON, and
Parameters.plan gives the plan's design values for tests.

==================  ================================================================
Field               Meaning
==================  ================================================================
run                 corner, commit and command of the run that measured the set
capacitance         capacitance on each control node, loads included
pump_vdiff          Vdiff points of the pump tables
pump_up, pump_down  DC pump current on each node, shortening and lengthening
charge_error        tap4 errors of the charge curve
charge              charge on each node in one cycle at each error
charge_vdiff        Vdiff at which the charge curve holds
band_delay          line delay of each band at Vdiff = 0
tuning              line delay against Vdiff in the bands picked at 400, 500, 560 MHz
loss                line delay over period from which nodes hold a static level
flag_high           Vdiff at which win_hi rises
flag_low            Vdiff below which win_lo is set
start_vdiff         Vdiff that preset holds with start high
preset_tau          time constant of the preset network
bias_tau            time constant of the line's bias against Vdiff
==================  ================================================================

A band without its own tuning curve takes the nearest measured band's curve,
scaled to its own delay at Vdiff = 0.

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
                (AC), window trip points, bias levels against Vdiff
bands           delay of codes 0, 1, 2, 4, 8, 16 and 31 at Vdiff = 0, edges
                6 ns apart, fitted as a constant plus one weight a band bit
tuning          delay against Vdiff in the picked band at 400, 500 and 560
                MHz, with vbp and vbn forced to their DC levels, and the
                delay gain of vbn and vbp at 500 MHz
detector        Q(e) from the change of Vdiff across each cycle, free control
                nodes from the start level, line stepped through a settling
                trajectory
loss            nodes that stop toggling, bands 6 to 31 at 560 MHz, preset
                high and Vdiff = 0
preset          start level and time constant of the preset network
node noise      noise current into each slewing node at its bias point
bias noise      line delay noise from the bias stage and reference
control noise   differential noise current on the control nodes, pumps idle
                and on
kicks           tap4 shift per unit charge kicked into each slewing node
==============  ===============================================================

The band that the search picks at each reference is the slowest band whose
delay at Vdiff = 0 is not longer than the period, as the controller's search
finds it. The bench checks that the model's own search picks the same band.
The bench then prints the loop figures at 400, 500 and 560 MHz in those
bands, and lock_time_us, the slowest lock from reset over the three
references, from gemlin_ctrl around the model (gemlin.logic.lock_time).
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
the model with parameters measured on the schematic at that corner, in the
run of make model-cases at commit 796591b (one run of the model bench a
corner, through signoff sim). The jitter figures are estimates from device
noise and sensitivities. The bandwidth is taken in the band that the search
picks at each reference.

===============================  ================  ================  ================
Figure                           tt_27C_1v20       ss_125C_1v14      ff_m40C_1v26
===============================  ================  ================  ================
Pump current each way (uA)       11.7              9.8               14.4
Loop capacitance each node (pF)  1.052             1.150             0.958
Detector gain                    1.454             1.463             1.437
Detector offset (ps)             0.02              0.17              0.09
Detector dead zone (ps)          0                 0                 0
Least detector pulse (ps)        122               175               92
Bias time constant (ns)          5.13              6.81              4.17
Preset time constant (ns)        7.14              9.09              5.55
Start level (mV)                 -300              -284              -315
win_hi trip (mV)                 269.6             256.2             283.7
win_lo trip (mV)                 -269.6            -256.2            -283.7
Bands at 400, 500, 560 MHz       13, 8, 5          2, 0, 0           31, 25, 20
Kdl at 400, 500, 560 MHz (ns/V)  1.75, 1.39, 1.17  1.62, 1.29, 1.22  1.75, 1.47, 1.27
dQ/de near lock (uA)             32.6              32.7              24.3
beta at 500 MHz                  0.086             0.073             0.075
Bandwidth at 400 MHz (MHz)       7.33              6.16              5.93
Bandwidth at 500 MHz (MHz)       7.19              6.05              6.17
Bandwidth at 560 MHz (MHz)       6.73              6.40              5.94
Jitter, stage thermal (ps)       0.77              1.16              0.49
Jitter, stage flicker (ps)       0.13              0.19              0.09
Jitter, receiver (ps)            0.12              0.18              0.08
Jitter, tap buffer (ps)          0.04              0.06              0.02
Jitter, bias and reference (ps)  2.41              2.19              2.33
Jitter, common-mode loop (ps)    0.13              0.12              0.14
Jitter, pumps (ps)               0.13              0.14              0.15
jitter_ps, estimate (ps)         2.54              2.50              2.39
lock_time_us (us)                1.68              1.68              1.68
===============================  ================  ================  ================

The lock time is that of gemlin_ctrl with its default registers around the
model, and is set by its counts, because the guard pattern holds from the
quarter-period start on. The bench took 402 s to 408 s a corner to its
figures, with its decks four at a time and the three corners run together,
and 10 s to 13 s more for the lock time.

6. Settling against the transistors
-----------------------------------

The loop bench (python3 -m gemlin.model_bench loop) measures the pumps, the
capacitance, the searched band's tuning curve, the preset network and Q(e)
at the corner, runs the transistor loop through gemlin.loop.closed_loop with
gemlin_ctrl acting in it, and runs the model from the Vdiff held at release
for as many cycles. The transistor trace starts at the second comparison
after release, so the model's first cycle is dropped. settling_error_pct is
the error of the model's settling time constant against the transistors', in
percent of the latter. Each time constant comes from a straight-line fit of
the log of the error's distance from its final value (the mean of the last
16 cycles), over the cycles from the first within 80 % of the starting
distance to the first within 10 % of it.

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
