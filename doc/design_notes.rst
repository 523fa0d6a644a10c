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

1.7 Bias resistors missing from the drawn line
   The first LVS of the top cell vcdl (Magic and netgen through signoff run)
   found none of the five rppd resistors, although vcdl_bias matched on its
   own. The layout script wrote vcdl_bias.gds before vcdl.gds, and Magic's
   second GDS write of the same rppd cells left out their pSD, without which
   the kit's extraction does not see a resistor. The script now writes
   the line alone, which no check needed the cells' own GDS for, and vcdl
   matches with all 192 devices.

1.8 Band capacitor under the generator's minimum
   Magic's cap_cmim generator clamps both sides to 2 um, so the 1.59 um
   capacitor of band bit 0 came out larger than the schematic's and LVS
   would have refused it. The kit's rule minimum is 1.14 um (MIM.a), and the
   layout script passes that minimum to the generator with the size.

1.9 Transistor width per finger
   The kit's MOS generator in Magic takes w for each finger, not the total
   width of the schematic. The layout script divides the schematic's w by
   its ng, and LVS of vcdl compares the totals (192 devices matched, make
   layout and signoff run at commit b401257).

1.10 Resistors without EXTBlock
   Magic writes rppd without the EXTBlock layer, and the first LVS of
   vcdl_bias found no resistor. layout/finish.py adds EXTBlock, 0.18 um
   round the resistor's poly (Rppd.d), in each resistor's own cell, which
   the layout script runs on every GDS that holds the bias.

1.11 Extracted wiring of the starved nodes
   The schematic line carried estimated wire loads of 1.5 fF on each starved
   node and 4 fF on each tap. The extraction of the drawn line (signoff
   extract at commit b401257) gives 10.5 fF to 11.3 fF on the starved nodes,
   8.9 fF on each tap and about 98 fF on vbp and vbn. A working deck on the
   schematic line, not kept in the project, moved one starved node's
   interval by about 3 ps per fF. Because every stage and band load is
   drawn alike, the four intervals see the same load, and the line bench on
   the extracted line at tt_27C_1v20 (same commit) gave a spacing error of 8.7 ps. The
   drawn line is slightly faster than the schematic all the same. Its
   extracted devices carry their drawn diffusion areas with pre_layout=0,
   where the schematic's devices take the kit's pre-layout estimate, and
   the multi-finger devices share their diffusions. At tt_27C_1v20 the bands
   span 211.6 MHz to 978.2 MHz (schematic, CI run at commit 1328536:
   205.1 MHz to 958.5 MHz) with 84.8 % overlap, and the band that the line
   bench searches at 500 MHz moved from 8 to 9. No band was moved.

1.12 Slope of band 0 at the fast corner on the drawn line
   On the extracted line the line bench (CI run at commit 36752ac) gave a
   slope error of 15.6 % at ff_m40C_1v26, against the 15 % limit and the
   9.4 % that the schematic gave there (CI run at commit 1328536). The worst
   band was band 0, the fastest. Over the central +-0.25 V its delay slope
   was 0.84 of the mean between -0.25 V and -0.125 V and 1.10 of it between
   0.125 V and 0.25 V. At tt_27C_1v20 and ss_125C_1v14 the row held (5.9 %
   and 8.8 %).

   Most of that error came from the sweep deck's time step, not from the
   line. The deck let ngspice take steps of up to 25 ps, while band 0's
   points at ff_m40C_1v26 lie only 50 to 60 ps of line delay apart and its
   buffers switch in about 20 ps. Working decks of band 0 alone, copied
   from the sweep deck with its stimulus and timing and not kept in the
   project, were run on the extraction at commit ffaed75 with a shorter
   longest step. The table gives what they measured.

   ============  ===========  ===============
   Longest step  Slope error  Delay at -0.3 V
   ============  ===========  ===============
   25 ps         15.6 %       659.5 ps
   10 ps         9.6 %        649.8 ps
   5 ps          9.4 %        647.8 ps
   2 ps          9.4 %        647.3 ps
   1 ps          9.4 %        647.2 ps
   ============  ===========  ===============

   At 25 ps every delay came out 4 to 12 ps long, by an amount that
   changed from point to point, which is enough to move a segment by 10 %
   of the mean slope. From 5 ps down the figure holds. Band 31 at the same
   corner, whose points lie 70 to 215 ps apart, moved only from 8.3 % to
   8.7 %. The schematic line gives 16.5 % with 25 ps steps and 10.3 % with
   5 ps steps, so the drawn line was never worse than the schematic.

   The 9.4 % that remains is the stage's own. 1/Icp, read from copies of
   the starving devices on vbp and vbn, stays within 4 % of a straight line
   over the same points, while band 0's delay slope is still 0.91 of the
   mean in the first segment and 1.09 in the last. With the switches MP1,
   MN1, MP2 and MN2 twice as wide the same deck gives 3.7 %, so the
   flattening comes from the minimum-length switch in series with the
   starving device at the highest current. The charge on the starved
   sources is not the cause: with their junctions removed from the
   extraction the deck gives 9.2 %. Wider switches would cost band 0 about
   a quarter of its speed, more than the margin of f_high_mhz at
   ss_125C_1v14, and the row is met without them.

   Three changes were tried, each with the same working deck at
   ff_m40C_1v26 unless a run is named:

   a. The starved sources moved to the inner diffusion strips of the
      starving devices and of MP1, with the rails on the outer strips
      (layout only), to shrink the charge stored on them between edges.
      It gave 14.1 % with 25 ps steps but 9.1 % with 2 ps steps, against
      9.4 %, and band 0 became 2 % slower. The gain was within the error of
      the step, so the layout was left as it was.
   b. The truncation tolerance of the trap method tightened from 7 to 1
      (trtol), with 25 ps steps. It gave 9.1 %, not the 9.4 % that short
      steps settle on, in 2.6 times the run time, about what 5 ps steps
      cost, so it was not used.
   c. A longest step of 5 ps in the sweep deck for the four bands that give
      the slope (0, 10, 21 and 31), at commit 783f0f7. The other bands,
      which give only range and overlap, keep 25 ps. The line bench
      (signoff sim of the line bench with --samples 0, one corner at a
      time, at that commit) gives the figures in the table.

      ========================  ===========  ============  ============
      Figure                    tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26
      ========================  ===========  ============  ============
      slope error, band 0 (%)   4.52         2.23          9.38
      slope error, band 10 (%)  4.45         5.37          6.46
      slope error, band 21 (%)  4.03         8.79          5.88
      slope error, band 31 (%)  6.02         8.73          8.73
      f_low_mhz                 211.6        118.3         374.5
      f_high_mhz                985.1        612.1         1543.6
      band_overlap_pct          84.8         83.5          84.3
      spacing_error_ps          8.70         5.72          9.13
      duty_error_pct            0.30         0.53          0.73
      ========================  ===========  ============  ============

      On a loaded machine the slowest sweep deck took 1400 s at
      ff_m40C_1v26 and 1394 s at ss_125C_1v14, and the lock deck beside it
      1570 s and 1198 s, within the bench's 30 minutes.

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
   (line bench), beyond the window. Entry 2.14 records a bias that refers Icp
   to the reference current, tried and set aside.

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

2.14 Icp referred to the reference current, set aside
   A bias was built, drawn and run in which the square-law sum sets only the
   shape of Icp(Vdiff). A quarter-scale replica of the sum at Vdiff = 0 (g1r
   held where g1 sits at Vdiff = 0, copies of MS and MC; the second branch,
   nearly off there, left out) fed a PMOS steering pair whose keep half,
   diode-connected, carried a target copied from nref, while the other half
   took the rest to vss. The main sum's copy fed a steering pair four times
   as wide on the same gates, so the line kept the same share: Icp was about
   four times the target whatever the mobility, and followed nref, which is
   vdd/(4R). The square-law devices were doubled so that the slowest corner
   kept under 0.8 of the sum, and the waste gates' level hung from vdd
   through a PMOS diode and 15 k, so that the pair's common source sat about
   0.3 V under vdd. The drawn bias passed DRC and LVS (261 um by 28.5 um, 39
   MOS and 7 rppd) once the bias generator in layout/vcdl.tcl had two fixes:
   single-finger devices whose only riser place fell under another riser
   were moved along the row, and the waste halves' vss drains, which first
   ended on a channel track with no way to the rail (LVS found them apart
   from vss), reached the rail through an NMOS source strip.

   In the bias bench Icp at Vdiff = 0 came to 237 uA, 195 uA and 310 uA
   (tt_27C_1v20 extracted, ss_125C_1v14 and ff_m40C_1v26 schematic) against
   246, 137 and 435 uA, a spread of 1.59:1 against 3.17:1, the rest being the
   reference current itself (10.1, 8.3 and 12.3 uA). The slow corner then
   picked band 3 at 500 MHz, but on the extracted line at ss_125C_1v14 (line
   and loop benches through signoff sim, no mismatch samples) every band
   reached less than before, 15.1 % (band 0) to 20.8 % (band 31), the slope
   error rose to 14.97 % against 15, release_start was -296 ps, and the loop
   still did not lock: its phase settled, but the mean of Vctrl+- moved 4.3
   mV over the 64 edges. The higher starving current at the slow corner, at
   its low mobility, runs the starving devices at about 0.4 V of overdrive,
   and the starved nodes leave their saturation before the next stage
   switches, so the line follows only about 0.65 of the bias's change in Icp
   at ss_125C_1v14 against 0.8 at the other corners (sweeps of the schematic
   line at bands 0, 10 and 31). Trials on the way, all in decks of the
   schematic bias with the line as load:

   a. vw from a small PMOS diode on vdd: with 1 um it left the keep device
      0.1 V at Vdiff = -0.3 V at ss_125C_1v14, and with 2 um the common
      source rose to 0.98 V at ss_m40C_1v14, where the copy of the sum left
      saturation and the slope error reached 18.6 %.
   b. Steering pairs of 96 um to 768 um at 0.13 um to 0.5 um: wider pairs
      gave more slope error at ss_125C_1v14 (6.1 % at 96 um, 11.6 % at 384
      um and 0.26 um), and 0.5 um gave 14.3 % at ff_m40C_1v26. The kept share
      falls from 0.59 to 0.52 across the window at ss_125C_1v14, because the
      pair runs in moderate inversion and the keep drain follows vbn.
   c. The waste halves into a diode matched to MNB: the reach at
      ff_m40C_1v26 rose to 37 % and the slope error to 10.6 %.
   d. Starving devices and the bias's output diodes twice as wide: with this
      bias the slow corner's reach rose by 1 to 2 points at the same target
      (19.4 % in band 10, 23.1 % in band 31), still under 25 %, and band 0's
      delay fell by about a fifth at every corner; with the present bias band
      0 and band 4 at ss_125C_1v14 moved by under a point.
   e. Receivers MP2 and MN2 twice as wide: band 0's reach at ss_125C_1v14
      rose from 17.5 % to 21.2 %, but its delay at tt_27C_1v20 from 1.25 ns
      to 1.78 ns.

   Referring Icp to the reference therefore moves the slow corner out of
   band 0 but costs it reach, slope margin and start, since that corner's
   stages, not its band, limit the reach. The present bias was restored; the
   slow corner needs a stage whose starved ramps stay current-limited at
   higher current before the reference can set the magnitude.

2.15 Line delay against the supply
   The line bench's supply deck holds Vdiff at the lock point and moves vdd
   by +-20 mV under the reference, the line and the receiver together. With
   the present bias the whole line's delay falls 3.80 ps/mV at tt_27C_1v20
   (deck of the extracted line of the CI run at commit b8bcfe7, band 9),
   against at most 1 ps/mV; the CI run at commit aba413f gives 3.80, 3.89
   and 3.39 ps/mV at tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26 (line
   bench, extracted line). The reference adds about 1.7 ps/mV of it: with
   ref_bias on a fixed supply the line gave about 2.2 ps/mV. With the bias of
   2.14 the figure was 2.60 ps/mV at tt_27C_1v20 and 2.76 ps/mV at
   ss_125C_1v14 (line bench on its extracted line through signoff sim). Two decks of the schematic
   line at band 8 and Vdiff = 0, tt_27C_1v20, with that bias, separate the
   parts: with the reference on a fixed 1.2 V the delay fell 1.70 ps/mV while
   Icp rose 3.8 % across the 40 mV, and with the reference on vdd 2.39 ps/mV.
   The stage's delay at a fixed starving current thus barely follows vdd: the
   starved ramps end at the next stage's threshold, which sits a threshold
   voltage and an overdrive from a rail rather than at a fraction of vdd, so
   C Vsw/I does not hold with I proportional to vdd. A starving current that
   does not follow the supply, from a supply-independent reference and a
   bias whose copies do not move with the supply (the steering pair at 0.5
   um cut the bias's own coefficient from 1.16 to 0.76, trial b of 2.14), is
   what the row needs.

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
   kept small so that its injection imbalance stays under 45 nA) could not
   return the pumps' common-mode charge. The loop is now a PI controller. The
   sense pairs are degenerated (linear to +-0.2 V a pair) and drive the
   integrator node pi directly, a 116 k resistor and 0.95 pF set the zero,
   and pi drives cascoded PMOS sources into both sides against fixed NMOS
   sinks of about 0.3 uA. The proportional gain is about 30 uS a side. Preset
   holds pi at a rest level, so the integrator does not wind up while the
   preset network fixes the mean.

4.7 Preset held only vcm
   With the controller in the loop, preset stays high through the bias start,
   and preset pulled both sides to vcm, so the quarter-period start decayed to
   Vdiff = 0 before release. A start pin now selects the preset level. A new
   cell (preset_level) holds one rppd string across the supply with taps at
   vcm and vcm +- 0.15 V, and NMOS switches connect each pump's preset switch
   to vcm (start low) or to its outer tap (start high). The start level is
   Vdiff = -vdd * 2 R2 / (R1 + R2 + R3 + R4), a resistor ratio that follows
   the supply but not the process. It is re-set by moving equal lengths from
   R1 and R4 into R2 and R3, which keeps vcm in place. The pump's 12 k preset
   resistor was dropped, so the preset settles with a time constant of about
   1.3 ns.

4.8 vcm ratio at low supply
   With vcm at 0.35 V at 1.2 V, the ratio put it at 0.333 V at 1.14 V, and
   the start level took vctrl_p to 0.18 V, below the 0.20 V where the sinks
   keep their margin. vcm is now 0.307 of the supply (0.35 V at 1.14 V,
   0.368 V at 1.2 V and 0.387 V at 1.26 V), and the start level stays -0.30 V
   at 1.2 V.

4.9 Source cascode at the top of the window
   The source's series PMOS, gate at 0 V in operation, acted as a cascode
   that left saturation above Vctrl = 0.43 V at ss_125C_1v14. The cascode now
   sits between the source and its switches with a bias (vcasp) that puts
   the source's drain 0.3 V below vdd, and the out and dump switches are
   transmission gates, so their common node follows out down to 0.2 V
   instead of resting a PMOS threshold above ground. Preset no longer gates
   the source, which is harmless because the preset switch holds the output.

4.10 Sink slope
   The weak-inversion sink changed by 10 % to 12 % over 0.2 to 0.5 V through
   DIBL, even at 2 um length (icp_ratio_min 0.89 at tt_27C_1v20). A sink
   cascode does not fit under 0.2 V at 125 C. A degenerated PMOS pair now
   takes current out of the sink's bias diode as out rises, which cancels
   the slope to first order. The pump bench gives icp_ratio_min of 0.96 at
   the three corners.

4.11 Source switch drive
   Driving the source's PMOS switches through the preset gate moved them one
   gate delay away from the sink's switches. With equal 120 ps pulses the
   crossed pumps then left a differential current of 0.6 uA at Vdiff =
   +-0.25 V, a static error of +-21 ps. The PMOS switches are driven
   directly again, as in entry 4.4, and the NMOS halves of the transmission
   gates through the one-gate logic. The same case gives +-1 ps.

4.12 Injection imbalance from the fixed sinks
   The common-mode loop's NMOS sinks differ between a side at 0.2 V and one
   at 0.5 V through DIBL. At 0.5 uA and 4 um / 32 um the imbalance reached 42
   nA at ss_125C_1v14. They are now 8 um / 64 um at about 0.3 uA, and the
   PMOS sources are cascoded. The pump bench gives 18 to 24 nA at the three
   corners.

4.13 Integrator offset and gain
   The first integrator node had the resistance of two uncascoded mirror
   outputs (about 0.4 M), and its NMOS mirror ran at 0.45 V against a diode
   at 0.2 V. The mean was then held 9 mV below vcm at Vdiff = 0 and 23 mV
   below it at Vdiff = +-0.3 V at ss_125C_1v14. The sense pairs now feed pi
   directly, and a weak-inversion V-to-I device rests pi near the reference
   diode, so both mirrors run at the same drain voltage. The error fell to
   2.3 mV.

4.14 Common-mode load against drive waveform
   A 120 ps pulse train whose complement led by one inverter made the crossed
   pumps source 0.7 uA a side, beyond the common-mode loop's sinks, while the
   detector's own pulses give -0.1 to +0.2 uA. The pump bench now takes the
   load from pd_dyn driven by loaded tap buffers with coincident edges, and
   the pulse bench drives up and dn with aligned complements. The sink
   carries about 18 % more than the source, so that the load at the
   detector's minimum pulse is a small sink at every corner, within the range
   of the cascoded sources.

