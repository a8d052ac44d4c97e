Open-loop gain budget, attempt 1
================================

Starting point
--------------

The plan asks of ln_output an open-loop gain into the feedback network of at
least 90 dB with OUT from 0.1 to 1.5 V at every corner, and of ln_stage1 a DC
gain of at least 80 dB. The olgain bench (loop closed, clock held in each
phase, 0.1 Hz; ln_core extracted, the other blocks as schematics) gave for the
design as built, identical in both clock phases:

=======  ====================  ====================  ====================
Corner   OUT 0.1 V             OUT 0.75 V            OUT 1.5 V
=======  ====================  ====================  ====================
tt       98.11 dB / 81.54 dB   104.51 dB / 85.67 dB  104.68 dB / 86.74 dB
ss_cold  98.24 dB / 82.27 dB   104.38 dB / 84.72 dB  86.42 dB / 85.21 dB
ff_hot   82.61 dB / 66.86 dB   96.36 dB / 78.83 dB   104.13 dB / 84.82 dB
=======  ====================  ====================  ====================

Each cell is open-loop gain / first-stage gain. The 0.75 V column agrees with
the Tian loop gain of the loop bench plus the 20 dB of the feedback factor
(84.4 dB at tt, 76.2 dB at ff_hot). Two places miss: at ss_cold with OUT at
1.5 V (0.12 V below VDD) the output PMOS leaves saturation while it sources
the network's 150 uA; at ff_hot with OUT at 0.1 V the output PMOS is nearly
off, GP sits 0.36 V below VDD and the PMOS cascode of stage 1 keeps only
0.15 V across it.

Change
------

The output PMOS twice as wide (XMOP W = 480 um, L = 2 um, nf = 48) and its
translinear partner XMPD1 twice as wide (W = 80 um, nf = 8), so the quiescent
current stays at six times the reference branch and the device stays
saturated at lower VSD.

Run
---

``signoff sim signoff/ledger_null.toml olgain --corner C`` at tt, ss_cold and
ff_hot on a copy of the project with the change (schematic blocks, core
extracted, no mismatch).

Figures
-------

=======  ====================  ====================  ====================
Corner   OUT 0.1 V             OUT 0.75 V            OUT 1.5 V
=======  ====================  ====================  ====================
tt       98.23 dB / 80.62 dB   105.35 dB / 84.73 dB  107.69 dB / 86.03 dB
ss_cold  98.80 dB / 81.95 dB   105.66 dB / 84.43 dB  92.15 dB / 84.95 dB
ff_hot   73.99 dB / 56.93 dB   90.70 dB / 71.12 dB   101.08 dB / 79.23 dB
=======  ====================  ====================  ====================

Outcome: not kept. ss_cold at 1.5 V is met, but the wider device needs less
VSG, so GP rises further at ff_hot and squeezes the stage-1 PMOS stack: the
worst open-loop gain falls from 82.61 to 73.99 dB and the first stage from
66.86 to 56.93 dB.
