Open-loop gain budget, attempt 2
================================

Change
------

The design as built (see attempt 1 for its figures), with the PMOS cascode
bias CP raised: the diode XMPC in ln_bias three times as wide (W = 12 um,
L = 2 um), so CP and the cascode sources XP and SP1 sit higher and the PMOS
cascodes of stage 1 keep more VSD when GP rises at ff_hot with OUT at 0.1 V.

Run
---

``signoff sim signoff/ledger_null.toml olgain --corner C`` at ff_hot, ss_cold
and tt on a copy of the project with the change (schematic blocks, core
extracted, no mismatch).

Figures
-------

Open-loop gain / first-stage gain, the same in both clock phases:

=======  ====================  ====================  ====================
Corner   OUT 0.1 V             OUT 0.75 V            OUT 1.5 V
=======  ====================  ====================  ====================
tt       88.47 dB / 71.89 dB   92.23 dB / 73.38 dB   91.72 dB / 73.76 dB
ss_cold  88.43 dB / 72.45 dB   92.91 dB / 73.25 dB   74.68 dB / 73.43 dB
ff_hot   79.43 dB / 63.67 dB   87.06 dB / 69.53 dB   91.29 dB / 71.98 dB
=======  ====================  ====================  ====================

Outcome: not kept. Everything got worse. The top sources XMP3 and XMP4, not
the cascodes, were the tighter part of the stack: with the cascode sources
higher they lose saturation at every corner and the first stage drops by
about 12 dB.
