.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Gemlin design notes
===================

Each entry is a failure met while the first-cut circuits were brought up: what
failed, why, and what was changed. Figures are from ngspice runs of the
schematic netlists at tt_27C_1v20 unless a corner is named; each entry names
the bench or run (line, bias, pump, pd and support benches, the loop run or the
behavioural loop) or the single-block deck that showed it.

1. Delay line
-------------

1.1 Weak reach of the first stage
   In a deck of the line alone, the first stage (receiving inverters 2 um /
   0.26 um) tuned its delay by only -13 % and +14 % when the bias swept Icp by
   +-27 %. Half of the delay did not scale with Icp, because the narrow
   receiving switches limited the current while the starved ramp crossed their
   threshold. The receiving inverters are now wide and short (4 um and 6 um at
   0.13 um), which keeps W*L at 0.5 um2 or more for matching and makes the
   starving devices set the current. The line then reaches -18 % to +19 % in
   band 0 and -23 % to +24 % in band 31.

1.2 Wide single-finger PMOS
   In a single-device deck, the starving PMOS (24 um in one finger) and the
   bias pair (40 um) carried far less current than their width implied. In the
   kit's model the current per width of a single-finger sg13_lv_pmos collapses
   above about 16 um (a third at 32 um, a ninth at 40 um). Every wide device is
   now split into fingers of 8 um or less with ng.

1.3 First edges after the operating point
   In the line bench the first edge through the line after a DC operating point
   was up to 50 % slower than later ones, and at short clock periods a pulse
   was lost. The floating lower plates of the switched-off band capacitors
   start at their DC level, so the first swing forward-biases the switch
   junction and loads the node with the whole capacitor. The benches time the
   second or the fourth edge after the operating point, and the line bench
   pairs each stage's edge with the first one after its input's edge rather
   than by count.

1.4 Duty error from the receiver
   In a deck of the receiver and the line, the replica tap came out at -3.1 %
   duty before any stage. The receiver's copy of the stage output buffer still
   had the first-cut sizes (2 um / 0.26 um) after the stage buffer was widened,
   so its rise and fall differed by about 60 ps. The copy now matches the stage
   buffer, and the replica sits at -0.13 %.

1.5 Reach lost to the stage's own delay
   In the line bench at tt_27C_1v20 with the new bias and the first-cut
   stage, band 0 reached 18.1 % while 1/Icp reached about 31 %. The narrow switches
   (MP1 4 um, MN1 2 um) and the first-cut receivers and buffers held a large
   part of each stage delay that does not scale with Icp. The switches,
   receivers and output buffer are now about 1.5 to 2 times wider, and band 0
   reaches 19.5 % at tt_27C_1v20 (line bench). in_buf still ends in a copy of
   the former buffer (6/4 um and 4/2 um); the spacing and duty rows hold with
   it (7.9 ps and 0.35 % at tt_27C_1v20), but the copy should follow the
   stage.

1.6 Band span after the wider switches
   The wider switches loaded band 0 more, the first band step fell to 5.4 %
   and f_low_mhz at ff_m40C_1v26 came out at 400.85 MHz, just above its limit
   (line bench). The band capacitors are 25 % larger (3.8 fF unit): f_low_mhz
   is now 361 MHz at ff_m40C_1v26, f_high_mhz 604 MHz at ss_125C_1v14 and the
   first step 8.0 % at ss_125C_1v14.

2. Square-law bias
------------------

The bias takes its tail current from ref_bias, which forces a quarter of vdd
across an rppd resistor, so the pair's normalized input Vdiff/(R I0) is a ratio
of rppd resistors times vdd. The pair's drain currents are folded to PMOS
copies that push I1 and I2 through level resistors above an NMOS base diode.
Three NMOS square-law devices, in 2 um fingers like the base diode, sum into a
PMOS diode: the main device on I1, a constant device on a fixed current, and a
second device whose gate is held down by an offset current until I1 is large.
Every overdrive is then the base diode's plus an IR drop, and all three
currents scale with the same mobility, so the shape of Icp(Vdiff) holds over
process while its magnitude follows mobility.