4.15 Bench run time
   With the detector, its inputs and a second pump pair toggling in every
   transient, the pump bench took 15 minutes at tt_27C_1v20. The detector's
   edges now stay flat outside the run that uses them, and the current,
   static charge and preset time runs moved to a second bench (pump_pulse).
   That bench was removed once the model bench measured the pump current
   and the preset time and the line bench the pumps' offset, because no row
   used its figures.

4.16 Swept operating points at ss -40 C
   A DC sweep of the compliance probes lost the reference (node nref) at the
   second point at ss -40 C, 1.14 V. Each point of the compliance and
   held-mean measurements is now its own operating point.

4.17 Loop bandwidth above 15 MHz
   With 30 uA pumps the model bench gave a loop bandwidth of 28 to 36 MHz at
   tt_27C_1v20, 16 MHz at ss_125C_1v14 and 39 to 44 MHz at ff_m40C_1v26
   (schematic, model cases from commit 29f1171), above the 15 MHz limit at
   every corner. The pump source and sink were cut to 11 uA at 0.35 V (M1
   35 um against the 32 um diode, M6 36:32). The model bench then gave 6.56
   to 6.94 MHz at ss_125C_1v14 and 6.93 to 7.20 MHz at ff_m40C_1v26 (commit
   5912c3c), with jitter 2.48 and 2.36 ps and lock time 1.68 us. At
   tt_27C_1v20 the same commit gave 7.36 to 8.03 MHz before the bench reached
   its time limit (entry 6.4). The loop run has not been repeated.

4.18 Headroom of the source switch
   Before entry 4.9 the source's series PMOS, gate at 0 V, acted as a
   cascode, left saturation above Vctrl = 0.43 V and gave a margin of -54 mV
   at 0.5 V (ss_125C_1v14), short of the 30 mV budget. Since 4.9 the
   cascode sits between the source and its switches, and the out and dump
   switches are transmission gates, which work in triode when on. Their
   drop is not a saturation margin, and shows only as a change of current
   across the window. The pump bench's margin row covers the devices that set
   the current (source, cascode and sink, switch on, 46.4 mV at
   ss_125C_1v14), and its flatness row holds the current within 0.955 of
   its value at 0.35 V over 0.2 V to 0.5 V at every corner (CI run at commit
   36752ac), so the switches cost no more than that. The open budget item is
   closed on those two rows.

4.19 Pump current for the small-signal loop
   With the bandwidth taken from the small-signal transfer (entry 8.13),
   the pumps were raised from 35 um of source and 32 sink units to 45 um
   and 41 units, about 15 uA each way, to lift the slow corner's figure.
   The pump bench kept its rows at the three corners (signoff sim of the
   pump and cm benches at commit ccc688d), but the model bench at the same
   commit gave 15.7 to 16.8 MHz at tt_27C_1v20 and 16.2 to 17.7 MHz at
   ff_m40C_1v26, above the 15 MHz row, with 8.9 to 9.8 MHz at ss_125C_1v14.
   The small-signal charge gain rose from 25.6 uA to 42.2 uA at tt, more
   than the current, and the bias delay peaks the closed loop, so its -3 dB
   point moves out quickly with beta. The pumps went back to 35 um and 32
   units. The spread of beta over the corners (0.061 at ss_125C_1v14 in band
   0 against 0.144 at ff_m40C_1v26 in band 31, with the raised pumps) is
   the line's gain spread of the starving current, which the reference
   referred starving current is to narrow.

4.20 Saturation margin of every biased device
   The pump bench's margin row covered only the source, its cascode and the
   sink. The bench now also prints margin_all_mv, the least |Vds| - vdss of
   every biased device of cp_half and of a cmfb instance, over Vdiff
   +-0.30 V in 50 mV steps and at the start level. Two probe pairs hold both
   currents on out and both in the dump, the two states that the dump
   buffer can hold in DC, at vcm +- Vdiff/2. The cmfb instance closes the
   common-mode loop on two idle cp_half instances, with Vdiff held by a
   differential-only conductance as in the cm bench. At the start level
   preset and start are high, the conductance is off, and the probes follow
   the loop's control nodes. Switches and gates are left out, because they
   work in triode by design. Diode-connected devices are kept in, which is
   the stricter reading. The pump bench holds schematics only. The first
   measurement (signoff sim of the pump bench at commit 43c8523, old cmfb) gave the least cp_half margin of
   -53.7 mV at ss_125C_1v14, -54.3 mV at ss_m40C_1v14, -0.1 mV at
   tt_27C_1v20 and 69.1 mV at ff_m40C_1v26, all on the dump buffer's tail
   M22 at out = vcm + 0.15 V, and -36.6 mV on its output device M27 at
   out = 0.2 V at ss_125C_1v14. cmfb's least margin was 3.0 mV (M5 and
   M21, the sense tails, at Vdiff +-0.3 V) at ss_125C_1v14 and 4.1 mV at
   ss_m40C_1v14. A second row holds the figure at ss, 1.14 V and -40 C.

4.21 Dump buffer in triode at the slow corner
   The tail M22 was one pref unit (8 um / 2 um at about 8.4 uA), whose
   vdss is 0.26 V at ss_125C_1v14, and the 8 um / 1 um pair needed 0.434 V
   of Vsg at 3.9 uA. With out at 0.5 V the tail node sat at 0.93 V and left
   M22 0.21 V. M27 (two 2 um / 2 um units at 8.5 uA) had a vdss of 0.237 V
   against its 0.2 V at the low end of the window. The tail now takes four
   pbias units (32 um / 2 um, about 9.7 uA), which run at a quarter of
   pref's density, so its vdss is 0.18 V. The pair is 16 um / 0.5 um, which
   keeps the old pair's gate area and cuts Vsg by 78 mV at ss_125C_1v14.
   M27 is eight 2 um / 1 um units in weak inversion (vdss 0.158 V), and the
   mirror M25 and M26 is four 2 um / 1 um units each, at M27's density, so
   stage1 still rests at the mirror level. The pump bench then gave the
   least cp_half margin of 35.1 mV at ss_125C_1v14 (sink bias diode M12 at
   out = 0.5 V), 49.8 mV at ss_m40C_1v14 (M22 at out = 0.5 V), 94.2 mV at
   tt_27C_1v20 and 128.8 mV at ff_m40C_1v26. The pump rows did not move:
   pump_source_ua 9.6778, pump_sink_ua 9.9726, icp_ratio_min 0.96727 and
   pump_margin_mv 46.372 at ss_125C_1v14, as before the change.

4.22 Compensation of the new dump buffer
   The first fix (pair 32 um / 1 um, M27 eight or sixteen 2 um / 2 um
   units, R2 and C1 unchanged) moved the pair from moderate to weak
   inversion and put four to eight times the gate area on stage1, where it
   and the 27 k nulling resistor formed a pole near 20 MHz. A 20 mV step on
   out then rang, with 17 to 22 dB of peaking at ff -40 C and 5 to 7 dB at
   ss 125 C (a deck of cp_half alone). A grid of R2 (27, 15 and 8 k) and C1
   (300, 450 and 600 fF) with M27 at 1 um length gave no peaking only with
   the smallest R2. R2 is now 8 k (0.5 um / 15.4 um) and C1 600 fF
   (20 um / 20 um). The buffer follows a 20 mV step within 0.5 mV in 25 to
   31 ns at the four corners (21 to 31 ns before), with no peaking, against
   2.2 dB of peaking at ff -40 C before. Its DC error stays within 0.75 mV
   (0.6 mV before).

4.23 Load of the dump buffer on out
   A 32 um / 1 um pair raised the capacitance seen at out from 27 fF to 39
   to 46 fF, and the common-mode crossover fell by 1.2 % at ss_125C_1v14.
   The capacitance follows the pair's width, not its area (35 fF at
   24 um / 1 um, 38 fF at 32 um / 0.5 um, at 1 MHz and ss_125C_1v14). At
   16 um / 0.5 um it is 30 fF, about 3 fF above the old pair. With the old
   cmfb the cm bench then gave crossovers of 6.205, 4.025 and 9.134 MHz at
   tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26 (6.223, 4.029 and 9.170 MHz
   before), and the pump_cm bench cm_error_mv 1.28, 2.96 and 1.15 (2.06,
   4.24 and 1.79 before) and cmfb_imbalance_na 27.57, 22.22 and 35.24
   (27.53, 22.10 and 35.19 before). One-sided pulses of 100 and 200 ps
   give the same source charge within 0.6 % and 1.4 % (tt) to 2.3 % (ss
   125 C) more sink charge per unit of pulse width.

4.24 Pump bench run time
   The bench now solves 14 operating points of eight cp_half and one cmfb
   instead of 13 of two cp_half. Each point failed ngspice's plain Newton
   start and then converged by gmin stepping, so the deck sets noopiter,
   which gave the same figures and saved 20 to 25 % of the time. Processor
   time per run rose from 2.9, 2.6 and 2.4 s to 7.8, 9.2 and 7.8 s at
   tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26, and the cold row adds a run
   of about 10 s.

4.25 Stale device lists
   When the cmfb schematic changed, devices named in the deck's cmfb lists
   no longer existed. ngspice reported each lookup as an error and, as
   first written, the loop compared the previous device's value again.
   signoff voided that run on the error, and the deck now clears the value
   before each lookup, so a missing device never passes.

4.26 Sink bias diode at hot corners
   M12, the sink's weak-inversion bias diode, has the least margin of
   cp_half at ss_125C_1v14 (35.1 mV). At higher temperature on faster
   silicon its Vgs falls below vdss: -35.1 mV at the crossing ff_125C_1v14,
   and 0.7 mV at tt, 125 C in a trial with the old cmfb. The rows hold the
   margin at the three corners and at the slow corner's cold temperature,
   where M12 meets it. The crossing's figure is open (crossings).

4.27 Push-pull output stage of the common-mode loop
   The proportional loop of entry 5.12 pulled the mean of Vctrl+- down only
   with its fixed sinks' rest current (0.26 uA a side at ss_125C_1v14), and
   its output sources (0.5 um by 0.5 um at 0.31 uA) gave 40 nA rms of
   injection imbalance. The loop keeps its sensing (two degenerated PMOS
   pairs on 20 uA tails, now 16 um wide with 0.8 k between their sources,
   the control sides into a diode whose copy leaves the fold node) and
   drives both output devices from the fold node:

   - The error current reaches a PMOS drive diode through an NMOS device
     (M17) whose source is the fold node. The sources mirror that diode.
   - The sinks' gates sit on the fold node itself. When the mean rises the
     fold node rises, M17 carries less and the sinks more, so the sinks are
     driven as strongly as the sources. Sink current and M17 current are
     both exponential in the fold voltage, so their product is fixed (a
     translinear class AB stage), and the pull-down has no rest-current
     limit.
   - A replica stack (M12, a copy of M17, on M13, sink units) sets that
     product, so the outputs' rest current follows the replica and not the
     fold's large currents. Offsets of the 40 uA mirrors only move the held
     mean.
   - The vcm sides reach the fold node through a PMOS cascode (M29) with its
     gate at vss, which keeps their drains off the node.

   The rest current is about 0.14 uA a side at tt_27C_1v20 and 0.11 uA at
   ss_125C_1v14. The sources are not cascoded, because the cascode node's
   pole (about 16 degrees at 25 MHz at 0.1 uA) cost more than the sources'
   drain dependence (1.5 nA of imbalance across +-0.15 V). The cell draws
   102.4, 84.9 and 125.4 uA at tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26,
   against 110.9, 92.3 and 135.4 uA for the old cell, because the cascode
   bias branch is gone. Kp is about 20 to 32 uS a side at tt_27C_1v20 and
   13 to 19 uS at ss_125C_1v14. The table gives the cm bench, whose deck
   holds the extracted line, and the pump_cm bench, all schematic
   otherwise (signoff sim at every corner and crossing, working tree after
   commit 43c8523, before the last dump-buffer change).

   ====================  ===========  ============  ============  ============  ============  ================  ================
   Figure                tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26  ss_m40C_1v14  ff_125C_1v14  ss_125C_1v14_bcs  ff_m40C_1v26_wcs
   ====================  ===========  ============  ============  ============  ============  ================  ================
   crossover_mhz         3.77         2.16          6.67          3.68          2.51          2.99              4.86
   phase_margin_deg      82.9         85.1          79.4          81.1          85.4          84.1              80.7
   pole_mhz              34.9         28.3          41.5          32.2          34.1          30.9              37.4
   kick_ns               143          233           89            148           221           181               112
   kick_in_ns            106          190           58            97            171           142               78
   supply_rise_ns        70.5         121           40.5          74.5          104           85                57
   supply_fall_ns        62.5         113           34.5          62            95            78                48.5
   held_offset_mv        1.94         0.32          3.52          4.83          3.65          0.59              3.25
   cm_error_mv           3.33         3.85          5.31          8.58          8.83          4.75              4.79
   cmfb_imbalance_na     19.9         16.3          28.4          17.5          17.6          18.4              24.9
   ====================  ===========  ============  ============  ============  ============  ================  ================

   The slow corner is the tight one. Its crossover (2.16 MHz at Vdiff
   +-0.25 V) and its recovery from a kick out of both nodes (233 ns) leave
   8 % and 7 % to their rows.

   In the loop the lower Kp holds the pumps' common-mode load further from
   vcm. The loop bench in the CI run at commit 4262291 gave cm_offset of
   -4.8, -7.9 and -1.7 mV at tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26
   (-3.6 mV at worst with the old loop, CI run at commit fd49ae3), and the
   mean moved at most 0.65 mV over the lock window, against the run's 2 mV.
   The pumps' sink still carries about 18 % more than their source at the
   detector's minimum pulse (entry 4.14), a margin that the push-pull stage
   no longer needs, and evening it out is the next step for the offset.

4.28 Sinks on the fold node, not on a mirror
   The first push-pull attempts mirrored the error current into an NMOS
   diode whose copies were the sinks. The pole of that gate node is its
   current density over its gate capacitance, and the sinks need area to
   match. At 0.1 uA a side a 50 MHz pole leaves about 1 um2 of sink, whose
   mismatch alone is about 14 nA rms of imbalance (estimate from the kit's
   Avt, 3.9 mV um). A translinear cell that splits the error current
   between a PMOS and an NMOS diode in series was also set aside, because
   its stack (a PMOS and an NMOS Vgs and two saturated devices) needs about
   1.2 V at ss_m40C_1v14. With the sinks on the fold node their gate is
   driven through 1/gm of M17 at about 1.9 uA, so the sink area costs much
   less speed, and the stack fits.

4.29 Fold level against the sense copy
   With the sinks on the fold node, the fold sits at the sinks' gate
   voltage (0.23 V at ss_125C_1v14, 0.34 V at ss_m40C_1v14, 0.16 V at
   ff_125C_1v14). The 40 uA copy M16 works at that drain voltage. A sink
   denser than about 0.7 uA a square leaves the sinks less than 30 mV of
   margin at 0.2 V at ss_125C_1v14 (0.5 um by 8 um at 0.1 uA: 13 mV), and a
   sink less dense lowers the fold, which leaves M16 and the fold rest sink
   M15 without margin (1.5 um by 8 um: M15 -1 mV, M16 24 mV). The sinks are
   0.6 um by 4 um at about 0.11 uA there, and M14 and M16 run at W/L 28 in
   weak inversion, which gives 37 mV for the sinks and 53 mV for M16 at
   ss_125C_1v14 (a deck of cmfb alone at its held mean). At ff_125C_1v14
   the fold is 0.16 V, and M16 (-25 mV), M15 (-3 mV) and the cascode M29
   (-1 mV) leave saturation, with the sinks at 27 mV. The loop still meets
   its cm rows there. Closing the margin at that crossing too needs the
   sinks' gate shifted below the fold, for example by a source follower
   with a replica, which was not tried. M14 and M16 at 1 um length held the
   mean within 1 mV, and at 0.5 um the mirror's output conductance and the
   drain voltage difference between sense and fold moved it 5 mV to 9 mV.
   They are 0.8 um long as a compromise between that and the sense node's
   pole.

4.30 Loop gain of one side at a nonzero Vdiff
   The cm bench took the loop gain from the current returned to vctrl_p
   alone. At Vdiff = +-0.25 V the push-pull outputs return slightly
   different currents a side (the sinks' DIBL), and the differential mode
   that the bench's 10 uS hold conductance closes then appeared in the p
   side's current. The phase of that loop reached -135 degrees at 48 kHz
   (first push-pull sizing, tt_27C_1v20), which the bench reported as
   pole_mhz = 0.048. The bench now averages the two returned currents,
   which is the loop gain of the mean. At Vdiff = 0 the figure is
   unchanged.

4.31 Injection imbalance under mismatch
   The output stage's mismatch is set by the sources (1 um by 1 um PMOS,
   weak inversion) and the sinks (0.6 um by 4 um NMOS) at the rest
   current, and both sit on the loop's internal nodes, whose poles bound
   their area. Larger sources (1 um by 2 um) or sinks (0.7 um by 6 um) took
   the -135 degree frequency at ss_125C_1v14 from 25.4 MHz to 21.6 MHz and
   19.8 MHz, and on the final sizing sources of 1.4 um by 1.4 um took it
   from 27.5 MHz to 24.3 MHz, and long sources in moderate inversion with a
   matching drive diode to 14.9 MHz. A lower rest current (0.09 uA at
   ss_125C_1v14) lowered the crossover at Vdiff +-0.25 V to 1.81 MHz. A
   deck of cmfb alone at its held mean with the kit's mismatch models,
   seeds 1 to 20 at tt_27C_1v20, gave a largest imbalance of 41.5 nA for an
   earlier sizing and 65.3 nA for the final one (about 18 nA rms at
   Vdiff = 0).

