Held code at fs, attempt 1
==========================

The held offset at fs and 100 C comes from the PMOS cascodes XMC3 and XMC4
of ln_stage1, which sit at their saturation voltage there, because the lvt
top sources' gate-source drop (about 0.30 V) must hold the top sources, the
top switches and the cascodes. This attempt lowered the cascode gate CP to
give the cascodes more of that drop: the CP diode XMPC in ln_bias from
W = 4 to W = 2 um (L = 2 um).

Run: scripts/held_phase_offset.py at 1.8 V, 27, 0 and 100 C, the mean of
the two held phases, without mismatch, on the schematic with the wider PMOS
loop reference of the time, against the same cells with XMPC as built.

Result: the wrong way. A narrower diode drops more across itself, so CP
fell and the top sources gained drain-source voltage (0.25 V against
0.20 V) while the cascodes lost it (0.04 V, 108 uS of output conductance).
The offset at fs and 100 C went from +38.5 to +51.2 uV. Not kept.
