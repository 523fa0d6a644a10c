.. ---------------------------------------------------------------------------
.. design_notes.rst    Design failures met, with cause and fix
.. ---------------------------------------------------------------------------

Gemlin design notes
===================

Each entry is a failure met while the first-cut circuits were brought up: what
failed, why, and what was changed. Figures are from schematic runs at
tt_27C_1v20 unless a corner is named.

1. Delay line
-------------

1.1 Weak reach of the first stage
   The first stage (receiving inverters 2 um / 0.26 um) tuned its delay by only
   -13 % and +14 % when the bias swept Icp by +-27 %. Half of the delay did not
   scale with Icp, because the narrow receiving switches limited the current
   while the starved ramp crossed their threshold. The receiving inverters are
   now wide and short (4 um and 6 um at 0.13 um), which keeps W*L at 0.5 um2
   or more for matching and makes the starving devices set the current. The
   line then reaches -18 % to +19 % in band 0 and -23 % to +24 % in band 31.

1.2 Wide single-finger PMOS
   The starving PMOS (24 um in one finger) and the bias pair (40 um) carried far
   less current than their width implied. In the kit's model the current per
   width of a single-finger sg13_lv_pmos collapses above about 16 um (a third at
   32 um, a ninth at 40 um). Every wide device is now split into fingers of
   8 um or less with ng.

1.3 First edges after the operating point
   The first edge through the line after a DC operating point was up to 50 %
   slower than later ones, and at short clock periods a pulse was lost. The
   floating lower plates of the switched-off band capacitors start at their DC
   level, so the first swing forward-biases the switch junction and loads the
   node with the whole capacitor. The benches time the second or the fourth
   edge after the operating point, and the line bench pairs each stage's edge
   with the first one after its input's edge rather than by count.

1.4 Duty error from the receiver
   The replica tap came out at -3.1 % duty before any stage. The receiver's copy
   of the stage output buffer still had the first-cut sizes (2 um / 0.26 um)
   after the stage buffer was widened, so its rise and fall differed by about
   60 ps. The copy now matches the stage buffer, and the replica sits at
   -0.13 %.

2. Square-law bias
------------------

2.1 Slope error of 1/Icp
   The first cut held d(1/Icp)/dVdiff within 25 % over +-0.25 V and reached
   +-27 %. A search over the degeneration, the level resistors, the square-law
   device and the constant share gave 19 % to 23 % at +-30 % reach. A sum of a
   constant and a square-law current follows 1/(1 + k Vdiff) only to second
   order; at +-30 % the third-order term alone leaves about 13 %.

2.2 Reach over corners
   The reach of 1/Icp is +-30 % at tt_27C_1v20 but +-21 % at ss_125C_1v14 and
   +-38 % at ff_m40C_1v26. The pair's normalized input Vdiff/(R I0) follows the
   product of mobility and resistance, because the constant-gm reference makes
   I0 proportional to 1/(mu R^2). The line's reach in band 0 is therefore only
   -9 % to +9 % at ss_125C_1v14. This is open; a tail current set by a voltage
   across a matched rppd would hold R I0 near constant.

3. Benches
----------

3.1 Vectors lost between runs
   In the line bench's control block, a vector set before a transient was gone
   after it, because every analysis opens a new plot. The search state is kept
   in shell variables (set) instead.