4.32 Run time of the cm bench
   The cm bench now runs four events of 400 ns at each of Vdiff 0 and
   +-0.25 V: 1 uA for 20 ns out of both nodes, the same into both nodes,
   and a 20 mV supply step up and then down. A recovery is the time from
   the event to the last time that the mean, against vcm, is more than
   1 mV from its value at the end of the event's window. At a 0.2 ns step
   the bench took 61.5 s at tt_27C_1v20 against 24 s before. At 0.5 ns the
   figures moved by 0.3 ns or less and it took 26.3 s. The runs took
   26.5 s, 24.7 s and 25.6 s of processor time at tt_27C_1v20,
   ss_125C_1v14 and ff_m40C_1v26, against 24.2 s, 25.4 s and about 26 s
   for the old deck and cell.

4.33 Injection imbalance under mismatch, 20 samples
   The row pump_cmfb_imbalance_mismatch runs the pump_cm bench on 20
   mismatch samples at tt_27C_1v20. Before it was added, signoff sim with
   it in a trial configuration gave 20.4 nA nominal and 18.1 nA to 72.5 nA
   over the samples (sigma 12.3 nA), four over 45 nA, the largest in sample
   10, at 23.4 minutes of processor time. cm_error_mv spread from 0.8 mV to
   13.2 mV over the same samples, within its 30 mV row. The pumps' own
   mismatch moves their common-mode load by up to 330 nA there, and the
   outputs' mismatch grows with the current they return. With idle pumps
   (a deck of operating points, not kept) the same kind of run gave 19.2 nA
   to 41.7 nA, so the pump_cm bench, whose load includes the pumps'
   mismatch, stands as the row's bench. More supply current did not buy the
   margin back. Tails of 40 uA (80 uA more), half the degeneration and two
   thirds of the rest current gave a crossover of 1.92 MHz at Vdiff
   +-0.25 V and 20 mV of tail margin at ss_125C_1v14, because M16's output
   conductance, which grows with the tail current, takes half the error
   current at the fold. Two ways to take the 40 uA copy off the fold node
   (a fixed 35 uA taken at sense and at the vcm sides' node, and the copy
   routed through the vcm sides' cascode) each lowered the -135 degree
   frequency at ss_125C_1v14 to 16 MHz to 20 MHz and moved the held mean by
   15 mV to 30 mV. The row stays pending. The open step is an output stage
   whose matched devices are off the loop's internal nodes.

4.34 Fault of the sense pair
   The fault patch of the sense pair edited lines of the old schematic and
   no longer applied. It now moves M9's gate from vctrl_n to vctrl_p in the
   new schematic, and the pump_cm bench with the patched cell gave
   cm_error_mv = 100.0 at tt_27C_1v20, the bisection's limit, so
   pump_cm_error still catches it.

4.35 Margin of every cmfb device
   A deck of cmfb alone finds the held mean by bisection at Vdiff -0.30,
   -0.15, 0, 0.15 and 0.30 V and at the preset start level (-0.300 V at
   1.2 V, -0.285 V at 1.14 V, -0.315 V at 1.26 V), and prints |Vds| - vdss
   of every device. The table gives the least over those points, in mV.

   ======  ===========  ============  ============  ============  ============  ================  ================
   Device  tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26  ss_m40C_1v14  ff_125C_1v14  ss_125C_1v14_bcs  ff_m40C_1v26_wcs
   ======  ===========  ============  ============  ============  ============  ================  ================
   M25     93           37            126           107           27            35                135
   M26     93           37            133           107           27            35                135
   M16     123          53            152           230           -25           58                149
   M15     139          71            169           242           -3            78                164
   M29     73           71            68            128           -1            69                69
   M7      149          88            188           120           129           88                192
   M10     149          88            191           120           129           88                192
   M5      140          90            211           75            160           65                232
   M21     140          90            209           75            160           65                232
   M8      155          101           228           90            172           76                249
   M22     155          101           227           90            172           76                249
   M6      227          178           248           229           162           173               258
   M9      227          178           255           229           162           173               258
   M1      514          416           620           447           476           380               645
   M17     461          441           538           274           590           421               551
   M11     509          493           577           299           654           465               596
   M19     782          724           857           674           790           705               871
   M23     564          494           622           544           494           492               625
   M24     564          494           614           544           494           492               625
   ======  ===========  ============  ============  ============  ============  ================  ================

   The diode-connected devices (M2, M12, M13, M14, M18, M20) are left out
   of this table, because their Vds is their Vgs (M13 reads -29 mV and M20
   -2 mV at ff_125C_1v14). The pump bench's margin_all keeps them in.

4.36 Charge gain lost to a slow dump buffer
   With the dump buffer of entry 4.22 (R2 8 k, C1 600 fF) the loop bench's
   small-signal charge gain at ss_125C_1v14 fell from 20.4 uA to 17.6 uA
   (characterisation of the loop bench on the extracted line, both cells
   swapped one at a time on the same working tree), and the model's bandwidth at 500 MHz fell
   below the 5 MHz of bandwidth_low. Changing the buffer's devices one
   group at a time gave 20.6 uA with the new tail, 23.1 uA with the tail
   and the 0.5 um pair, and 20.9 uA with the mirror and output devices as
   well, so the compensation alone took the charge. Its closed-loop
   bandwidth at ss_125C_1v14 was 20 MHz against 26 to 34 MHz for the old
   buffer, and the dump then lags the out node through each pulse. C1 is
   back at 300 fF with R2 at 8 k. The buffer then reaches 48 MHz at
   ss_125C_1v14, 65 MHz at tt_27C_1v20, 95 MHz at ff_m40C_1v26 and 76 MHz
   at ss_m40C_1v14, with at most 1.1 dB of peaking at ss_125C_1v14 and
   1.2 dB at ff_125C_1v14 and none at the cold corners (a deck of cp_half
   alone driven by a 20 mV step and an AC source on out). The charge gain
   at ss_125C_1v14 is 22.5 uA. C1 of 450 fF gave 30 MHz, no peaking and
   19.9 uA, which leaves the slow corner's bandwidth closer to its row.
   The pump, pump_cm and cm benches hold their rows at the three corners
   with this buffer (signoff sim, same working tree).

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
   V and the line still starts only 0.13T short. Since the start pin, the run
   takes its start from the preset's start level instead. With the controller
   at tt_27C_1v20 (schematic, commit 50fc317) preset held Vdiff at -292 mV and
   the last tap edge before release came 418 ps early (0.79T), short of the
   quarter period by the reach of entry 2.2.

5.3 Time reversal in the Icarus shim
   The first loop run with the controller under d_cosim stopped on the line
   "Error: time reversal (5.3653e-08->5.365040464e-08) in Icarus Shim VPI",
   which the run's log check reads as a failure. d_cosim cannot take back a
   digital step, so when ngspice rejects an analog step after Icarus has
   advanced, the shim leaves Icarus up to one step ahead and reports it. The
   loop run now accepts such a line when Icarus leads by at most the 10 ps
   maximum step, fails on a larger lead, and prints the count and the largest
   lead (cosim_slips, cosim_slip_ps). The tt_27C_1v20 run met four, the
   largest 2.7 ps.

5.4 Bias start shorter than the analog start-up
   With a bias-start count of 4 (32 ns) the controller voted its guard while
   the line was still starting and raised cal_fail, so preset was never
   released (loop run with the controller, tt_27C_1v20, before the start pin
   and the new ref_bias). The samples read the guard pattern only 86 ns after
   en rose. With the ref_bias that sets its current from a quarter of vdd,
   they read it 51 ns after en, and vcm came within 5 mV of its final value
   after about 110 ns. The host writes a bias-start count of 8 (64 ns), so
   the guard's first vote samples the taps about 80 ns after en, and the vote
   tolerates three failed samples of eight.

5.5 Lock judged on Vdiff alone
   The first loop run reported lock on Vdiff and the static error while the
   mean of Vctrl+- was still falling. The run now also requires the mean to
   stay within 30 mV of the vcm node over the last 64 tap edges and to move
   by at most 2 mV there, as Vdiff must. With the controller and the start
   pin at tt_27C_1v20 (schematic, commit 50fc317) the phase error settled in
   75 ns and the controller locked 128 ns after release, but the mean fell
   from 0.33 V at release to 0.24 V at 500 ns, 111 mV below vcm and still
   falling, so the run does not report lock (locked = 0). The cause is the
   common-mode loop of entry 4.6.

5.6 Run length with the controller
   The plan expected about 100 reference cycles once the counts were short,
   but the controller's own steps take longer. After reset the register
   crossing takes about 4 logic cycles before bias start, the guard waits 4
   and votes 8, and start is held for its count before release. The start
   level settles with a time constant of about 7 ns (a start count of 2 left
   Vdiff at -266 mV and the line 307 ps short at tt_27C_1v20), so the start
   count is 5. With a bias-start count of 8, release falls 234 ns after reset
   at 500 MHz. Settling and the 64 edges that judge lock need about 130
   cycles more, so the run lasts 250 reference cycles (500 ns).

5.7 Cost of a cycle under d_cosim
   Over the first 150 cycles at tt_27C_1v20 a cycle cost 2.66 s with
   gemlin_ctrl under d_cosim against 2.19 s with the same timeline from PWL
   sources behind the same drivers (one core of a machine loaded with five
   other runs). Most of the difference came from ngspice itself, which cuts
   trtol from 7 to 1 in any deck with XSPICE devices. With set xtrtol=7 the
   cycle cost 2.32 s, 6 % above the PWL deck, and the tap4 errors moved by
   0.2 ps at most, so the loop run sets it. A small stand-in controller had
   added 14 % at trtol 1 before the RTL existed. KLU ran the first 40 cycles
   26 % faster but reported singular matrices at the operating point, which
   is taken with en low (nodes xdut.xdet.mid and xdut.xcore.xline.xbias.g2),
   so the run stays on the default solver. Before these changes (trtol 1,
   start count 4, 250 cycles) the closed loop took 581 s at tt_27C_1v20, 528
   s at ss_125C_1v14 and 819 s at ff_m40C_1v26, which with the 30 s band
   search came within a minute of the 15-minute bound.

5.8 Common mode at every corner
   The loop run with the controller, the start pin, xtrtol=7 and the counts
   of entries 5.4 and 5.6 was run at every corner (schematic, commit fe9a1fa
   at tt_27C_1v20 and f7d665c at ss_125C_1v14 and ff_m40C_1v26). The table
   gives its figures.

   ============================  ===========  ============  ============
   Figure                        tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26
   ============================  ===========  ============  ============
   band                          4            0             6
   release_vdiff_mv              -295.0       -277.0        -312.4
   release_error_ps              -416.9       -303.8        -594.7
   settle_ns                     74.9         122.9         68.9
   ctrl_locked                   1            1             1
   ctrl_lock_ns                  127.9        127.9         127.9
   static_error_ps               0.03         4.02          0.41
   cm_offset_mv                  -116.4       -107.2        -109.6
   cm_drift_mv                   32.8         33.3          30.3
   locked                        0            0             0
   search_seconds + run_seconds  35 + 606     37 + 656      35 + 589
   ============================  ===========  ============  ============

   The controller locked at the end of its settling and lock counts at every
   corner, and the phase error settled within 123 ns. No run reports lock,
   because the mean of Vctrl+- ends 107 mV to 116 mV below vcm and still
   falls by 30 mV to 33 mV over the last 64 edges, the common-mode fault of
   entry 4.6. An exponential fitted to the mean after release at
   ss_125C_1v14 ends 170 mV below vcm with a time constant of 290 ns, which
   on 0.9 pF is a common-mode conductance of about 3 uS against a net
   common-mode current of about 0.5 uA a side. The start is short of a quarter period at tt_27C_1v20 and
   ss_125C_1v14 because the bands' reach is short there (entry 2.2).

5.9 Common mode above vcm with the integrating common-mode loop
   With the pumps' source cascode and the integrating common-mode loop
   (loop bench through the model bench, schematic, commit 56aacf0,
   tt_27C_1v20) the line started 540 ps short at Vdiff = -304 mV, the phase
   error settled in 107 ns to a static error of 1.7 ps, and the controller
   locked 128 ns after release. The mean of Vctrl+- stayed within 14 mV of
   vcm for the first 45 ns after release. As Vdiff crossed zero it began to
   rise, and it reached 185 mV above vcm about 200 ns after release (Vctrl+
   0.58 V and Vctrl- 0.53 V, above the 0.50 V top of the planned span). It
   was still moving by 29 mV over the last 64 edges, so the run does not
   report lock. The closed loop took 694 s, and the model bench's
   characterisation before it 397 s. The loop run alone (python3 -m
   gemlin.loop, same commit) gave the same picture at the other corners, as
   the table shows.

   ============================  ============  ============
   Figure                        ss_125C_1v14  ff_m40C_1v26
   ============================  ============  ============
   band                          0             11
   release_vdiff_mv              -283.2        -321.9
   release_error_ps              -309.1        -567.4
   settle_ns                     170.9         104.9
   ctrl_locked                   1             1
   static_error_ps               0.93          0.25
   cm_offset_mv                  154.9         153.4
   cm_drift_mv                   89.8          9.8
   locked                        0             0
   search_seconds + run_seconds  49 + 709      31 + 733
   ============================  ============  ============

   At ss_125C_1v14 the phase error overshot by about 20 ps while the mean
   rose, so it settled only 171 ns after release. If it stays that slow once
   the common mode holds, the hold window of the last 64 edges will start
   before the error has settled, and the run must grow by about 20 cycles.

5.10 Common-mode loop biased too slowly after en
   With 11 uA pumps the loop bench at tt_27C_1v20 (schematic, commit
   8da6898) still ended with the mean of Vctrl+- 201 mV above vcm. A run of
   the same deck with ammeters on every block at the control nodes (a
   working copy of the deck, not kept in the project) showed
   the pumps taking 0.5 uA a side from the nodes while Vdiff slewed, and the
   common-mode loop putting 1 uA to 2 uA a side in, with its integrator
   node pi rising after the release while the mean was above vcm. The fixed
   sinks' bias (sink_bias) had reached only 45 mV 300 ns after en, and the
   reference diode of the sensing pairs was still charging as well. Both
   sat on gates of hundreds of square micrometres fed by a fraction of a
   microampere, so they took microseconds to settle, and the loop bench
   releases preset about 200 ns after en. Two more working decks, not kept
   either, ran on the schematic netlists at tt_27C_1v20. The common-mode
   loop alone, started
   from its operating point and driven with the loop run's control voltages,
   sank 0.35 uA a side as it should. A start from en (common-mode loop alone,
   control nodes held at vcm) showed the reference node at 0.18 V of its
   0.24 V at the release and 2 uA a side sourced after it.
   The fixed sinks now come from eight short diodes fed by a whole pbias unit
   (1 um by 8 um each, 2.5 uA), and the reference diode and its copy are
   4 um long, so both settle within 100 ns of en. The same start from en
   (commit 393beea) now holds the output within 0.1 uA a side for 170 ns
   after the release. With the control nodes held at vcm the integrator
   then drifts, and the output reaches 0.2 uA 370 ns after the release.

   The loop bench (schematic, commit 393beea) then gave the table below.
   The mean of Vctrl+- dipped 16 mV to 20 mV below vcm while Vdiff slewed,
   because the pump sinks gave 14 % more than the sources (13.3 uA against
   11.7 uA at tt_27C_1v20), and it was still recovering over the last 64
   edges, so no run reports lock. The sinks are now 32:32 on their diode,
   and the run is 280 cycles long.

   ============================  ===========  ============  ============
   Figure                        tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26
   ============================  ===========  ============  ============
   band                          8            0             25
   release_error_ps              -447.2       -326.0        -486.7
   settle_ns                     138.9        194.9         120.9
   static_error_ps               0.38         0.32          0.24
   cm_offset_mv                  5.1          -11.4         3.5
   cm_drift_mv                   5.7          10.4          3.7
   ctrl_locked                   1            1             1
   locked                        0            0             0
   settling_error_pct            2.4          3.2           12.2
   run_seconds                   753          744           763
   ============================  ===========  ============  ============

5.11 Slow common-mode tail
   With equal pump source and sink and a 280-cycle run, the loop bench
   (schematic, commit f0babfa) reported ctrl_locked = 1 and a static error
   under 1 ps at every corner, and the mean of Vctrl+- stayed within 7.3 mV
   of vcm over the last 64 edges. No run reports lock. At tt_27C_1v20 the
   mean still moved by 9.2 mV over those edges and at ff_m40C_1v26 by
   3.6 mV, against the 2 mV that locked allows. At ss_125C_1v14 the mean
   held within 0.7 mV, but the phase error was still settling from the
   shorter start (-326 ps) and spread over 8.6 ps, against 4 ps.

   ============================  ===========  ============  ============
   Figure                        tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26
   ============================  ===========  ============  ============
   release_error_ps              -447.0       -325.9        -486.8
   settle_ns                     154.9        210.9         138.9
   static_error_ps               0.66         0.42          0.41
   cm_offset_mv                  6.2          7.2           -2.4
   cm_drift_mv                   9.2          0.7           3.6
   ctrl_locked                   1            1             1
   locked                        0            0             0
   settling_error_pct            1.9          3.7           9.7
   run_seconds                   840          805           826
   ============================  ===========  ============  ============

   A step deck of the pumps, the common-mode loop and the preset network
   (a working deck not kept in the project, schematic netlists of commit
   f0babfa, tt_27C_1v20, detector pulses of 120 ps on both pumps, 1 uA taken from
   each node for 20 ns) showed the cause. The mean fell 17 mV, overshot to
   +14 mV about 150 ns later and was still 3 mV above vcm 430 ns after the
   kick. Halving R3 or raising it by half, C1 at a sixth to twice its area,
   and output and reference mirrors of a quarter of their gate area each
   changed the overshoot by a few millivolts and left a tail of the same
   length, or made the loop ring. The common-mode loop needs a
   redesign of its output stage, which is open. The loop run was not
   lengthened further, because the bound of 15 minutes a corner leaves no
   room for the several hundred nanoseconds that the tail needs.

5.12 Proportional common-mode loop
   The proportional-integral loop of entries 5.9 to 5.11 crossed over at
   1.1 MHz to 2.5 MHz, barely above its zero, with 37 to 40 degrees of
   margin, so its tail outlasted the lock window at every corner. cmfb is
   now proportional. Two PMOS pairs on 20 uA tails with 4.4 k between their
   sources compare each control node with vcm. The control sides enter a
   diode whose copy takes their current out of the fold node, where the vcm
   sides enter, so the error current is folded by an NMOS cascode into a
   small PMOS drive diode. Two cascoded thirds of that diode's current feed
   the nodes against fixed long sinks of the same rest current, 0.31 uA.
   The outputs have pins of their own, which dll_core ties to the sensed
   nodes, so the cm bench can take the loop gain from the returned current.
   The first sizing (10 uA tails, 12 k) gave 2.6 MHz at ss_125C_1v14 and
   left the mean moving over the lock window (entry 5.13), so the tails and
   pairs were doubled and the degeneration cut. The cm bench gave the
   figures below (signoff sim of the cm and pump benches at commit
   b154c27, and of the cm bench through benches/crossings.toml at the
   crossings, same netlists).

   ====================  ===========  ============  ============  ============  ============  ================  ================
   Figure                tt_27C_1v20  ss_125C_1v14  ff_m40C_1v26  ss_m40C_1v14  ff_125C_1v14  ss_125C_1v14_bcs  ff_m40C_1v26_wcs
   ====================  ===========  ============  ============  ============  ============  ================  ================
   crossover_mhz         6.22         4.03          9.17          5.72          5.87          5.54              6.67
   phase_margin_deg      81.2         82.5          79.8          81.8          80.8          80.9              81.6
   pole_mhz              37.1         28.5          47.0          38.0          32.9          31.5              42.4
   kick_ns               75           111           56            80            83            87                70
   ====================  ===========  ============  ============  ============  ============  ================  ================

   The small output mirrors match less well than the 8 um2 devices they
   replace. An operating point of cmfb alone with its pins held at vcm +-25
   mV, the kit's mismatch models and seeds 1 to 20 (a working deck not kept,
   commit b03d277) gave an injection imbalance of 40 nA rms and 88 nA at
   worst, against 9 nA rms for the old loop, which the line bench's
   offsets deck carries into ref_interval_error as up to about 7 ps. The
   loop draws about 110 uA more than before, about 0.13 mW. The pump
   bench's rows held (cm_error 4.2 mV at ss_125C_1v14, imbalance 35.2 nA
   at ff_m40C_1v26, margin 46.4 mV, flatness 0.955).

