trim DAC ladder, attempt 3
==========================

Change
------

The DAC is segmented. The three MSBs are unit-source arrays and the four LSBs
come from a MOS ladder, so the ladder only spans an 8:1 range of current and
can sit near the inversion level where the kit's model divides evenly.

- The 312.5 nA from the cascoded 1:16 mirror feeds a PMOS diode of eight
  segments, so each segment carries 16 LSB (39 nA). Bit 6 is four segments,
  bit 5 two and bit 4 one, each behind its own cascode and A, C and dump
  switches, as in the first cut.
- An eighth segment feeds, through a cascode of the bit 4 size, a series and
  shunt ladder of identical pfet_01v8 units (W = 1 um, L = 20 um), gates at
  VSS and bulks at VDD. Its legs give 8, 4, 2 and 1 LSB and a terminating leg
  of 1 LSB goes to ground. The ladder adds no bias current.
- A ladder leg ends directly in three switches (W = 0.42 um, L = 0.2 um). The
  switch source sits one gate drop above ground wherever the leg is steered,
  so the leg's lower unit, the terminating device, stays saturated.
- A segment is eight W = 4 um, L = 10 um units in parallel. Single devices of
  W = 32 um (and units of W = 8 or 16 um, or W = 64 um at L = 20 um) drifted
  by 0.4 to 0.5 % over supply and temperature, because in the kit's model
  their output conductance is several times that of a W = 4 um unit, so the
  20 mV between the diode's drain and a segment's drain turns into a
  temperature-dependent ratio error.

In the ladder alone (ideal terminations, no mismatch) W = 1 um gives a worst
step of 0.87 LSB at ff_hot, against 0.42 LSB for the 250 um2 unit of the first
attempt.

Saturation
----------

Printed at codes +127 and -127 with A and C at 0 and 0.152 V (DAC with the
bias cell and 900 Ohm terminations, schematic, no mismatch):

=================================  =======  ======
Device                             ss_cold  ff_hot
=================================  =======  ======
ladder lower units, least margin   0.240 V  0.375 V
ladder switches, least margin      0.561 V  0.257 V
segment sources, least margin      0.290 V  0.534 V
ladder cascode                     0.001 V  0.176 V
=================================  =======  ======

The ladder cascode runs out of VSD at ss_cold. The segment that feeds the
ladder then sees the ladder's top node, which at that corner sits within
25 mV of the other segments' drains.

The DAC's own bench (benches/unit/trimdac.sp, no mismatch, schematic) gives
a full-scale drift of 0.065, 0.061 and 0.073 % over 1.62 to 1.98 V and 0 to
100 C at tt, ss and ff process (0.3 % allowed), 0.24 V of least saturation
margin over both return levels, 0.69 to 0.70 uA from VDD, and 33 to 131 pA
into A and C at code zero. Over 8 seeds at tt (the DAC alone into 900 Ohm) the
MSB split, bit 6 against bits 5 to 0 plus one LSB, has a sigma of 0.38 %,
against 0.30 % for the array and the plan's 0.25 %.

Run
---

``signoff sim signoff/ledger_null.toml dac --corner C --samples 8`` at tt,
ss_cold and ff_hot: ln_amp with CLK held, one DC operating point a code,
8 mismatch seeds, schematic, commit b6b8067.

Figure
------

Input-referred, over 8 seeds; step is the mean step of each sign, range the
correction at the end code of each sign, least step the smallest of the 254
adjacent steps.

=======  ===============  ===============  ==========================
Corner   step uV          range uV         least step uV
=======  ===============  ===============  ==========================
tt       2.187 to 2.336   277.7 to 296.7   1.114 (seed 4) to 1.774
ss_cold  2.446 to 2.600   310.6 to 330.2   1.138 (seed 4) to 1.967
ff_hot   1.951 to 2.095   247.8 to 266.1   1.064 (seed 4) to 1.608
=======  ===============  ===============  ==========================

trim_step, trim_range and trim_monotonic are met at every corner. The first
cut's array gave 1.95 to 2.61 uV, at least 248 uV and a least step of
1.09 uV (ff_hot, seed 8) in the same rows, so the margins are about the same.
With single W = 32 um segment devices the least steps were 1.60, 1.67 and
1.50 uV at tt, ss_cold and ff_hot (same bench and seeds, run on that
version before it was committed), but it failed the drift target.

Outcome: kept. The DAC has 262 MOSFETs against 378 for the array. The ladder
carries 15 of the 127 LSB, so the specification's MOS ladder holds for the
four LSBs only; the three MSBs remain unit-source segments, which the
segmented architecture needs because a 7-bit ladder in this model does not
divide evenly (attempt 2).
