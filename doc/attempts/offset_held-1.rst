offset_held, attempt 1
======================

Figure before: 50.655 uV at ff_hot, seed 6, at 1.98 V and 100 C (whole
sign-off run of the first-cut schematic; three of six ff_hot seeds above the
40 uV limit).

Change: the first stage's devices after the demodulator were lengthened
(sinks L = 8 um, NMOS cascodes L = 4 um, top sources L = 4 um, PMOS cascodes
W = 320 um, L = 4 um), after a held-phase intercept showed that the
unchopped offset drifted by 30 uV from 27 to 100 C at ff without mismatch.

Run: `signoff sim signoff/ledger_null.toml trim --corner ff_hot`, six seeds,
schematic.

Figure after: 27.037 uV worst (seed 5), six values from 13.55 to 27.04 uV.
The row is met at ff_hot; the stretch limit of 20 uV is not.