5.13 Common-mode load of the pumps at lock
   With the first sizing of entry 5.12 the loop locked at ff_m40C_1v26 but
   not at tt_27C_1v20 or ss_125C_1v14, where the mean of Vctrl+- still
   moved 3.3 mV and 3.2 mV over the last 64 edges (loop bench at commit
   4481a02, the 280-cycle run). Ammeters on the pump and common-mode loop
   outputs in a working copy of dll_core (not kept, tt_27C_1v20, same
   commit) showed why. While the line slews the pumps give the nodes up to
   170 nA of common-mode current, and at lock they take 154 nA from each
   node, about 0.31 fC a cycle of switching charge that the long and short
   pulses leave behind. The loop follows that change with its own time
   constant of about 45 ns, so the mean was still 0.7 mV to 2 mV a 16-edge
   group from its final value when the window began. The pump bench, whose
   outputs are held by sources while the detector sees coincident edges,
   gives only 4 nA to 8 nA there, and its cause was not found. The
   common-mode offset is therefore judged in the loop run (cm_offset, the
   mean over the lock window within 10 mV of vcm), not on the pump bench.
   With the doubled pairs the mean moved 0.94 mV at tt_27C_1v20 and
   0.01 mV at ff_m40C_1v26 over the window, and both corners locked (loop
   bench at commit b154c27 with the model of model-ss merged, three corners
   side by side).

5.14 Loop run with a reference step
   A DLL compares each tap4 edge with the next reference edge, so a single
   period lengthened by 20 ps gives the detector one cycle of -20 ps and
   leaves a recovery that starts at beta times 20 ps, about 1.5 ps, too
   small to time. From edge 280 on every reference period is 20 ps longer,
   which the line must take up as a 20 ps step of tap4 error. The lock
   figures (locked, static error, spacing, power, the common mode) come from
   the 64 edges before the step, and the recovery after it is compared with
   the model (settling_step_error_pct). The transistors' recovery returns
   to the static error held before the step. The run is 310 cycles against
   280 before, because the lock window cannot start earlier at
   ss_125C_1v14. Three runs side by side took 1077 s to 1109 s a corner
   (commit b154c27), against 1052 s to 1072 s for the 280-cycle run of
   commit 4481a02 under a similar load, so the closed loop got about 3 %
   longer. KLU, tried to win the time back, ended the run at tt_27C_1v20
   with a singular-matrix warning at the detector (commit b154c27) and is
   not used. At ss_125C_1v14 the recovery, in band 0, is still 25 % of the
   step from its final value at the end of the run, so settling_step_error_pct
   and settling_error_pct are not printed there.

5.15 vmax warnings of the rppd model
   The tt_27C_1v20 loop run of commit c9eda73 printed 144 vmax warnings of
   r3_cmc. All of them come before the initial transient solution, on every
   rppd of the deck (four to eight each, xcpp.xr2 and xcpn.xr2 among them),
   while dynamic gmin stepping tries node voltages far outside the supply.
   None comes during the transient, and the operating point that the run
   starts from has every node within the supply, so they are harmless.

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

6.3 Line sweep beside the offsets circuits
   The nominal line bench at tt_27C_1v20 (schematic, commit 5912c3c) did not
   finish within its 30-minute limit. It had run 69 of its transients. The
   range and slope sweep runs 112 transients, and each took about 20 s with
   the detector, pumps, common-mode loop and preset network of the offsets
   section in the deck, against about 13 s without them.

   The line bench is now a command bench (gemlin.line_bench). The lock deck
   keeps the band search, the lock point, the start level and the offsets
   section. The sweep runs in four decks without the offsets circuits, each
   with every fourth band, and each searches the band and measures the centre
   again for its own clock pace. All five decks start together, one ngspice
   thread each, and a mismatch sample runs the lock deck alone. The driver
   fails a run whose sweep decks find another band than the lock deck, or a
   centre more than 0.5 ps away.

   At tt_27C_1v20 (schematic, nominal devices) the bench took 349 s and
   375 s in two runs. The sweep decks ended after 150 s to 190 s, so the lock
   deck sets the time. A mismatch sample, with the lock deck alone, took
   219 s and 235 s. Every figure of the lock deck and of the lock point
   came out as before. For comparison the old deck was run with the sweep cut
   to bands 0, 1 and 31. Their delays moved by up to 2.5 ps (0.18 %), which
   moved slope_error_pct of band 0 from 7.19 % to 6.33 %, first_step_pct from
   6.89 % to 7.07 % and f_high_mhz from 959.2 MHz to 958.5 MHz. The cause is
   the time grid, not a load: the idle pulse sources of the offsets section
   set time points, and with only those sources added to a sweep deck,
   bands 0 and 31 matched the old deck within 0.15 ps. The sweep's 25 ps
   step is the limit here. At a 5 ps maximum step band 0 ran 5 ps to 7 ps
   shorter and its slope error was 5.97 %.

6.4 Model characterisation run in sequence
   The model bench at tt_27C_1v20 (schematic, commit 5912c3c) reached its
   20-minute limit in the impulse-sensitivity run. Its decks run one after
   another, and the tuning curves (about 110 s each), the detector (211 s),
   the band table (125 s) and the edge-loss run (108 s) took about 1100 s
   before it. The decks that need nothing of each other now run side by
   side, four at a time and one ngspice thread each, and each deck's run
   time goes to run_times.txt in the run folder. The model bench at
   tt_27C_1v20 (schematic, commit 8da6898) then took 360 s to its figures,
   with the band table (65 s), the detector (96 s) and the kicks (122 s) on
   its critical path, and the loop bench's characterisation took 289 s.

6.5 No lock around a faulty model
   In the CI run at commit e54de8e the planted fault fault_pump_mirror_ratio
   cut the pumps to about 1.2 uA, and the model bench gave bandwidths of
   0.12 to 0.25 MHz. At ss_125C_1v14 the controller then never locked around
   the model, the bench stopped with an error before it ended, and signoff
   counted the row as not run rather than failed, so the fault was reported
   as not caught. A controller that never locks is now a result: the bench
   says so, prints no lock time and ends normally, while a logic run that
   cannot run at all still fails the bench.

6.6 CI past its time bound
   The CI run at commit 36752ac took 3989 s on 8 cores, over the 45 minutes
   that CI must stay under. Its processes used 450 minutes of CPU, so the
   machine was full for the whole run. The line bench held most of it. Each
   of the 20 mismatch samples ran the lock deck for 350 s to 500 s under
   that load, the nominal lock deck took 1340 s to 1355 s a corner, and the
   drawn line's own sign-off ran the same lock deck again at every corner and
   under its planted fault. The offsets circuits sat in the lock deck through
   every transient, although only two of its runs use them, and they slow a
   transient by about half (6.3). The lock point's secant always made five
   passes.

   The offsets now run in a deck of their own (benches/line_offsets.sp),
   after the lock deck and held at the Vdiff that the lock deck found. Both
   secants stop once the line is within 0.05 ps of its goal. The drawn
   line's configuration skips the start level and the offsets, which no row
   of it reads. The loop bench starts the closed loop as soon as the band is
   searched, beside the tuning and detector runs that the settling
   comparison needs.

   Without the line beside them, three of the 20 samples started the
   offsets deck's operating point with a singular matrix at the inner node
   of a pump's compensation resistor, which carries no DC current. ngspice
   recovered by gmin stepping, but the bench treats the warning as a failed
   run. A 1 Tohm shunt on every node of that deck avoids it, and moved the
   offsets of sample 8 by less than 0.001 ps.

   The offsets deck draws its own mismatch under the sample's seed, so its
   detector, pumps and common-mode loop are another draw than those of the
   old single deck. They share no device with the line apart from the
   reference bias, whose error scales the pump current and the slope of that
   current against skew alike and so cancels in the offset in time. At
   tt_27C_1v20 (signoff sim of the line bench on the extracted line, on the
   tree of commit db7a2e3 before the shunt went in) the nominal figures came
   out as before within 0.01 ps (spacing 8.697 ps, offsets -0.183 ps in
   all). Of the 17 samples that ran, the worst spacing error was 14.64 ps
   (sample 18, 14.66 ps before) and the worst reference interval error
   22.70 ps (sample 11). The lock deck took 201 s alone at tt_27C_1v20, and
   148 s at ff_m40C_1v26 in the drawn line's lock mode.

   A CI run at commit db7a2e3, on a machine that also ran the crossing corners
   and other line benches (load about 30 on 8 cores), lost the loop bench at
   every corner. Its characterisation took 52 minutes, and the loop deck then
   reached the 1800 s that the bench driver allowed any one ngspice run. That
   limit in seconds only measured the machine's load. It was removed, and a
   run that hangs is now stopped by the bench's own bound in the sign-off
   configuration. The line benches, the drawn line's sign-off (SIGNOFF PASS,
   its planted fault caught) and the bias bench ran to their figures in that
   run.

   The next CI run, at commit d697e38 on a machine with nothing else running,
   passed in 4013 s, still over the bound. Its processes used 423 minutes of
   CPU, against 450 before, although the line sweep now takes 5 ps steps in
   the four bands that give the slope (1.12). The DLL's rows took 2861 s and
   its planted faults 1141 s after them, most of it the model bench run again
   at every corner under fault_pump_mirror_ratio. The loop bench took 2440 s
   to 2470 s a corner, 1814 s to 1827 s of it the closed loop, and the
   nominal line bench's sweep decks up to 1469 s. The lock deck took 509 s to
   520 s a corner in the drawn line's sign-off, against 1340 s before. The
   bound is not met. Cutting it further needs less simulated time in the
   loop run, the line sweep and the model bench, none of which has been
   tried.

6.7 CI time, second round
   The project's CI run of commit d3a03eb failed after 3674 s: the nominal
   line bench at ss_125C_1v14 had not finished within its 30 minutes, so six
   rows got no value there. The loop bench, the line sweep and the model
   bench, run again under every corner of fault_pump_mirror_ratio, held the
   time (6.6).

   Line bench. Each of the four sweep decks searched the band and measured
   the centre again for its clock pace, about 75 s of simulated work each. A
   search deck (benches/line_search.sp) now runs first and once a corner, and
   the lock deck and the sweep decks get its band, centre and mismatch flag
   in place of their own search; the lock deck's secant starts from the
   centre as its first point, which gives the same sequence of points as
   before. The sweep times the third edge after the operating point instead
   of the fourth, and the bands that give the slope take steps of 10 ps
   instead of 5 ps. Band 0 was swept alone in a copy of the sweep deck, by
   hand, on the extracted line of the loop bench's run folder at commit
   d3a03eb, at tt_27C_1v20 and ff_m40C_1v26: the third edge read 0.02 ps to
   0.5 ps longer than the fourth, the fourth within 0.06 ps of the fifth;
   with 10 ps steps the delays read 0.6 ps to 2.0 ps longer than with 5 ps,
   and over the seven points of band 0 the slope error moved from 13.62 % to
   13.60 % (tt) and from 21.55 % to 21.99 % (ff), taken over the whole
   window of +-0.30 V. Band 31 at tt_27C_1v20 read up to 4.0 ps shorter at
   the third edge than at the fourth (+0.3 V, 0.1 % of its delay) and band
   21 at ff_m40C_1v26 within 0.1 ps. The line bench at ss_125C_1v14 on the
   extracted line (signoff sim on the tree of commit 34d647e, before its
   comments were final) gave range_high 612.36 MHz (612.09 MHz in the CI run at commit
   d697e38), band_overlap 82.49 % (83.48 %), slope_line 8.62 % (band 31),
   spacing 5.72 ps and duty 0.53 %. Its search deck took 253 s, the lock deck
   698 s and the sweep decks 1034 s to 1317 s, with the 20 mismatch samples,
   the loop bench and the model bench running beside it (load about 14 on 8
   cores).

   A search at an 8 ns period and 18 ns runs, instead of 16 ns and 30 ns,
   was tried and dropped: at tt_27C_1v20 band 9 read 2001.6 ps against
   1985.9 ps, since the floating plates had half the time to settle, and the
   search would have fallen to band 8.

   Loop bench. Its band search ran five trials of the whole top one after
   another, each eight cycles long, before the closed loop could start. In
   the loop bench at tt_27C_1v20 (signoff sim at commit d3a03eb) the fifth
   cycle read within 0.7 ps of the eighth in all five trials, against 65 ps
   to 100 ps between neighbouring bands, so five cycles are timed now. The
   search decides two bits a round: the trial of the first bit runs beside
   both trials that the second may need, which takes three rounds and seven
   trials instead of five trials in sequence, and gives the same band (a
   test checks it against the sequence on made-up delays).

   A closed loop with a 20 ps maximum step instead of 10 ps was tried on a
   copy of the tree at commit d3a03eb (loop bench at tt_27C_1v20 on the
   extracted line, signoff sim) and dropped. The static error moved from 1.85 ps to 1.84 ps, but
   the common mode's drift over the last 64 edges fell from 3.74 mV to
   2.12 mV, its offset from -10.2 mV to -8.2 mV, the settling time rose
   from 164.9 ns to 176.9 ns and the release error moved by 4.1 ps. The
   drift is the figure that keeps lock_typical open, so a step that moves
   it by 1.6 mV cannot judge it. Whether 10 ps is itself close enough to
   converged for the common mode has not been run. The closed loop took
   2698 s at 10 ps and 1494 s at 20 ps, under different loads. Saving only
   the written vectors (.save) was tried on one search trial: 84.6 s against
   85.6 s and the same file, so it was not kept.

   Model bench. The detector waits for the tuning curve at 500 MHz. At
   tt_27C_1v20 (signoff sim at commit d3a03eb) the band table's pick there
   (band 9) ran too long and band 8 was measured after it, 204 s and 175 s
   in sequence on the bench's critical path of about 1460 s, with the
   detector (347 s) and the kicks (504 s) after them. The band below the
   pick now starts beside it, and its curve is used only when the sequence
   asks for it. The kicks stay in one transient, as the plan asks.

   The benches are listed longest first in the sign-off configuration. The
   line bench's bound there is now 60 minutes and the loop bench's 90. A CI
   run of commit 34d647e (bounds of 45 and 60 minutes), started on a quiet
   machine, ran the line benches, the loop benches and the mismatch samples
   at once at a load of about 25 on 8 cores. The nominal line bench took
   2008 s, 2436 s and 2138 s (tt, ss, ff), a mismatch sample 287 s to
   1013 s, and the loop bench's characterisation about 7 minutes before
   its closed loop started. The closed loops had not ended when the loop
   bench reached its 60-minute bound at every corner, so that run loses the
   loop rows; in the CI run at commit d697e38 the closed loop took 1814 s to
   1827 s. The model bench started only after the line samples, about 50
   minutes into the run. Which of the changes made the closed loop slower
   under this load (more ngspice threads at once early in the run, from the
   loop search's rounds and the line's sweep decks starting together) has
   not been run apart. The bounds only stop a hung run,
   so they were raised rather than let the machine's load decide a row. CI
   is still well over 45 minutes: the closed loop of the loop bench, one
   ngspice thread of 280 cycles at a 10 ps step, is the longest single run,
   and the next cut has to come from it.