2.1 Slope error of 1/Icp
   In the bias bench the first cut held d(1/Icp)/dVdiff within 25 % over +-0.25
   V and reached +-27 %. A search over the degeneration, the level resistors,
   the square-law device and the constant share gave 19 % to 23 % at +-30 %
   reach. A sum of a constant and a square-law current follows 1/(1 + k Vdiff)
   only to second order; at +-30 % the third-order term alone leaves about 13
   %. The second square-law branch (2.6) brought the bias bench to 3.8 %, 3.3 %
   and 4.5 % at tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26.

2.2 Reach over corners
   In the bias bench the reach of 1/Icp is +-30 % at tt_27C_1v20 but +-21 % at
   ss_125C_1v14 and +-38 % at ff_m40C_1v26. The pair's normalized input
   Vdiff/(R I0) follows the product of mobility and resistance, because the
   constant-gm reference makes I0 proportional to 1/(mu R^2). The line's reach
   in band 0 is therefore only -9 % to +9 % at ss_125C_1v14. Fixed by the
   reference of 2.3. The bias bench now reaches +30.4 % to +32.0 % and -29.5 %
   to -32.5 % over the three corners.

2.3 Reference from a quarter of vdd
   ref_bias now copies vx = vdd/4 from an rppd divider onto R1 (31 k) through
   a matched NMOS pair, so nref and pref carry vdd/(4 R1). The support bench
   gives 10.27 uA at tt_27C_1v20, 8.61 uA at ss_125C_1v14 and 12.29 uA at
   ff_m40C_1v26, and the pump bench's Icp follows it (26.4, 31.4 and 37.8
   uA). The tail, the pumps and every other nref user therefore follow one
   rppd-referenced current.

2.4 Amplifier in the reference
   A first V-to-I reference used a PMOS-input amplifier at vx = 0.3 V driving
   the pref device. In a deck of the reference alone its output could not rise
   to the pref level at ff 125 C, 1.14 V, and src sat 58 mV above vx. An
   NMOS-input amplifier at vx = 0.6 V held 2.5 to 6 mV, but its loop, with a
   second pole near 18 MHz at the resistor node, needed a large compensation
   capacitor. The matched pair M1 and M2 replaced it: M1's source sits on vx,
   M2 copies its Vgs onto R1 at the same current, and no amplifier loop is
   left.

