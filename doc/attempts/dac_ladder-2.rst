trim DAC ladder, attempt 2
==========================

Cause of the carry error
------------------------

We ran the ladder of the first attempt alone, without mismatch, at each
corner (tt at 27 C and 1.8 V, ss_cold, ff_hot), with 312.5 nA into its top
node and every leg ending in an ideal source at 0.6 V. Each device printed its
VSD, VSG, VBS, drain current and gm/Id. The ladder bench is a scratch deck,
not kept in the project, built from the unit of the first attempt
(W = 12.5 um, L = 20 um), schematic.

Operating points of the MSB and LSB legs (upper and lower unit) and the
ladder figures, per corner:

=======  ======  =====  =====  =====  ===========  ========  =====  =========
Corner   Device  VSD V  VBS V  Id nA  Id/(W/L) nA  gm/Id /V  Vth V  carry LSB
=======  ======  =====  =====  =====  ===========  ========  =====  =========
tt       leg6a   0.039  0.000  155.0  248          9.6       1.060  -1.49
tt       leg6b   1.161  0.039  155.0  248          15.3      1.070
tt       leg0b   0.978  0.222  3.03   4.85         17.8      1.114
ss_cold  leg6a   0.037  0.000  152.6  244          10.2      1.109  -1.16
ss_cold  leg6b   0.983  0.037  152.6  244          16.5      1.119
ss_cold  leg0b   0.814  0.206  2.96   4.73         18.8      1.160
ff_hot   leg6a   0.045  0.000  159.0  254          8.3       0.942  -2.41
ff_hot   leg6b   1.335  0.045  159.0  254          12.9      0.953
ff_hot   leg0b   1.125  0.255  3.20   5.12         16.9      1.004
=======  ======  =====  =====  =====  ===========  ========  =====  =========

The MSB leg runs in moderate inversion (gm/Id of 8 to 16 /V) and the LSB
legs in weak inversion (gm/Id near 17 to 19 /V), a 50:1 range of Id/(W/L). Going down the ladder,
VBS grows to 0.21 to 0.26 V and the threshold rises by about 55 mV. The legs
near the bottom take too much current. At tt the leg ratios against an ideal
binary division are 1.236, 1.140, 1.077, 1.031, 1.000, 0.986 and 0.986 from
bit 0 to bit 6. With the terminations at 0.6 V our reproduction gives a
larger carry error than the first attempt's figures, whose termination
potential is not recorded.

Control runs, carry step from code 63 to 64 in LSB:

====================================  =====  =======  ======
Change                                tt     ss_cold  ff_hot
====================================  =====  =======  ======
none (unit 12.5/20, 312.5 nA)         -1.49  -1.16    -2.41
bulk of each unit at its own source   -4.83  -4.49    -5.64
terminations at 0 V instead of 0.6 V  -1.03  -0.67    -2.00
3.125 uA (ten times the current)      +1.57  +1.61    +1.37
31.25 nA (a tenth)                    -5.80  -5.70    -6.78
unit L = 5 um                         -5.20  -4.88    -5.61
unit W = 2 um (stronger inversion)    +1.31  +1.42    +1.03
====================================  =====  =======  ======

The error follows the inversion level. It changes sign between weak and
strong inversion and is smallest in moderate inversion. Drain voltage (DIBL
and channel-length modulation) moves it by only a few tenths of an LSB, and
tying each bulk to its source makes it worse, because the series composition
of units then no longer holds. Exact division needs a device whose current
depends on its source and drain potentials only through one function of
each, referred to the bulk. The kit's BSIM4 model is referred to the source,
with the subthreshold slope and the body effect set by separate parameters,
which is the likely reason that a unit higher up the ladder (smaller VSB) does
not conduct as the same unit lower down. A 7-bit ladder spans a 64:1 range
of current, so its legs cannot all sit at the inversion level where the
model divides evenly.

Change
------

The unit was narrowed to W = 5 um at L = 20 um, which puts the middle of the
ladder in moderate inversion and minimises the carry step at tt in a sweep of
W from 3 to 8 um. Terminations stay ideal and equal.

Run
---

The same ladder bench without mismatch at tt, ss_cold and ff_hot
(schematic).

Figure
------

=======  ===================  ====================
Corner   carry step 63 to 64  worst step
=======  ===================  ====================
tt       -0.07 LSB            -0.82 LSB (15 to 16)
ss_cold  +0.22 LSB            -0.72 LSB (15 to 16)
ff_hot   -0.72 LSB            -1.20 LSB (31 to 32)
=======  ===================  ====================

The MSB carry is close to ideal at tt, but the lower carries, where the legs
are in weak inversion, lose most of an LSB, and at ff_hot the ladder is not
monotonic even without mismatch. Not kept.