6.8 Merged fingers of the drawn line
   Magic extracts every finger of a multi-finger device as a device of its
   own, 320 transistors in the drawn line against 137 in the schematic, and
   a time point of the whole top cost 41 ms to 46 ms. make layout now runs
   signoff extract on the drawn line (layout/extract.toml, which names no
   netlist of its own) and gemlin/merge.py folds the fingers that share
   their nets, model, width and length into one instance with m set to
   their count and their mean diffusion areas and perimeters. Both sign-off
   configurations name that netlist as the drawn line's extraction, so LVS
   still matches it against the schematic and its capacitance is Magic's.

   The first merge folded the fingers into one wider device with ng
   fingers. The kit passes ng to the model as its finger count, and band 0
   then read 10 ps faster at -0.3 V at tt_27C_1v20 (1006.0 ps against
   1016.5 ps, sweep deck of band 0 run by hand on the line bench's include
   files), which moved range_high from 983.7 MHz to 994.0 MHz. With m the
   same deck gave the unmerged delays at all seven points to the printed
   digit (1016.53 ps at -0.3 V, 1499.33 ps at +0.3 V) in 44.6 s against
   89.0 s of processor time. In the line bench at tt_27C_1v20 (signoff sim
   with 20 mismatch samples) the nominal run took 798 s of processor time
   against 1410 s, and the samples 2024 s against 3609 s. The nominal rows
   came out the same to the printed digit (spacing 8.6964 ps, range_high
   983.739 MHz, slope 5.889 %), except band_overlap, 84.667 % against
   84.802 %.

   The kit draws delvto and factuo with the device's whole area, m
   included, but dw and dl once an instance, so the m fingers of a merged
   device share one draw of dw and dl where each finger had its own. The 20
   mismatch samples were run once on each netlist (line bench at
   tt_27C_1v20, signoff sim, fixed seeds). The table gives the worst sample
   and the mean of the 20 for each row on both.

   .. list-table::
      :header-rows: 1

      * - Row
        - Fingers apart, worst
        - Merged, worst
        - Mean, apart and merged
      * - spacing_error
        - 14.64 ps (sample 18)
        - 12.42 ps (sample 18)
        - 9.94 ps, 8.42 ps
      * - ref_interval_error
        - 19.59 ps (sample 11)
        - 18.07 ps (sample 4)
        - 10.64 ps, 8.82 ps
      * - duty_error
        - 1.60 % (sample 1)
        - 1.08 % (sample 6)
        - 0.60 %, 0.51 %

   The merged netlist draws fewer random numbers, so a sample's seed gives
   other devices other values, and the two columns are different draws of
   the same spread. Sharing dw and dl between fingers should widen the
   spread, not narrow it, and the means differ by about two of their
   standard errors (0.67 ps for the spacing), so the 20 samples do not tell
   the two netlists apart. Each row keeps its margin on both.

   Against the CI run at commit 29018f5, on the netlist with the fingers
   apart, the CI run at commit 17c859a moved these worst figures:
   band_overlap 82.488 % to 82.477 % (ss_125C_1v14), spacing_error
   14.64 ps to 12.42 ps, ref_interval_error 19.59 ps to 18.07 ps,
   duty_error 1.598 % to 1.084 % (the mismatch samples, above), power
   3.3811 mW to 3.3812 mW and cm_offset -3.5703 mV to -3.5715 mV
   (tt_27C_1v20). static_error moved from 1.961 ps to 1.753 ps at
   tt_27C_1v20, whose window now starts later (6.9). The pump rows moved in
   their fourth digit with the split decks (6.11): pump_cm_error 4.230 mV
   to 4.242 mV, pump_cmfb_imbalance 35.183 nA to 35.191 nA. Every other
   row of the DLL and the drawn line gave the same worst figure.

