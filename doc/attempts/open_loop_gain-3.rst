Open-loop gain budget, attempt 3
================================

Change
------

The opposite of attempt 2: CP lowered, the diode XMPC in ln_bias half as wide
(W = 2 um, L = 2 um), so the top sources keep more VSD and the PMOS cascodes
less. The rest as built (figures of the design as built in attempt 1).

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
tt       102.22 dB / 85.64 dB  111.95 dB / 93.11 dB  113.46 dB / 95.51 dB
ss_cold  103.90 dB / 87.92 dB  112.98 dB / 93.32 dB  95.67 dB / 94.47 dB
ff_hot   77.29 dB / 61.54 dB   96.88 dB / 79.36 dB   109.59 dB / 90.28 dB
=======  ====================  ====================  ====================

Outcome: not kept. Every figure but one rises by 5 to 10 dB and ss_cold meets
both budgets, but at ff_hot with OUT at 0.1 V the PMOS cascode now runs out of
VSD and the worst case falls from 82.61 to 77.29 dB (first stage 66.86 to
61.54 dB). The worst corner decides, so the design as built keeps the best
worst-case figure.

Two further runs on the same copy, recorded here because they show where the
trade lies: with CP lowered and the output PMOS and XMPD1 made pfet_01v8 in
place of pfet_01v8_lvt (so GP sits about 0.15 V lower), ff_hot rose to at
least 97.02 dB (first stage 83.12 dB) but ss_cold at 1.5 V fell to 54.66 dB,
because the standard-threshold PMOS cannot source 150 uA at 0.12 V below a
1.62 V supply; twice as wide (W = 480 um, XMPD1 W = 80 um) it still gave
78.93 dB there, and at ff_hot with OUT at 1.5 V it printed 148.79 dB
(first stage 124.95 dB), a sign of a local positive-feedback loop in the
floating control near balance that would need its own analysis before such a
change could be kept.

What is left: the output PMOS must be strong enough for 150 uA at 0.12 V VSD
at ss_cold and weak enough that GP stays low at ff_hot with OUT at 0.1 V, and
the stage-1 PMOS stack between VDD and GP has room for about two saturated
devices there. A folded output, a separate supply margin for the stack, or a
specification of the output range per corner are the directions left; none is
a resize.
