offset_held against the stretch row, attempt 1
==============================================

The stretch row asks for a held-code offset below 20 uV; the binding row is
40 uV. Figure before: 27.037 uV worst of six seeds at ff_hot (trim bench,
schematic, from offset_held attempt 1). Most of it was systematic. Without
mismatch the code-0 intercept at ff moved by 16 uV from 1.8 V, 27 C to
1.98 V, 100 C.

Operating points
----------------

scripts/held_phase_offset.py takes operating points of ln_amp with CLK held
high and then low, at 15 and 30 mV through 50 Ohm, and prints the intercept
of each phase, their mean (the unchopped part) and each first-stage device's
vds, vdsat and gds. The runs below are at ff, 1.8 V, 15 mV in, CLK high,
without mismatch, schematic.

======== ====== ========================= =========================
device   T (C)  before (commit aab1891)   after (commit ca376d3)
======== ====== ========================= =========================
XMP3     27     margin 76 mV, 2.54 uS     margin 59 mV, 3.25 uS
XMP3     100    margin 79 mV, 2.24 uS     margin 62 mV, 2.82 uS
XMC3     27     margin 203 mV, 0.70 uS    margin 217 mV, 0.63 uS
XMC3     100    margin 41 mV, 6.73 uS     margin 56 mV, 4.64 uS
XMC4     27     margin 223 mV, 0.63 uS    margin 228 mV, 0.59 uS
XMC4     100    margin 66 mV, 3.85 uS     margin 70 mV, 3.44 uS
======== ====== ========================= =========================

Margin is vds - vdsat, followed by gds. Node potentials at 100 C:

========================= =============== ==============
quantity                  before          after
========================= =============== ==============
GL - GP                   +25.0 mV        +14.1 mV
SP1 - XP                  +1.3 mV         +0.6 mV
held-phase mean, 27 C     -0.61 uV        +0.49 uV
held-phase mean, 100 C    -12.26 uV       -0.51 uV
========================= =============== ==============

Cause
-----

The suspicion was that the top sources drift toward triode at 100 C. The
operating points refute that part. Their margin is about the same at 27 and
100 C (76 and 79 mV). They are near the edge at both temperatures, with a gds
of 2.2 to 2.5 uS, several times that of the other devices. What collapses at
100 C is the diode-side PMOS cascode XMC3. Its margin falls from 203 to 41 mV
and its gds rises tenfold.

The mirror's diode node GL sits one top-source VSG below VDD, and that VSG
falls by 124 mV from 27 to 100 C (weak-inversion lvt). The CP diode falls by
only 101 mV, so VDD - SP1 grows by 23 mV while the room for XMC3 shrinks by
the whole 124 mV. GL also sat 20 to 25 mV above GP, so XMC3 had less room
than XMC4. With its gain gone, SP1 left XP by 1.3 mV, and the top sources
turned that difference into an unchopped current through their gds.

The stack itself is tight. At ff and 100 C, VDD - GP is about 0.35 V with
15 mV in, and it must hold the top source, the top switch and the cascode.
That leaves 60 to 70 mV of margin each whatever the split, so the fix has to
balance the branches rather than deepen saturation.

Change
------

- The top sources went from W/L = 80/4 to 68/4, so that GL sits on GP with
  15 to 30 mV in. Both PMOS cascodes now get the same room at 100 C (56 and
  70 mV), and SP1 - XP halved. The cascodes' gain at 100 C is still low,
  so the balance of GL on GP carries the fix. W/L = 136/8 lowered their gds to 1.4 uS and
  balanced the branches as well, but its 2200 um2 of gate at GL brought the
  mirror pole down and cost 12 degrees of phase margin.
- With the 40 uA tail of the noise work, the pair's gm nearly doubled, which
  about halves every unchopped current referred to the input.
- The smaller demodulator and top switches against the edge transient add
  10 mV of drop under the top sources. This was measured in the margins
  above.

Held budget with measured lines
-------------------------------

Measured lines are from runs without mismatch at ff, referred to the trim
point of 1.8 V and 27 C, at the worst extreme (1.98 V, 100 C). The unchopped
line comes from held_phase_offset.py. The edge line is the transient code-0
intercept (the trim's own fixture and driver, 50 Ohm) less the held-phase
one, at both points.

================================================== ========== ==========
line                                               before     after
================================================== ========== ==========
unchopped stage-1 drift, held phase                15.7 uV    3.5 uV
edge residue drift, transient less held phase      0.4 uV     1.5 uV
DAC quantisation, nonlinearity, repeatability      4.3 uV     4.3 uV
correction drift (150 uV x 4.36 %)                 6.5 uV     6.5 uV
DAC current drift                                  0.5 uV     0.5 uV
chopper residual drift under mismatch (plan)       15 uV      15 uV
sum of magnitudes                                  42.4 uV    31.3 uV
================================================== ========== ==========

At 1.62 V and 100 C the unchopped line is 2.0 uV after (7.3 uV before), and
at 0 C it is below 0.6 uV at either supply. The transient intercepts without
mismatch were +5.37 and -10.71 uV before, +0.24 and -4.73 uV after. The
lines that need mismatch (the chopper residual and the unchopped mismatch
terms) and the DAC lines are still the plan's estimates. The trim bench's
six seeds give the total.

Run and figure after
--------------------

`signoff sim signoff/ledger_null.toml trim --corner ff_hot -j 2`, six
seeds, cells of commit ca376d3, schematic:

====== ============== ============= ============= =====================
seed   untrimmed (uV) trimmed (uV)  held (uV)     worst held condition
====== ============== ============= ============= =====================
1      0.772          0.793         7.663         1.98 V, 100 C
2      1.414          0.414         3.157         1.98 V, 100 C
3      6.303          0.609         5.825         1.62 V, 100 C
4      1.153          0.702         5.148         1.62 V, 100 C
5      4.437          0.584         12.753        1.98 V, 100 C
6      0.211          0.224         8.851         1.98 V, 100 C
====== ============== ============= ============= =====================

The worst seed is 12.753 uV (seed 5, 27.037 uV before), so the stretch row
of 20 uV is met at ff_hot. The same bench at ss_cold (six seeds, same cells)
gave held offsets of 1.21 to 3.30 uV and trimmed offsets of 0.02 to 1.19 uV.