6.9 Loop run lengths from the corner's time constant
   The loop run lasted 310 cycles at every corner, with the lock window 99
   cycles after release. At ss_125C_1v14 (band 0, loop bench on the
   extracted line, signoff sim before this change) the phase came within
   1 ps of its final value about 120 cycles after release, and the mean of
   Vctrl+- then kept following the pumps' load as Vdiff settled: it moved
   from +0.8 mV to -3.0 mV between cycles 80 and 160, by about 0.7 times a
   step every 8 cycles. Over the window it moved 2.58 mV against the 2 mV
   that lock allows, so the run reported no lock, while the controller's own
   flag rose 256 ns after release with tap4 0.2 ps from its edge.

   The loop bench now measures its parameters first and runs the closed
   loop after them. From those parameters the model gives two time
   constants: tau, the small-signal one (the slowest closed-loop pole, with
   the bias pole and delay), and start tau, the one fitted to its own
   recovery from the start level, as the start comparison fits the
   transistors'. It also gives the large-signal settling, the first cycle
   after which its error from the start level stays within 1 ps of its
   final value. The lock window starts at the largest of 6.5 start tau,
   that settling and 64 cycles, counted from edge 118, by which preset has
   fallen (at 233.8 ns, between edges 116 and 117, at every corner of the
   runs so far); the run fails if preset falls later. The recovery after
   the period step runs 6 tau and at least 24 edges. The run prints both
   constants, the settling, the window's start in cycles and in start tau,
   and the closed loop's processor time; the loop bench adds the window's
   start in the transistors' own start constant.

   The first form of this change started the window at 12 small-signal
   tau. In the CI run at commit f3689d6 that locked every corner, but at
   tt_27C_1v20 the window began 92 cycles after release, 3.9 of the
   transistors' start constants (23.9 cycles), and the mean of Vctrl+-
   moved 1.75 mV over it against the 2 mV that lock allows, while Vdiff
   still crept down by about 1 mV after the phase had settled. The start
   constant is about three times tau at every corner (23.0 against 7.5
   cycles at tt_27C_1v20, 30.4 against 11.4 at ss_125C_1v14, 17.1 against
   5.9 at ff_m40C_1v26, CI run at commit 93b8f9e), because the detector's
   charge a cycle grows far less than the error (0.31 fC at -9 ps, 2.9 fC
   at -440 ps at ss_125C_1v14 in the run at commit f3689d6). Started at 6
   start tau (CI run at commit 93b8f9e), the
   window held the mean within 0.026 mV, 0.055 mV and 0.005 mV (tt, ss,
   ff), but the transistors' start constant was up to 1.056 times the
   model's, so the window began 5.89, 5.82 and 6.20 of the transistors'
   constants after release. The window now starts at 6.5 start tau.

   The cycles before release were not cut. The bias-start count of 8 puts
   the guard's first vote about 96 ns after en, and at ss_125C_1v14 the
   samples read all low 66 ns after en and the guard pattern 86 ns after it
   (the run above). The start count of 5 holds the start level for 5.7 of
   its 7 ns time constants, and the guard's wait and eight votes are the
   controller's own.

   In the CI run at commit 17c859a (loop bench on the extracted line, the
   model's constants from parameters measured in the same run) every corner
   locked. The table gives the run's lengths and lock figures.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt_27C_1v20
        - ss_125C_1v14
        - ff_m40C_1v26
      * - Band
        - 8
        - 0
        - 27
      * - tau, start tau, settling (cycles)
        - 7.49, 23.00, 86
        - 11.37, 30.44, 113
        - 5.92, 17.15, 77
      * - Run (cycles)
        - 379
        - 451
        - 332
      * - Window start after release (cycles)
        - 152.5
        - 200.4
        - 114.5
      * - in model start tau, in the transistors'
        - 6.63, 6.39
        - 6.58, 6.29
        - 6.68, 6.73
      * - Static error (ps)
        - 1.75
        - 0.49
        - 0.33
      * - Mean of Vctrl+- against vcm, its drift (mV)
        - -3.57, 0.006
        - -3.21, 0.028
        - -3.08, 0.001
      * - Closed loop, processor time (s)
        - 1102
        - 1345
        - 981
      * - Loop bench, wall and processor time (s)
        - 1471, 1783
        - 1729, 2010
        - 1345, 1667

6.10 Maximum step of the closed loop
   The closed loop was run at tt_27C_1v20 with maximum steps of 5, 10 and
   20 ps, each on a copy of the tree with the merged netlist of the first
   kind (6.8), 310 cycles, band 9, signoff sim. The table gives the
   figures and the closed loop's processor time.

   .. list-table::
      :header-rows: 1

      * - Step
        - Start tau (cycles)
        - Step tau (cycles)
        - Static error (ps)
        - Release error (ps)
        - Settling (ns)
        - Mean offset, drift (mV)
        - Processor time (s)
      * - 5 ps
        - 21.11
        - 6.29
        - 0.283
        - -422.04
        - 142.9
        - -3.671, 0.355
        - 2008
      * - 10 ps
        - 21.29
        - 6.92
        - 0.308
        - -420.90
        - 144.9
        - -3.622, 0.360
        - 1150
      * - 20 ps
        - 22.45
        - 7.09
        - 0.224
        - -416.73
        - 154.9
        - -3.317, 0.394
        - 697

   From 10 ps to 5 ps the start's time constant moved 0.8 %, the static
   error 0.03 ps, the release error 1.1 ps and the common mode 0.05 mV, and
   from 20 ps to 10 ps 5.2 %, 0.08 ps, 4.2 ps and 0.3 mV. The step's
   recovery, a few picoseconds fitted over about a dozen edges, moved 10 %
   from 10 ps to 5 ps and 2.4 % from 20 ps to 10 ps, so it is not converged
   at 10 ps either, and part of any step comparison is the run's own error.
   A 5 ps step costs 1.75 times the processor time of 10 ps, which at
   ss_125C_1v14 takes the closed loop past 30 minutes on one core, so the
   step stays at 10 ps. model_agreement stays pending with that error
   named (signoff/pending).

6.11 Decks that feed no row, and the pump faults
   The pump bench ran a 140 ns transient of the crossed pumps, the loop
   capacitors and the common-mode loop through preset and release (about
   205 s a corner in the CI run at commit 29018f5) whose figures no row
   reads, and both pump faults ran the whole bench again at every corner.
   The bench is now three decks. benches/pump.sp holds the compliance
   sweep at its operating points and gives the four pump rows (2.7 s at
   ss_125C_1v14, signoff sim), benches/pump_cm.sp holds the detector-driven
   load and the held mean and gives pump_cm_error and pump_cmfb_imbalance
   (72 s), and benches/preset.sp holds the transient, which make start runs
   with the line's start-level search. That search was the last part of the
   nominal lock deck, and no row reads it either; make start runs it as
   python3 -m gemlin.line_bench start. At ff_m40C_1v26 the split decks gave
   the figures of the old bench within their last digit (pump_source_ua
   14.245 against 14.244, cmfb_imbalance_na 35.191 against 35.183).
   fault_pump_mirror_ratio now runs the compliance deck alone and
   fault_cmfb_pair_on_one_side the common-mode deck.

   Two more cuts were weighed and not made. The 28 bands that give no slope
   are swept at -0.3 V, 0 and +0.3 V, and the point at 0 feeds no row, but
   it is the centre against which the band steps and the reach are printed;
   the mean of the window's ends would have moved the reach by up to 0.13
   points of percentage (line bench at tt_27C_1v20), so the point stays. A
   mismatch sample's search could start from the nominal band, but the
   bench has no nominal band to start from, since benches share no results
   and each sample runs on its own, so it still searches all five bits.

6.12 CI time at the landing
   The CI run at commit 17c859a (bash .ci/run in a fresh clone with an
   empty HOME, 8 cores) took 1982 s with 14,199 s of processor time (the
   shell's times for its children: 14,115 s user, 84 s system). The DLL's
   rows took 1832 s and its planted faults 134 s, and the drawn line's
   sign-off, beside them, 445 s for its rows and 354 s for its fault. The
   loop bench at ss_125C_1v14 ended last: its characterisation took 356 s
   and its closed loop 1345 s of processor time.

   Against the CI run at commit 29018f5 (7157 s, 49,256 s of processor
   time) the closed loops fell from about 8,070 s to 3,428 s, the line
   bench's band sweeps from 6,110 s to 1,884 s and the mismatch samples
   from 8,570 s to 1,802 s. Not all of that is this work's: the run at
   commit 551ed3b, on another machine, took 26,076 s for nearly the same
   decks. On this machine the merged fingers halved the line bench's
   processor time (6.8), and the closed loops ran longer (332 to 451
   cycles against 310) at less processor time than the shorter runs of
   the CI run at commit f3689d6 (297 to 390 cycles, 1265 s to 1765 s),
   since the machine was less loaded while they ran (below). The loop bench's characterisation, now
   at the closed loop's priority, no longer waits behind the other decks:
   in the run at commit f3689d6 it took 593 s at ss_125C_1v14 (at the
   priority below), in this run 356 s. That run took 2594 s in all.

   A second CI run, at commit 14e5d5d (time bash .ci/run, fresh clone,
   empty HOME, 8 cores), gave the same figure for every row of both
   sign-offs and took 2296 s with 16,436 s of processor time; its loop
   bench at ss_125C_1v14 took 445 s to characterise and 1507 s of
   processor time for the closed loop, against 356 s and 1345 s above.

   Two more CI runs came with the controller's loss run of near (design
   notes 7.13), each in a fresh clone with an empty HOME on 8 cores, and
   gave every row of both sign-offs as at commit 17c859a but the routed
   controller's slacks. The run at commit 75f63d6 took 3103 s with 21,974 s
   of processor time, and each deck about 1.4 times its processor time at
   commit 17c859a (line_lock 56 s to 59 s against 42 s, the closed loops
   1628 s to 2078 s); its loop bench at ss_125C_1v14 took 2676 s, 551 s to
   characterise. The run at commit 6cda2c5, with the same decks (the loop
   deck's text byte for byte), took 2655 s with 19,027 s: its closed loops
   took 1602 s, 1848 s and 1380 s (tt, ss, ff) and its loop bench at
   ss_125C_1v14 2339 s, and the model benches, which start about 23 minutes
   in, ended last, 89 s after it. The run at commit fd49ae3, whose only
   changes on CI's path reshaped code without moving a deck (one compile
   of the controller for both loop runs, the supply deck through the line
   bench's substitutions, the same figure to the last digit), gave every
   row as at commit 6cda2c5 and took 2509 s with 17,756 s of processor
   time: closed loops 1454 s, 1730 s and 1330 s, the loop bench at
   ss_125C_1v14 2168 s, and the model benches, ending last, 127 s after
   it. The work added about 160 s of processor
   time: the model bench's supply deck (28 s to 30 s a corner), the logic
   bench's new cases (19.6 s to 29.7 s of user time on a quiet machine, run
   twice with the planted search fault) and the tests that apply the
   controller slips and judge the supply-step runs (about 50 s). So this
   machine's speed under CI's load now moves CI's time by half, and at the
   slower speed the loop bench at ss_125C_1v14 alone nearly fills the 45
   minutes, while its closed loop, about 22 minutes on a quiet core at
   1.47 s a simulated nanosecond, is not split.

   No two-core run has been made. On a machine whose decks take the same
   processor time, two cores would need about 7,100 s, inside the 120
   minutes of a landing. Processor time here grows with the load: a
   60 ns piece of the tt_27C_1v20 closed loop took 88 s beside two other
   runs on a quiet machine, about 1.47 s per simulated nanosecond, against
   1.45 s to 1.49 s in this run's closed loops and 2.09 s to 2.26 s in the
   loaded run at commit f3689d6. The same piece with ngspice's KLU solver
   took 81 s, but KLU reported a singular matrix at the detector's mid
   node, which every deck treats as a failure, so the default solver stays.

   The table gives every deck that gemlin.ngspice runs, summed by kind at
   each bench and corner; it is generated by python3 -m gemlin.deck_times
   from this run's folder, with --total 14199. The plain-deck benches
   (bias, pump, pump_cm, cm, near), the logic and flow benches, the drawn
   line's DRC, LVS and extraction, and make's steps keep no record of
   their own and stand in the last line.

   .. list-table::
      :header-rows: 1

      * - Design, bench
        - Corner
        - Decks (runs, processor s)
        - Processor s
      * - gemlin, line
        - ff_m40C_1v26
        - line_sweep (4, 554), line_lock (1, 42), line_search (1, 38), line_supply (1, 20), line_offsets (1, 17)
        - 672
      * - gemlin, line
        - ss_125C_1v14
        - line_sweep (4, 746), line_lock (1, 42), line_search (1, 40), line_supply (1, 20), line_offsets (1, 19)
        - 866
      * - gemlin, line
        - tt_27C_1v20
        - line_sweep (4, 584), line_lock (1, 43), line_search (1, 38), line_supply (1, 21), line_offsets (1, 18)
        - 705
      * - gemlin, line
        - tt_27C_1v20 samples
        - line_lock (20, 745), line_search (20, 740), line_offsets (20, 317)
        - 1802
      * - gemlin, loop
        - ff_m40C_1v26
        - loop (1, 981), search (7, 170), small_signal_early (1, 131), detector (1, 130), small_signal_late (1, 129), tuning (1, 58), pumps (1, 44), preset (1, 20), quiescent (1, 3)
        - 1666
      * - gemlin, loop
        - ss_125C_1v14
        - loop (1, 1345), search (7, 166), small_signal_late (1, 132), small_signal_early (1, 130), detector (1, 119), tuning (1, 57), pumps (1, 35), preset (1, 25), quiescent (1, 2)
        - 2010
      * - gemlin, loop
        - tt_27C_1v20
        - loop (1, 1102), search (7, 175), small_signal_late (1, 130), small_signal_early (1, 126), detector (1, 125), tuning (1, 56), pumps (1, 44), preset (1, 20), quiescent (1, 3)
        - 1784
      * - gemlin, model
        - ff_m40C_1v26
        - tuning (4, 285), small_signal_late (1, 137), small_signal_early (1, 135), detector (1, 133), kicks (1, 102), bands (1, 77), loss (1, 65), pumps (1, 37), preset (1, 18), node_noise (1, 10), control_noise_idle (1, 8), control_noise_on (1, 8), quiescent (1, 3), bias_noise (1, 1)
        - 1018
      * - gemlin, model
        - ss_125C_1v14
        - tuning (3, 202), small_signal_late (1, 136), small_signal_early (1, 136), detector (1, 127), kicks (1, 100), bands (1, 78), loss (1, 53), pumps (1, 32), preset (1, 23), control_noise_idle (1, 8), node_noise (1, 8), control_noise_on (1, 5), quiescent (1, 3), bias_noise (1, 1)
        - 912
      * - gemlin, model
        - tt_27C_1v20
        - tuning (5, 357), small_signal_late (1, 139), detector (1, 132), small_signal_early (1, 129), kicks (1, 99), bands (1, 80), loss (1, 59), pumps (1, 40), preset (1, 17), control_noise_idle (1, 12), node_noise (1, 9), control_noise_on (1, 6), quiescent (1, 3), bias_noise (1, 1)
        - 1082
      * - vcdl, line
        - ff_m40C_1v26
        - line_lock (1, 42), line_search (1, 38)
        - 79
      * - vcdl, line
        - ss_125C_1v14
        - line_lock (1, 42), line_search (1, 38)
        - 81
      * - vcdl, line
        - tt_27C_1v20
        - line_lock (1, 44), line_search (1, 39)
        - 83
      * - vcdl, line in fault_layout_slip
        - ff_m40C_1v26
        - line_lock (1, 54), line_search (1, 43)
        - 98
      * - vcdl, line in fault_layout_slip
        - ss_125C_1v14
        - line_lock (1, 54), line_search (1, 45)
        - 99
      * - vcdl, line in fault_layout_slip
        - tt_27C_1v20
        - line_lock (1, 56), line_search (1, 43)
        - 100
      * - recorded decks
        -
        -
        - 13057
      * - the rest of the run, not recorded deck by deck (the whole run's processor time less the recorded decks)
        -
        -
        - 1142

6.13 CI time with the lock-point measurements
   The CI run at commit 4262291 (time bash .ci/run, fresh clone, empty
   HOME, 8 cores) took 2373 s with 17,471 s of processor time (17,344 s
   user, 127 s system). The bias-step deck of design notes 8.14 costs 111 s
   to 123 s in each loop and model bench, and the loop bench at
   ss_125C_1v14 took 2274 s (1449 s of closed loop, 420 cycles) against
   2168 s in the CI run at commit fd49ae3. The new row
   pump_cmfb_imbalance_mismatch runs the pump_cm bench on 20 samples,
   which ngspice runs straight from the sign-off and so no deck record
   holds (23.4 minutes of processor time in the trial run of entry 4.33).
   The table below is written by python3 -m gemlin.deck_times from that
   run's folders.

   .. list-table::
      :header-rows: 1

      * - Design, bench
        - Corner
        - Decks (runs, processor s)
        - Processor s
      * - gemlin, line
        - ff_m40C_1v26
        - line_sweep (4, 527), line_lock (1, 42), line_search (1, 36), line_supply (1, 21), line_offsets (1, 18)
        - 644
      * - gemlin, line
        - ss_125C_1v14
        - line_sweep (4, 726), line_lock (1, 42), line_search (1, 37), line_supply (1, 21), line_offsets (1, 19)
        - 845
      * - gemlin, line
        - tt_27C_1v20
        - line_sweep (4, 562), line_lock (1, 42), line_search (1, 35), line_supply (1, 22), line_offsets (1, 18)
        - 679
      * - gemlin, line
        - tt_27C_1v20 samples
        - line_lock (20, 722), line_search (20, 692), line_offsets (20, 289)
        - 1703
      * - gemlin, loop
        - ff_m40C_1v26
        - loop (1, 1131), detector (1, 164), search (7, 158), small_signal_late (1, 153), small_signal_early (1, 151), bias_step (1, 121), tuning (1, 63), pumps (1, 40), preset (1, 18), quiescent (1, 3)
        - 2002
      * - gemlin, loop
        - ss_125C_1v14
        - loop (1, 1449), search (7, 154), small_signal_late (1, 153), small_signal_early (1, 152), detector (1, 146), bias_step (1, 111), tuning (1, 56), pumps (1, 34), preset (1, 18), quiescent (1, 2)
        - 2274
      * - gemlin, loop
        - tt_27C_1v20
        - loop (1, 1291), search (7, 163), small_signal_early (1, 152), small_signal_late (1, 151), detector (1, 149), bias_step (1, 121), tuning (1, 59), pumps (1, 39), preset (1, 20), quiescent (1, 3)
        - 2149
      * - gemlin, model
        - ff_m40C_1v26
        - tuning (4, 349), detector (1, 172), small_signal_early (1, 161), small_signal_late (1, 159), bias_step (1, 123), kicks (1, 102), bands (1, 92), loss (1, 76), pumps (1, 38), preset (1, 18), supply (1, 16), control_noise_idle (1, 12), node_noise (1, 10), control_noise_on (1, 7), quiescent (1, 3), bias_noise (1, 1)
        - 1339
      * - gemlin, model
        - ss_125C_1v14
        - tuning (3, 242), small_signal_early (1, 161), small_signal_late (1, 160), detector (1, 150), bias_step (1, 117), kicks (1, 112), bands (1, 90), loss (1, 63), pumps (1, 36), preset (1, 20), supply (1, 19), control_noise_idle (1, 10), node_noise (1, 10), control_noise_on (1, 7), quiescent (1, 2), bias_noise (1, 0)
        - 1199
      * - gemlin, model
        - tt_27C_1v20
        - tuning (5, 430), small_signal_late (1, 162), detector (1, 161), small_signal_early (1, 156), bias_step (1, 118), kicks (1, 99), bands (1, 92), loss (1, 69), pumps (1, 43), preset (1, 19), supply (1, 18), control_noise_idle (1, 16), node_noise (1, 12), control_noise_on (1, 6), quiescent (1, 3), bias_noise (1, 1)
        - 1405
      * - vcdl, line
        - ff_m40C_1v26
        - line_lock (1, 43), line_search (1, 35)
        - 78
      * - vcdl, line
        - ss_125C_1v14
        - line_lock (1, 43), line_search (1, 36)
        - 79
      * - vcdl, line
        - tt_27C_1v20
        - line_lock (1, 44), line_search (1, 36)
        - 80
      * - vcdl, line in fault_layout_slip
        - ff_m40C_1v26
        - line_lock (1, 50), line_search (1, 42)
        - 92
      * - vcdl, line in fault_layout_slip
        - ss_125C_1v14
        - line_lock (1, 51), line_search (1, 44)
        - 94
      * - vcdl, line in fault_layout_slip
        - tt_27C_1v20
        - line_lock (1, 52), line_search (1, 43)
        - 94
      * - recorded decks
        -
        -
        - 14757
      * - the rest of the run, not recorded deck by deck (the whole run's processor time less the recorded decks)
        -
        -
        - 2714

   The CI run at commit b4cb45d (time bash .ci/run, fresh clone, empty
   HOME, 8 cores), whose changes since commit 4262291 are a refactor of the
   Python and documents, gave every row of both sign-offs the same figure
   and took 2795 s with 20,634 s of processor time (20,486 s user, 148 s
   system), over the 45 minutes. Cause: the same list of decks ran, and
   each took longer by about the same share, so the machine ran slower.
   python3 -m gemlin.deck_times on its folders gives 17,249 s
   of recorded decks against 14,757 s above, 1.17 times, with line_lock at
   46 s to 49 s against 42 s and the closed loops at 1540 s, 1738 s and
   1341 s (tt, ss, ff) against 1291 s, 1449 s and 1131 s. The loop bench at
   ss_125C_1v14 took 2692 s, its closed loop one unsplit run (6.12); the
   near bench and the model benches, queued behind the loop benches, ended
   last, the model benches 284 s after it (file times of the run folders).
   No fix is made yet; the overrun stands in signoff/pending as ci_time.

7. Controller
-------------

7.1 Static nodes read as a short line
   In the logic bench (gemlin_ctrl around the model with the plan's design
   values, nodes static low beyond 1.6T, 560 MHz), a search that read 0000 as
   a short line took the first trial (band 16, no tap edges) as too fast and
   never locked. All-low static nodes and a line shorter than T/2 give the
   same pattern. Only 0001 and 0011 now read as too fast, and 0000 reads as
   too slow.

7.2 Reference just below band 31
   In the logic bench the case of a reference below every band first used a
   period at which band 31 sits at 0.74T. Band 16 then sits at 0.47T and reads
   0000, so the search ended at band 0 and cal_fail came from the guard rather
   than from win_hi at band 31. cal_fail is right either way. The case now
   takes a period at which band 16 stays above T/2, and a second case covers
   a line below T/2 at every trial.

7.3 Host reset alone
   In the reset test a pulse on hrst_n alone sent the locked sequencer back
   to bias start. The restart toggle is cleared on the host side only, so a
   toggle that was high reads as a restart. This is left as it is, because a
   host reset also returns every register to its reset value. rst_n alone can
   set lost in the same way. The datasheet section of the controller says so.

7.4 Output decode in Icarus
   Icarus 13 rejects the inside operator, which the first sequencer used to
   decode preset and start. The decode is written as plain comparisons.

7.5 Lock counted without the phase
   Closed around the model with ten times the loop capacitance, the first
   controller asserted locked at 1.68 us with tap4 347 ps early (tt) and
   415 ps early (ss), because its count needed only the guard and clear
   window flags. tap_sampler now gives near, and the lock count needs it,
   while near low held for the loss run is a loss of lock. In the logic
   bench at commit d51363f the same slow loop locked 736 reference cycles
   after release, against 208 for the counts alone, with tap4 8.6 ps early.

7.6 Lock after the loop run's window
   With near in the count, the logic bench's override case with short counts
   (bias 2, start 2, settle 6, lock 8) locked 43 ref/4 cycles after rst_n,
   past the 40 cycles that it checked. Those counts were not the loop run's
   (bias 8, start 5, settle 8, lock 8), and the bound was not tied to that
   run. The case now writes the loop run's own counts and checks that locked
   rises before the loop run's lock window.

7.7 Reset test stopped by a fatal error
   A controller that ignored the automatic re-search bit after a loss never
   reached bias start in the reset test, whose wait ended in $fatal. Neither
   reset_unknowns nor failures was printed, so both logic rows went
   unmeasured. A wait that runs out now prints a miss and the test goes on,
   and the logic bench adds each miss, and a short state coverage, to its
   failures.

7.8 Votes that never split
   The model was noiseless, so each of the eight samples of a vote agreed,
   and a majority of 4 or 6 instead of 5 passed the bench. The model's
   sampler now takes 3 ps rms of seeded timing noise, cases place a trial
   band at the period and an override band at 4T/3 so that votes split, and
   scripted samples test the threshold itself. A reference outside every
   band reached cal_fail only through the 256-cycle timeout when the band
   end's window-flag term was removed, and the bench did not bound it. It
   now requires cal_fail within 42 cycles of the end of the search, with
   automatic re-search off and on, and a new search within 22 cycles of a
   loss.

7.9 Host reset released without a synchroniser
   hrst_n reached the register port's asynchronous resets straight from the
   pin, so its release could land close to an hclk edge. It now passes a
   two-flop reset synchroniser on hclk, and a register write must wait two
   hclk cycles after the release. make cdc checks every crossing of the RTL
   structurally, and flagged this reset before the change.

7.10 Register writes lost after the host reset synchroniser
   The first transistor loop run after hrst_n gained its synchroniser (tt,
   schematic tap_sampler of the same day, outside CI) failed with "register
   1 reads 0000 after 0008 was written". loop_host wrote on the first hclk
   edge after releasing hrst_n, while the register port was still held in
   reset for two more edges, so the band override was lost and preset was
   never released. loop_host now waits two hclk cycles after the release
   and runs its clock for eight more edges. The loop run has not been
   repeated since.

7.11 Near window off centre
   In development decks of the near bench at tt_27C_1v20 an early sizing of
   tap_sampler's delay cells gave a window from -49.0 ps to -14.1 ps, about
   31 ps early, because the reference side reaches the sampler through a
   different path (aux and sclk) from the one that times the error (n0 and
   rref). The delay cells were resized, and the last development deck at
   ss_125C_1v14 gave -28.8 ps to +27.7 ps. In the CI run at commit 29018f5
   the near bench gave -26.0 ps to +24.2 ps at tt_27C_1v20, -29.8 ps to
   +26.8 ps at ss_125C_1v14 and -23.4 ps to +20.4 ps at ff_m40C_1v26, so the
   window stays within about 3 ps of centre at every corner.

7.12 CI run lost the loop rows after the near output
   The CI run of commit 77430e9 ended at CI's 120-minute bound. The loop
   bench gave no value at any corner (at tt_27C_1v20 it had not finished at
   its 90-minute bound; CI printed the cause for that corner only), and the
   model bench at tt_27C_1v20 had not finished at its 30-minute bound. Every deck that holds the analog top gained about 100
   devices with the near output, which cost 6 % on a tuning deck at
   tt_27C_1v20 (179 s against 168 s, both run beside the same load). That
   deck and the others named below came from loop bench runs at
   tt_27C_1v20 and were rerun by hand with ngspice outside CI. The larger
   cause was the machine's load: every corner's benches start at once, with several ngspice runs each, and the closed loop, one
   run of about 2400 s on a quiet core (signoff sim at commit 77430e9,
   tt_27C_1v20), got a small share of a core. Three changes followed. The
   closed loop runs at normal priority and every other deck at a lower one
   (nice), the loop bench's and model bench's characterisation above the
   rest. The planted pump-mirror fault, which ran the whole model bench
   again at every corner, is caught by two new rows of the pump bench on the
   pump's DC current (8.5 uA to 16 uA, typical 11.7 uA), which the fault
   cuts to about a tenth. The bounds of the loop, model, line and flow
   benches, which only stop a hung run, were widened. KLU was tried on a
   tuning deck and on the closed loop: the tuning deck ran 12 % faster (125 s
   against 143 s, side by side) and the closed loop no faster over its first
   100 ns (376 s against 379 s), and tap4's edges moved by up to 9.7 ps at
   start-up, where KLU took a different route to the operating point, so it
   was not kept. A maximum time step of 20 ps in place of 10 ps moved the
   tuning deck's edges by up to 6.5 ps, so the step stays. The CI run at
   commit 29018f5 then ended SIGNOFF OPEN in 7157 s on 8 cores, with every
   loop and model row measured, the closed loops taking about 2900 s each.
   It used 49256 s of processor time, so on 8 cores no order of the runs
   brings CI under about 103 minutes; the 45 minutes of finding D10 need
   less simulation, which the CI run at commit 17c859a met (6.12). The model
   bench, which the rows' order places behind the twenty mismatch samples,
   started only after them and ended the rows with few runs beside it, so
   its decks now run ahead of the line bench's. Starting half again as many
   runs as cores did not bring it forward: in a CI run of commit 4611e6d 6
   of the 20 samples had ended after 64 minutes, against 11 after 67 minutes
   before, and that run was stopped unfinished, so the change was undone.

7.13 Lock dropped by a supply step
   Once near low counted towards the loss run of four logic samples (commit
   c9eda73 on), a 20 mV supply step dropped lock at the slow corner: in a
   transistor loop run for the review at commit 551ed3b (ss_125C_1v14, vdd
   stepped down in 10 ns at 550 ns) tap4 moved about 53 ps late, near fell
   from 558 ns to 620 ns, and the lock flag fell at 601.7 ns and rose again
   at 697.7 ns (design review finding E3). The line's delay follows vdd by
   3.4 to 3.9 ps/mV, so a step holds tap4 beyond the near window for several
   of the loop's time constants without any fault of the loop. Near low now
   has a loss run of its own, the register loss_count (address 8, reset 32
   logic cycles, 128 reference cycles, about six of the slow corner's
   small-signal time constants of 18 to 23 cycles), while a window flag or a
   failed guard still ends lock after 4.

   The logic bench steps the model's supply by 20 mV of each sign, ramped
   over 10 ns, 100 cycles after lock, at 400, 500 and 560 MHz with each
   corner's parameter set; the model's line follows vdd by the corner's
   sensitivity as the model bench measured it with the line bench's supply
   deck (-3.83, -3.90 and -3.39 ps/mV at tt_27C_1v20, ss_125C_1v14 and
   ff_m40C_1v26; make model-cases at commit cb9f602 on the extracted
   line, with controller and bench edits in the working tree and none to
   the decks or the model bench). In the logic bench (the model with those
   parameters) at commit a5e136d, and alike in the CI run at commit
   fd49ae3, the steps moved tap4 by 65 ps to 79 ps, near stayed low for at
   most 9 logic cycles, and lock held with
   the sticky bit clear in all 18 cases; a phase error of +-75 ps that the
   detector does not see ended lock 33 ref/4 edges after near's run of low
   samples began (the loss run and the synchroniser) at every corner, and
   set the sticky bit.

   make supply-steps at commit a5e136d ran the transistor loop (extracted
   line, the controller's RTL through d_cosim, band override from the
   searched band, default loss run) with the step 100 ns after the
   controller's lock and a 10 ns ramp, and read the status register through
   the host port to the end of each run:

   .. list-table::
      :header-rows: 1

      * - Corner, band
        - Step
        - tap4 moved
        - near low at most
        - Lock flag
        - Sticky loss bit
      * - ss_125C_1v14, 0
        - -20 mV at 589.7 ns
        - +52.3 ps
        - 62.0 ns
        - held to 1120 ns
        - clear
      * - ss_125C_1v14, 0
        - +20 mV at 589.7 ns
        - -50.3 ps
        - 50.0 ns
        - held to 1120 ns
        - clear
      * - tt_27C_1v20, 8
        - -20 mV at 549.7 ns
        - +48.8 ps
        - 40.0 ns
        - held to 1120 ns
        - clear
      * - tt_27C_1v20, 8
        - +20 mV at 549.7 ns
        - -47.7 ps
        - 34.0 ns
        - held to 1120 ns
        - clear

   near's longest low run, 62 ns, is 7.8 logic cycles against the loss run
   of 32. The four runs took 4,573 s (ss_125C_1v14) and 4,629 s
   (tt_27C_1v20) of processor time, about 2,200 s each, and 38 minutes on
   this machine with both corners at once. The target's code was reshaped
   after that run to take the loop bench's deck and compile (commits
   6cda2c5 and fd49ae3): the deck differs by the place of one .model line
   and the compile command is the same; at commit fd49ae3 the target's
   run was compiled and simulated for the first 60 ns of the loop at
   tt_27C_1v20, not run whole again.

7.14 Controller slips that the logic bench passed
   Of eighteen controller slips tried on copies of the RTL for the review,
   the logic bench and the crossing check missed three, and a fourth was
   caught only by the status checks of the cold starts (design review
   finding E5): locked one ref/4 cycle late, near low after lock ignored as a
   loss, near low pausing the lock count instead of clearing it, and a
   status synchroniser one bit too narrow, of which Icarus says nothing
   unless -Wall is given (tried here on the slip's patch), and the reset
   test compiled without it. The bench
   judged lock and loss by whether and roughly when they came, and near
   reached the controller only from the model, which holds it high once
   locked. The bench now scripts near, the window flags and the samples edge
   by edge and checks the ref/4 edge of every change of locked against the
   latencies of the controller's datasheet section (lock count + 1 edges
   after the first qualifying sample, 4 + 1 after the first sample of a
   window-flag or guard run, loss_count + 1 after the first sample of near
   low), the reset test compiles with -Wall and fails on any warning, and
   tests/test_logic.py applies the four slips from tests/cases/slips to a
   copy of the RTL: each is caught (tests/test_logic.py run at commit
   a5e136d).

7.15 Cases meant for the typical corner ran at the fast one
   The logic bench ran its single cases (reference stops, register port,
   timeouts, the slow loop, the thresholds) with the first parameter set in
   file order, which is model_ff_m40C_1v26.json, while its comment called it
   typical. They now take the set whose corner is tt_27C_1v20, and the first
   set only where none is.

8. Model
--------

8.1 Forced control nodes misread the pumps
   The first model bench took the detector and pump charge from the current
   that ideal sources took while holding Vctrl+- at vcm +- Vdiff/2. Near lock
   it read 86 uA a picosecond and balanced at -12 ps, where a run with free
   control nodes read 58 uA and balanced within 0.2 ps (tt_27C_1v20, band 4,
   500 MHz, model bench detector deck). Holding the mean at vcm makes the
   common-mode loop inject a large current whose imbalance lands in Vdiff,
   and the held nodes also absorb the switches' charge differently. The
   control nodes are now free, with their own capacitors, pumps and
   common-mode loop, and the line is stepped through the error by forcing
   vbp and vbn. The charge comes from the change of Vdiff across each cycle.

8.2 DC pump current against pulsed charge
   A charge taken as the DC pump current (34 uA) times the detector's pulse
   width moved Vdiff by 36 mV in the first cycle of the transistor loop run
   (tt_27C_1v20, start error -480 ps), where the transistors moved it by 21
   to 24 mV. Under long pulses the charge grows by about 25 uA a picosecond,
   and near lock by about 57 uA, because the detector's gain is 1.18 there
   and the switches' charge adds to each short pulse. The model now uses the
   charge per cycle measured from -450 ps to +450 ps of error, scaled by the
   DC current's droop across Vdiff.

8.3 Slow line bias
   In a Vdiff staircase the line's delay took four to six cycles to settle
   after each step (model bench tuning deck, tt_27C_1v20). The pole of vbn
   against Vdiff lies at 45 MHz (3.5 ns), below the 100 MHz the plan asks of
   the bias stage. The tuning runs force vbp and vbn to the bias stage's DC
   levels, and the model lets the line follow Vdiff through that pole. The
   bias stage itself is not changed here.

8.4 Floating band plates
   After the operating point, or a band switch, the line's delay rose from
   1975 ps to 2025 ps over about ten cycles (band 4, 500 MHz, tt_27C_1v20,
   line on the analog top). The switched-off band capacitors' lower plates
   settle as their junctions clamp. Every run of the model bench starts with
   six or more cycles before it times the line. An isolated edge timed just
   after the operating point reads up to 75 ps short, so a search on such
   edges can pick a slower band than the sampler's search on a running line.

8.5 Noise at a held node
   The first .noise decks stopped without convergence. With one node of an
   inverter chain held at mid-supply, the next inverter rested at its
   switching point. The nodes after the held one are now forced to the level
   that they take once the edge has passed.

8.6 Kicks placed at the wrong edge
   The impulse sensitivity of the fast nodes peaked at the end of its kick
   window (tt_27C_1v20). The kicks were placed from node edges timed at Vdiff
   = 0, but the line ran at its lock point, 90 ps longer at tap4. The kicks
   are now placed from the lock point's own edges, and span two and a half
   slew times before each crossing to two after it.

8.7 Charge curve that changed sign
   At ss_125C_1v14 the controller never locked around the model at 400 MHz
   (model bench, lock time). The band at 500 MHz reached only -383 ps, so the
   first three cycles of the detector run sat at that end, right after the
   release, and their charges came out of order. The curve was extended
   beyond its end along its first segment, whose slope was negative, so a
   line a quarter period short drove Vdiff the wrong way. The trajectory now
   stays within the band's reach, the cycles after the release are not
   timed, the curve is made non-decreasing, and it is extended along a chord
   of 50 ps with a slope of zero or more.

8.8 Time step at the end of a run
   The band table at ss_125C_1v14 stopped with the time step too small at its
   last point, which fell on a falling edge of the reference source. Every
   run now ends 0.3 periods past a cycle.

8.9 Forcing that followed vcm
   Control nodes forced to v(vcm) +- Vdiff/2 by behavioural sources stalled
   the time step at ss_125C_1v14 once the preset network drove vcm through
   rppd from its own divider. The forcing sources now sit about a fixed vcm,
   taken from a quiescent run of the top.

8.10 Band picked from the table against the running line
   At ss_125C_1v14 and 400 MHz the band table (edges 5 ns apart) put band 3 at
   2.50 ns, just short of the period, while the running line in band 3 at 400
   MHz was longer than the period, so the model's search picked band 2. A band
   that the running line shows long is now dropped from the picks, and the
   band below is measured as well.

8.11 Loop bandwidth above 15 MHz
   The model bench gives 28.0 to 35.9 MHz at tt_27C_1v20, 15.7 to 16.6 MHz
   at ss_125C_1v14 and 38.8 to 43.6 MHz at ff_m40C_1v26 (model from the
   schematic's parameters at each corner, make model-cases at commit
   29f1171). Near lock the detector and pumps move 122 uA times the error on
   each control node (82 uA at ss_125C_1v14, 133 uA at ff_m40C_1v26), where
   the plan assumed 30 uA: the pumps give 33.9 uA (28.4 uA and 41.5 uA), the
   detector's gain is 1.45, and the switches add charge to each short pulse.
   The control nodes carry 1.06 pF, and the line's gain in the picked bands
   runs from 1.2 to 1.8 ns/V. The first model bench, on the pumps and bias
   before commit 29f1171, gave 17.3 to 20.2 MHz at tt_27C_1v20 with 62 uA a
   picosecond. This is open. The pump current, the detector, the loop
   capacitors and the bias reach set the row, and none of them is the
   model's.

8.12 Charge curve taken away from the start level
   The loop bench at ss_125C_1v14 first gave settling_error_pct = 33 %. The
   detector run held start low, so preset pulled Vdiff to about -50 mV before
   the release, and the pumps then moved half the charge for large errors
   that they move from the start level in the loop (-3.2 fC against -6.0 fC
   at -300 ps). The run now starts at the start level with start high, as
   the loop does, and the loop bench gives 11 % there and 12 % at
   tt_27C_1v20.

8.13 Small-signal loop and the bias delay
   The bandwidth rows used beta = 2 (dQ/de) Kdl / C with the slope of a
   charge curve taken on a descent that moved by 0.65 a cycle near zero.
   The small-signal charge gain is now measured on two decks whose error
   shrinks by a tenth a cycle from 20 ps late and early (25.6 uA at
   tt_27C_1v20 against 31.9 uA of the old slope). With it the model was
   still slower than the transistors after the reference step: 9.9 cycles
   against 7.4 at tt_27C_1v20 and 10.3 against 6.7 at ff_m40C_1v26 (loop
   bench at commit b154c27 with the model of model-ss merged). The
   transistors held their error for four cycles after the step while the
   pumps moved Vdiff at once, at 26 uA per unit error. The line's bias is
   no single pole: vbn falls to -3 dB at 27 MHz with 85 degrees of lag at
   tt_27C_1v20, and vbp lags 96 degrees there. The model now lets the bias
   follow Vdiff after a delay, taken from the mean phase of vbn and vbp
   beyond the pole's 45 degrees at the -3 dB point (4.7 ns at tt_27C_1v20,
   6.6 ns at ss_125C_1v14 and 3.5 ns at ff_m40C_1v26), in the plant and in
   the closed-loop transfer. On the same runs this gives step time
   constants of 7.2 against 7.4 cycles (tt) and 8.0 against 6.7 (ff), and
   start time constants within 4.3 %. The delay peaks the closed loop, so
   its -3 dB point lies well above the first-order figure for the same
   beta (entry 4.19).

8.14 Small step against the model at the lock point (design review E6)
   The loop bench at ss_125C_1v14 on the tree of commit 43c8523 (signoff
   sim, the run named base_ss below; loop bench runs of this entry are
   signoff sim at one corner, named base_ss, a1_ff, a2_ss, a2_tt and a3_ff) repeated the CI figures: the start comparison
   5.3 % (model 30.18 cycles against 31.85) and the step comparison 26.7 %
   (10.22 against 13.94), so settling_error_pct = 26.7 %. The loop bench
   took 1870 s of processor time (600 s characterisation, 1270 s closed
   loop, 451 cycles).

   Three things were changed in the measurement and the comparison.

   a. Both small-signal sides now start with Vdiff held at the lock point of
      the searched band (a differential conductance released with preset),
      not at Vdiff = 0, and g is referred to that point
      (small_signal_vdiff), not to the detector run's charge_vdiff. At
      ss_125C_1v14 and ff_m40C_1v26 the lock point lies within 1 mV of
      zero (bands 0 and 27), so this moved g little there. At tt_27C_1v20
      (band 8) it lies at 44.5 mV.

   b. The line's bias is measured in the running line. A new deck (bias
      step) holds Vdiff 10 mV below the lock point for seven cycles and
      steps it 20 mV up at the replica's edge, where the pumps act in the
      loop, with the bias free, and fits the model's own bias path
      (model.bias_path) to the delay of each cycle. The AC run at
      Vdiff = 0 gave shorter figures at every corner (table below). The
      delay holds for three cycles after the step at ss_125C_1v14, and its
      first increments are nearly equal (3.1, 3.5, 3.2 ps) before they
      fall by about 0.78 a cycle, so the bias is no single pole, and the
      fit depends on how long the step is held: 11.71 ns and 7.33 ns over
      14 cycles, 13.5 ns over 12, 10.09 ns and 7.47 ns over 18. The step
      is held for 18 cycles.

   c. Both recoveries are fitted over the same edges, the 80 % to 10 %
      window of the transistors' recovery (model_bench.settling_window and
      fitted_constant). The transistors' recovery holds near -16.8 ps for
      six edges after the first at ss_125C_1v14, so the window starts at
      edge 9; over it the first run's model gives 9.19 cycles, not the
      10.22 of its own window.

   The bias step's figures, each from the loop bench run named:

   .. list-table::
      :header-rows: 1

      * - Corner (run)
        - Band, lock Vdiff
        - bias_tau, bias_delay (ns)
        - AC run at Vdiff = 0 (ns)
        - Delay gain (ns/V)
      * - tt_27C_1v20 (a2_tt)
        - 8, 44.5 mV
        - 7.10, 5.57
        - 5.89, 4.69
        - 1.423
      * - ss_125C_1v14 (a2_ss)
        - 0, 0.7 mV
        - 10.07, 7.49
        - 7.68, 6.62
        - 1.284
      * - ff_m40C_1v26 (a1_ff, 14 cycles)
        - 27, 0.9 mV
        - 5.07, 4.72
        - 4.86, 3.52
        - 1.584

   The small-signal runs keep the plan's pace of 0.1 a cycle. Both sides
   held at the lock point gave 20.75 uA at 0.07 a cycle against 20.33 uA at
   0.1 at ss_125C_1v14 (netlist of commit 43c8523), and 22.61 uA at 0.14
   against 22.41 uA at ff_m40C_1v26 (netlist of attempt 1), the loops' own
   paces there within about 2 % (decks beside the runs, on each run's own
   netlist, not kept). The early side alone, fitted with its own offset,
   moves more (18.8, 16.4 and 10.7 uA at 0.05, 0.1 and 0.2 a cycle at
   ss_125C_1v14), because the charge per unit error falls by about a
   quarter in the four cycles after a step of the error and then recovers,
   and each side balances at its own offset (+1.5 ps early, -0.5 ps late).
   The loop bench prints the model's own pace (loop_pace: 0.077 at
   ss_125C_1v14, 0.103 at tt_27C_1v20) beside the runs' 0.1.

   The first transistor edge after the period step reads -19.5 ps at
   ss_125C_1v14 and the second -16.3 ps, before any pump charge can reach
   the line through the bias: the line follows the longer period by about
   3 ps at once. The model has no such path. The fit window starts after it.

   Attempts, each with settling_error_pct at every corner run:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - tt_27C_1v20
        - ss_125C_1v14
        - ff_m40C_1v26
      * - 0: commit 43c8523 (CI run at commit 17c859a; base_ss)
        - 4.2 % (CI)
        - 26.7 % (base_ss)
        - 22.1 % (CI)
      * - 1: a and b (bias step held 14 cycles) and c, the charge on g
          within about 10 ps as before (a1_ff, run)
        -
        -
        - 7.6 % (start 3.7 %, step 8.29 against 7.71 cycles)
      * - 2: as 1, bias step held 18 cycles, the charge on g out to 20 ps
          and balanced at the fit's offset (a2_ss, a2_tt, runs; a1_ff
          trace)
        - 28.8 % (step 10.37 against 8.05)
        - 9.2 % (step 17.86 against 16.36)
        - 18.1 % (step 9.10 against 7.71)
      * - 3: as 1 with the bias step held 18 cycles and the recovery run
          for 5 tau (a2_ss and a2_tt traces, a1_ff as run, a3_ff run)
        - 7.7 % (start 23.95 against 25.95, step 8.42 against 8.05)
        - 7.8 % (start 32.94 against 35.75, step 15.85 against 16.36)
        - 21.7 % (a3_ff: start 1.7 %, step 8.99 against 7.39 cycles over
          edges 7 to 23); 7.6 % on the a1_ff trace (earlier netlist)

   Attempt 2 came from the first run's netlist. There the small-signal runs
   gave 14 uA to 21 uA per unit error at 10 ps to 20 ps against the charge
   curve's slope of 32.7 uA near lock, and the model that follows g out to
   20 ps gave 1.8 % on the base_ss trace (model 14.19 cycles). On the
   netlist that holds the push-pull cmfb and the dump buffer of entry 4.22 (runs a2_ss
   and a2_tt, an earlier version of it in a1_ff) it was slower than the transistors at tt_27C_1v20 and
   ff_m40C_1v26, while attempt 3's model agreed within 8 % on those three
   traces. Run on that netlist at ff_m40C_1v26 (a3_ff, g = 22.82 uA,
   bias_tau = 4.90 ns, bias_delay = 4.76 ns, 335 cycles, loop bench
   1919 s of processor time, 756 s characterisation and 1162 s closed
   loop), attempt 3 gave 21.7 %, the model's recovery slower than the
   transistors' (18.3 % over the model's own window), so model_agreement
   is not met there.
   On the base_ss trace attempt 3's model gives 48 % (7.24 against 13.94
   cycles), so the agreement depends on the netlist: the charge at 5 ps to
   20 ps after a step lies between the small-signal slope and the fast
   descent's curve, and neither holds it. A charge taken point by point from
   the small-signal runs within their 20 ps gave 14.7 % (base_ss), 20.0 %
   (a2_ss), 29.3 % (a2_tt) and 16.2 % (a1_ff), no better. With attempt 3's
   model 5 % of g moves the step comparison by 3 % to 5 % at each corner,
   against 6 % to 20 % with attempt 2's.

   Processor time. The bias step deck takes 81 s at ss_125C_1v14, 94 s at
   ff_m40C_1v26 and 114 s at tt_27C_1v20 (the last under a load of five
   other runs) in each of the loop and model benches. The recovery after
   the step runs 5 tau, not 6. On the first run's parameters the changes
   give 443 cycles against its 451 at ss_125C_1v14, about 23 s less of
   closed loop, so the loop bench there grows by about 58 s. The runs on
   the new netlist are longer for another reason: its smaller g (17.67 uA
   against 20.3 uA at ss_125C_1v14) raises the model's start constant
   from 30.4 to 33.3 cycles, and the window starts 19 cycles later (464
   cycles, loop bench 2144 s, of which 695 s characterisation and 1449 s
   closed loop; a2_tt 393 cycles, 2127 s, 862 s and 1265 s).