2.5 Slow start of the reference
   With M1's current returned into the divider, the loop through vx had a
   positive gain of about 0.6 and the current settled in 140 to 245 ns after en
   (deck of the reference with the support bench's stimulus), against 87 ns for
   the constant-gm cell. MSK now takes that current back out of vx, and a weak
   kick device (0.3 um) pulls pref down by about 10 uA so the current does not
   overshoot. The support bench gives a start-up of 41 ns (tt_27C_1v20), 55 ns
   (ss_125C_1v14) and 33 ns (ff_m40C_1v26), and ref_ramp_ok = 1 at all three.

2.6 Offset branch from NMOS copies
   In a parametrized deck of the bias, a first cut of the new stage used PMOS
   square-law devices with NMOS copies of I1 pulling through the level
   resistors. Its reach came out at 21 % where a model built from single-device
   sweeps predicted 32 %: the NMOS copies change their current by about 30 % a
   volt of drain voltage, and the offset of the second branch is a difference
   of two such currents. The pair currents are now folded once through NMOS
   copies at a steady drain voltage and pushed by PMOS copies (about 4 % a
   volt) into the level resistors, and the square-law devices are NMOS.

2.7 Square-law devices near triode
   With a quarter-scale summing diode (6 um) carrying more current than
   planned, the square-law devices' drains sat at 0.19 to 0.29 V, close to
   triode. The summing diode is now wide, and the drains sit near 0.6 V at
   tt_27C_1v20.

2.8 Thresholds of narrow fingers
   A model of the bias built from sweeps of one 8 um device overestimated the
   currents of 1.7 um and 3.5 um square-law devices, whose thresholds differ
   with width. Every square-law device and the base diode now use 2 um
   fingers, so their thresholds track one another.

2.9 Pair compliance at the start level
   In the bias bench at ss_125C_1v14 the pair device MD1 left saturation by 59
   mV at Vdiff = -0.4 V and by 3 mV at -0.3 V, because its 8 um load diode sat
   too high. MA1 and MA2 (and the copies MF1, MF2) are 16 um, and the pair
   keeps 28 mV at ss_125C_1v14 out to Vdiff = -0.4 V (bias bench). Wider loads (24 um) gave more margin but raised the line's
   slope error in band 0 at ff_m40C_1v26 to 14.0 % (line bench), so 16 um was
   kept.

2.10 Wide single-finger PMOS in a deck
   A 56 um PMOS in one finger in a test deck of the bias delivered 13 uA of its
   70 uA, as in 1.2. Every PMOS above 8 um is split into fingers.

2.11 Icp follows mobility
   Icp is 246 uA at tt_27C_1v20, 137 uA at ss_125C_1v14 and 435 uA at
   ff_m40C_1v26 (bias bench), because every square-law current scales with
   mobility and with vdd squared. The line's delay therefore spreads about
   2.5:1 over the corners against 1.6:1 with the first cut, and the bands were
   re-centred (1.6). At ss_125C_1v14 the searched band at 500 MHz is band 0,
   whose centre is near 2 ns, so the quarter-period start needs Vdiff of -0.42 V
   (line bench), beyond the window. Holding Icp to the reference current would need a current
   divider after the square-law sum; it is not built.

2.12 Settling of vbp and vbn
   After a 50 mV step of Vdiff, vbn reaches 63 % of its step in 9.5 ns and vbp
   in 10.6 ns at tt_27C_1v20 (deck of the bias with five stage loads), against
   the 1.6 ns that a pole above 100 MHz needs. The fold diodes at 2 um length
   hold most of it (6.0 ns at q1). With the fold devices at 0.5 um the chain
   fell to 3.9 ns and 5.1 ns, but the mirror gains moved and the bias bench's
   slope error rose to 12.9 % (tt_27C_1v20) and 13.9 % (ss_125C_1v14), so that
   change needs a new search of the branch values. This is open.

2.13 Reach and slope at the crossings
   The line bench holds every row at the three corners, and every band's reach
   stays within 1.10:1 over them. At the crossings the reach of band 0 runs from
   17.3 % (ss_m40C_1v14) to 22.9 % (ff_125C_1v14), 1.33:1, the slope error
   reaches 20.1 % (ss_m40C_1v14, band 31) and 18.1 % (ff_125C_1v14, band 0),
   and the duty error 4.05 % at ff_125C_1v14. The bias bench gives 15.0 % and
   11.8 % at those two crossings, so the stage adds the rest. Three attempts
   were recorded with the line bench at the three corners:

   a. The new bias with the first-cut stage: band 0 reached 18.1 % at
      tt_27C_1v20 and 16.3 % at ff_m40C_1v26, the slope error of band 0 was
      16.0 % at ff_m40C_1v26, and the start level at ss_125C_1v14 needed
      Vdiff = -0.51 V.
   b. Wider switches, receivers and buffers, and 25 % larger band capacitors:
      slope error 6.3 %, 8.6 % and 9.2 %, band 0 reach 19.7 %, 19.8 % and 18.0
      %, but the pair left saturation by 59 mV at Vdiff = -0.4 V at
      ss_125C_1v14.
   c. 16 um load diodes and a 26.1 k degeneration (the present design): slope
      error 10.4 %, 8.7 % and 8.7 %, band 0 reach 19.5 %, 19.5 % and 17.8 %,
      and the crossing figures above.

3. Reference, window and detector
---------------------------------

3.1 Comparator offset from the mirror's drain voltage
   ctrl_window's first comparator tripped 13 mV high, because its load mirror
   compared currents at unequal drain voltages. The gain stage now runs at the
   load's current density, and the offset fell to about -3 mV at every corner.

3.2 Window threshold made from the bias current
   A threshold from a current through a resistor follows 1/(mu R) and spread
   about +-30 % over corners. It now comes from an rppd divider across vdd,
   compared by a matched reference pair, and moves about +-14 mV with vdd.

3.3 Weak start-up kick
   A pull-up of 0.5 um / 10 um held the reference near 2 to 3 uA for 20 ns. At
   4 um length it starts the reference 10 to 25 ns sooner and costs 3 to 6 uA
   while running.

3.4 Detector's timing capacitor
   ref_detect first used 0.5 pF and 33 kohm and drew 36 uA. It now uses 0.25 pF
   and 60 kohm (19 uA) with a time-out of 15 to 25 ns.

3.5 Detector gain near zero skew
   The detector's local gain rose to 1.5 to 1.8 near zero skew, because each
   pulse ended through its own node and a three-stage output chain that had not
   settled for the short late pulse. One shared reset edge now ends up, dn and
   their complements, and the gain near zero is 1.14.

3.6 Runt late pulse
   One inverter drove the reset line into both halves and both output gates, so
   its edge rose slowly and cut the late pulse short. The line that ends the
   outputs now has a strong driver of its own.

3.7 Pump kick-back into the detector
   With the real pumps as its load the detector's gain near zero went from 1.13
   to 1.27, because the switch gates kick back into up and dn. Stronger output
   gates brought it back to 1.15.

3.8 Sampler deciding late
   The sampler decided 35 ps after its clock edge: its clocks were driven
   weakly and the data edges kicked them through the master pass gates. A sweep
   of all four taps together hid most of it. The clock buffers are now strong,
   the master pass gates small, and the pd bench offsets the taps so that one
   input crosses the clock edge at a time.

3.9 Sampler clock load
   The sixth tap_buf, which clocks the sampler, fell 8.9 ps ahead of the
   replica because it carried no detector-inverter load. It now carries a
   tap_dummy as the other tap buffers do, and the gap is under 1 ps.

3.10 Release clock
   The first loop netlist clocked pd_release from the replica tap, whose
   falling edge is the sampling edge itself, so the detector woke on the edge
   it was to compare. It now takes the receiver's second output, whose falling
   edge lies halfway between sampling edges.

4. Pumps and common-mode loop
-----------------------------

4.1 Sink headroom
   A sink mirrored straight from nref needed 0.23 to 0.30 V and left saturation
   at Vctrl = 0.2 V. It now mirrors a local weak-inversion diode.

4.2 Dump buffer
   A five-transistor follower left the dump node 40 to 60 mV away from the
   output and settled in tens of ns. A two-stage Miller buffer replaced it.

4.3 Preset gating
   Switching the source and sink off at their supplies kicked the mirror gates
   on release, and the first pulse lost 15 % of its charge. Preset now steers
   both currents into the dump node.

4.4 Source and sink pulse widths
   The source and sink pulses differed by about 40 ps, because the
   complementary input led by one inverter delay. The PMOS switches are now
   driven directly and the NMOS switches through one inverting gate each.

4.5 Reserved node name
   A net named gnd inside the pump was ngspice's ground and shorted a gate.
   Internal nets were renamed.

4.6 Common-mode drift at the slow corner
   In the closed loop at ss_125C_1v14 the mean of Vctrl+- fell from 0.35 V to
   0.21 V within 300 ns, because the common-mode loop (about 4.6 uS a side,
   kept small so that its injection imbalance stays under 45 nA) cannot return
   the pumps' common-mode charge. This is open; a slow integrating path beside
   the present one is the planned fix.

5. Loop
-------

5.1 Release pairing in the behavioural loop
   The behavioural loop locked in the unretimed-release case at first, because
   the release was timed from the source edge while the detector's reference
   edge trails it by 540 ps. Timed from the sampling edge, the unretimed
   release fails as the review predicted and the retimed one locks from D =
   0.75T and D = 1.25T.

5.2 Quarter-period start beyond the window
   In the searched band (band 4 at tt_27C_1v20) the line reaches only about -22
   % at Vdiff = -0.30 V, so the loop run presets Vdiff to about -0.32 V to
   start a quarter period short. At ss_125C_1v14 the preset is clipped at -0.45
   V and the line still starts only 0.13T short.

6. Benches
----------

6.1 Vectors lost between runs
   In the line bench's control block, a vector set before a transient was gone
   after it, because every analysis opens a new plot. The search state is kept
   in shell variables (set) instead.

6.2 Sweep window at a slow corner
   With Icp following mobility, band 31 at ss_125C_1v14 outlasted the sweep's
   fixed window, a measurement failed and the run was void. The sweep's clock
   period is now scaled by the searched band's measured centre.
