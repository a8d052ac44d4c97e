DAC bench operating points, attempt 1
=====================================

Starting point
--------------

Every point of the dac bench's DC sweep over the 255 codes fell back to
dynamic gmin stepping, so a sample took about 148 CPU s at tt and the bench,
24 samples over three corners, was the longest part of CI. The first account
blamed the DAC's decode.

Change
------

Parallel units that share all four terminals became one instance with m and
the kit's mult (which scales their mismatch to the summed area): the DAC's 128
source and diode units and the bias cell's 16 reference units. OUT agreed with
the old netlist within 0.02 uV at every code tried without mismatch.

Run
---

``signoff sim signoff/ledger_null.toml dac --corner tt`` before and after, and
the clean-clone CI run of the configuration.

Figure
------

About 100 CPU s a dac sample at tt (was 148); the dac bench came to 51 CPU
minutes of CI. Every point still falls back to gmin stepping.

Outcome: kept for the time it saves; the fallback is not removed.