8.15 Peaking and dominant time constant (design review E7)
   The model bench prints, beside bandwidth_<f>_mhz at 400, 500 and
   560 MHz, the peaking of the phase transfer H (peaking_<f>_db, the
   largest |H| below fref/2 against its DC value) and the time constant of
   its slowest pole (dominant_tau_<f>_cycles and dominant_tau_<f>_ns), and
   gemlin/datasheet.py states them in a table after the performance table.

   The model bench at ss_125C_1v14 (signoff sim, netlist with the push-pull cmfb and the
   dump buffer of entry 4.22, the charge of
   attempt 2) gave bands 3, 0 and 0, bandwidths 4.94, 4.45 and 4.97 MHz, no
   peaking (0 dB) at any reference, and dominant time constants of 10.08,
   12.42 and 14.13 cycles (25.2, 24.8 and 25.2 ns). The charge's form does
   not enter these small-signal figures. H does not peak there: with the
   bias step's pole and delay the -3 dB point lies below the first-order
   figure of the dominant pole (6.41 MHz at 500 MHz). With the AC run's
   pole and delay the same g gives 4.11 MHz and 17.35 cycles. The
   bandwidth fell below the 5 MHz of bandwidth_low through g, 17.67 uA
   on that netlist against 20.3 uA on the netlist of commit 43c8523: with
   20.25 uA and the bias step the model gives 5.42 MHz at 500 MHz. The
   bench took 417 s and 1017 s of processor time, 94 s of it the bias
   step.
   With C1 of the dump buffer back at 300 fF (entry 4.36) the loop bench's
   characterisation gives 22.5 uA at ss_125C_1v14, above the 20.3 uA of
   commit 43c8523, so the CI run at the landing commit gives the figures of
   record for both entries. The CI run at commit 4262291 gave the small-
   signal gain 27.95, 22.49 and 25.05 uA, the start comparison 10.0 %,
   14.9 % and 2.4 %, and the step comparison 0.4 % (6.58 against 6.61
   cycles), 34.9 % (8.27 against 12.69) and 18.4 % (7.42 against 6.27) at
   tt_27C_1v20, ss_125C_1v14 and ff_m40C_1v26, so model_agreement is met
   at tt and ff and missed at ss_125C_1v14, where the model's recovery is
   faster than the transistors'. Its model bench gave bandwidths of 6.34
   MHz to 10.29 MHz, no peaking at any corner or reference, and dominant
   time constants of 5.2 to 15.0 cycles (13.0 ns to 26.9 ns).

9. Crossings
------------

9.1 Crossing runs
   make crossings (schematic, commit 1178740) ran the bias, pump, support,
   pd and line benches once at the four crossings. Three cases fail and
   stay open. At ss_m40C_1v14 the operating point of ref_bias does not
   converge in the pump and line decks (timestep too small, node xref.top),
   while the bias and support benches start it there. At ff_125C_1v14 the
   held mean of the pump bench lies 42.7 mV from vcm, against 30 mV, and the
   line's slope error in its worst band is 17.0 %, against 15 %. Entries
   9.2 to 9.4 give the causes. doc/crossings.rst holds every figure.

9.2 Operating point at ss -40 C
   The failure at ss_m40C_1v14 is a convergence matter of the decks, not a
   start-up fault of ref_bias. Working decks at that crossing, not kept in
   the project, ran on the tree of commit 1669532. ref_bias alone with en
   high finds its operating point by dynamic gmin stepping, at nref
   0.501 V and pref 0.516 V. Started by a transient from its off state
   (nref at 0 V, pref and the kick node at the supply, en high), it reaches
   nref = 0.45 V within 3.5 ns and settles at the same point. In the pump
   deck with the supply ramped from 0 V over 500 ns, nref passes 0.45 V at
   364 ns, with the supply at 0.83 V. The decks load nref and pref with
   gates only, so their DC solution is the cell's own.

   The pump deck's operating point fails gmin and source stepping even with
   ref_bias held off (en low), with singular-matrix warnings at the
   compensation node of a detector-driven pump (xdet_n.zero), which carries
   no DC current. ngspice then falls back on its transient operating point,
   which took minutes for a single operating point of the deck's 83 and
   can stop with too small a time step. The node it names, xref.top, is only
   the first that failed to converge. The pump deck now carries the same
   1 Tohm shunt on every node as the offsets deck (6.6). With it, dynamic
   gmin stepping finds each operating point at once, and nref and pref come
   out within 0.01 mV of the cell's own point. The pump bench at
   ss_m40C_1v14 (signoff sim, commit ee5eee9) then ran without a failure
   line and without falling back on the transient operating point, with
   cm_error 12.6 mV and cmfb_imbalance 26.9 nA.

   The line decks no longer hold the pumps since the offsets moved to their
   own deck (6.6), and the offsets deck already had the shunt. In the
   crossing run of 9.5 the line bench's lock and offsets decks found their
   operating points at ss_m40C_1v14 without a failure line.

9.3 Held mean at ff 125 C
   A working deck of the pump bench at ff_125C_1v14 (tree of commit
   1669532, not kept) gave the held mean 26.2 mV above vcm at Vdiff = 0,
   where the detector-driven pumps load each side with 45.3 nA, and 42.7 mV
   above it at Vdiff = +-0.3 V, where they return 24.9 nA. A DC deck of the
   common-mode loop alone showed why. With the mean at vcm, pi rests at the
   reference diode's level, and M17 on its 10 k degeneration then sets the
   drive. That current is a difference of two gate voltages over a
   resistor, so it grows with temperature and with low resistance. At
   ff_125C_1v14 the sources put 710 nA a side into the nodes at that rest
   point, against 500 nA at tt_27C_1v20, and pi had to fall to about 0.09 V
   to cut the injection to the load. There M16 leaves saturation and the
   loop's DC transconductance drops from about 65 uS near the rest point to
   7 uS.

   The drive diode M18 now has ten units instead of five, so each source
   carries a tenth of the drive current. The held point then sits closer
   to the rest level at every corner. Because the drive current, and with
   it M17's transconductance, is higher at the same injection, the loop's
   gain at the held point falls only from about 77 uS to 57 uS at
   tt_27C_1v20, and rises at ss_125C_1v14 (19 uS to 34 uS). The table
   below gives the same DC deck before and after the change (M18 as a
   parameter, tree of commit 1669532). The rest injection is taken with
   the mean at vcm and Vdiff = 0, and the error is the held mean's distance
   from vcm when the load is zero at Vdiff = 0.3 V.

   ==================  ===========  ===========  ===========  ===========
   Corner              Rest, 5      Rest, 10     Error, 5     Error, 10
                       units (nA)   units (nA)   units (mV)   units (mV)
   ==================  ===========  ===========  ===========  ===========
   tt_27C_1v20         501          98           5.1          1.7
   ss_125C_1v14        476          122          8.3          2.9
   ff_m40C_1v26        530          73           4.1          0.9
   ss_m40C_1v14        278          13           3.1          0.3
   ff_125C_1v14        710          213          37.7         7.9
   ss_125C_1v14_bcs    572          157          8.1          3.0
   ff_m40C_1v26_wcs    420          49           4.1          0.7
   ==================  ===========  ===========  ===========  ===========

   The least injection, set by the fixed sinks, does not change. The pump
   bench with the change (signoff sim, commit ee5eee9) gave the figures
   below. The crossings before it are from make crossings at commit
   1178740, whose run at ss_m40C_1v14 had fallen back on the transient
   operating point (9.2).

   ==================  ===========  ===========  ===========  ===========
   Corner              cm_error     cm_error     Imbalance    Imbalance
                       before (mV)  after (mV)   before (nA)  after (nA)
   ==================  ===========  ===========  ===========  ===========
   tt_27C_1v20                      3.0                       26.8
   ss_125C_1v14                     6.1                       21.7
   ff_m40C_1v26                     2.0                       34.2
   ss_m40C_1v14        10.8         12.6         26.7         26.9
   ff_125C_1v14        42.7         10.0         23.6         26.2
   ss_125C_1v14_bcs    13.3         6.4          24.1         25.1
   ff_m40C_1v26_wcs    4.7          1.7          29.9         30.2
   ==================  ===========  ===========  ===========  ===========

   The CI run at commit 36752ac had given at most 13.5 mV and 33.9 nA at
   the three CI corners. The pump margin and the current flatness rows
   hold at every corner above. Neither the loop bench nor the model bench
   has been run with the change, for want of time beside CI.

9.4 Slope of band 0 at ff 125 C
   The worst band at ff_125C_1v14 is band 0, as at ff_m40C_1v26 on the
   drawn line (1.12). The line's sweep stepped its transients by up to
   25 ps, and at ff_m40C_1v26 that moved band 0's delay by up to 12 ps
   against about 50 ps between its points. The sweep now limits the step
   to 5 ps in the four bands that give the slope (commit 4a247d2). A
   working deck of band 0 alone on the extracted line at ff_125C_1v14,
   with that limit (tree of commit 1669532, not kept), gave delays of
   1095.4, 1199.0, 1318.3, 1448.7 and 1591.1 ps at Vdiff = -0.25, -0.125,
   0, 0.125 and 0.25 V. The four slopes are 0.84, 0.96, 1.05 and 1.15 of
   their mean, a slope error of 16.4 % against 15 %, so the step was not
   the cause here. The bias bench alone gives 11.8 % at this crossing
   (commit 1178740), and the line flattens where the starving current is
   largest, as in 1.12. A fix would lie in the line's bias or stage,
   inside the drawn line, and would need the layout too. No circuit fix
   has been tried, because slope_line at ff_m40C_1v26 has the same cause
   and one fix should serve both. The case stays open after this one
   attempt.

9.5 Crossing runs beside CI
   make crossings at commit 4a247d2 ran beside a full CI run, with
   CROSSING_JOBS=2. At ss_m40C_1v14 and ff_125C_1v14 the line bench's lock
   deck took 1506 s and 1309 s and its offsets deck 78 s and 81 s, both
   without a failure line, but every sweep deck ran over the bench's own
   limit of 1800 s for one deck, so the line bench printed no figure there.
   The run was stopped at that point, and doc/crossings.rst still holds the
   run at commit 1178740. The lock deck found band 4 and band 8 at those
   crossings, with Vdiff at lock of 48.2 mV and 28.9 mV, and the loop
   offsets came to -0.41 ps and -0.06 ps in all.

9.6 Crossings on the drawn line
   make crossings, started at commit 509d7db (CROSSING_JOBS=4, nothing else
   running; the report was written from that run at commit dd06119, whose
   circuits and benches are the same) ran every bench at every crossing
   without a failure
   line. The bias and line benches held the extracted line. Every row that
   the benches print is met there except slope_line, which gives 20.9 % at
   ss_m40C_1v14 (band 21) and 16.4 % at ff_125C_1v14 (band 0), against
   15 %. slope_bias is 15.0 % and 11.8 % at those crossings, so the bias
   carries most of it, and the rest is the flattening of the starving
   current through the series switch at high current (1.12). The pump
   bench's held mean is 12.6 mV at the worst (ss_m40C_1v14), and the duty
   error 2.4 % (ff_125C_1v14). Three attempts on the slope at the crossings
   are recorded in 2.13 (a to c), and the sweep's time step in 9.4. Wider
   switches would flatten band 0 less (1.12) but slow it by about 24 %,
   beyond the margin of range_high at ss_125C_1v14, so the case stays open.

9.7 Crossings after the common-mode loop and the supply deck
   make crossings at commit 9ff357e (CROSSING_JOBS=4, nothing else running,
   about 25 minutes) ran the bias, pump, cm, support, pd and line benches at
   the four crossings without a failure. The circuits of the line are those
   of 9.6, and its figures moved by less than 0.2 %: slope_line is 20.9 % at
   ss_m40C_1v14 and 15.5 % at ff_125C_1v14, against 15 %. The proportional
   common-mode loop holds the pump bench's mean within 9.1 mV (12.6 mV
   before) and meets every cm row there. The new supply deck gives 2.77
   ps/mV (ff_125C_1v14) to 5.35 ps/mV (ss_m40C_1v14), against at most 1
   (entry 2.15).


10. Controller flow
-------------------

10.1 Tree builder crash at the divider
   The first run of the stock OpenROAD flow on gemlin_ctrl stopped in
   clock-tree synthesis with a segmentation fault, just after the trees of
   ref_clk and hclk had been found. clk4 was a generated clock on the Q pin
   of the prescaler's register prescale[1], and the tree builder crashes on
   a generated clock at a divider's own output. A hook after synthesis
   (flow/clock_root.tcl) now inserts a buffer, clk4_root1, between that
   register and the clock pins it drives, and the SDC creates clk4 on the
   buffer's output.

10.2 No tree on the divided clock
   With the buffer in place the flow ran to the end, but the tree builder
   skipped the clk4 net (CTS-0105, the net already has a clock buffer). One
   sg13g2_buf_1 drove 169 clock pins with a 4 ns slew, and setup slack was
   -2.73 ns at the slow corner. insert_buffer marks its buffer as a
   timing-repair cell, and the tree builder leaves any net that such a cell
   drives. The hook now marks the buffer as part of the netlist. It also
   moves only the register clock pins to the buffer, because the
   prescaler's own feedback had followed them and become a clock-as-data
   path.

10.3 Removal at the fast corner
   Once clk4 had its tree, removal at the ref/4 registers missed by 0.76 ns
   at the fast corner (ref_rst_n from u_ref_reset into u_seq), and the
   flow's hold repair does not act on removal checks. STA checked the
   release on a ref_clk edge against a clk4 edge at the same instant, which
   arrives about 0.8 ns later behind the prescaler and the clk4 tree. That
   clk4 edge never occurs. The prescaler is reset with the ref/4 domain, so
   clk4 last rose at least two ref_clk cycles before the release and rises
   again two cycles after it at the earliest. A hold multicycle of 2 from
   ref_clk to clk4, counted in ref_clk cycles, now checks removal against
   the earlier edge. Recovery keeps its single ref_clk cycle, because the
   two reset synchronisers can release one cycle apart.
