noise, attempt 1
================

The stretch row is the input-referred thermal floor from .noise in one held
phase, fitted as white plus 1/f power over 10 to 300 kHz (benches/noise.sp).
It is an estimate, because ngspice has no periodic noise analysis.

Figures before (noise bench, commit aab1891, schematic): 29.640 nV/rtHz at
tt, 26.973 at ss_cold and 36.055 at ff_hot, against 30.

Where the noise came from
-------------------------

A .noise run of the bench deck at ff_hot with one summary point a frequency
gives each device's share at the output. At 100 kHz, input-referred:

============================= ============== ==============
device                        before (nV)    after (nV)
============================= ============== ==============
sinks XMS1, XMS2, each        22.5           14.3
input pair XM1, XM2, each     11.4           9.3
top sources XMP3, XMP4, each  6.7            3.5
input switches XS1, XS2, each 3.1            3.1
resistor units, each          1.3            1.3
total at 100 kHz              37.7           25.7
============================= ============== ==============

The sinks gave 71 % of the noise power. They ran at 13.5 uA with a gm of
171 uS (gm/Id 12.6, vdsat 0.145 V), more than the 133 uS of each pair device
at 9 uA, so their current noise referred through the pair's gm outweighed
the pair's own.

Change
------

- The pair's tail is 40 uA instead of 20 (XMT W = 160 um, L = 4 um, 32 PB
  units). The pair's gm at ff_hot rose from 133 to 248 uS.
- The sinks run at twice the current density. The NB diode unit is
  W = 10 um, L = 8 um at 5 uA (it was 20/8), and each sink is five units
  (W = 50 um, L = 8 um) for 25 uA, the 20 uA of its pair device and the 5 uA
  of its cascode branch. At ff_hot their vdsat is 0.19 V against 0.35 V
  across them, and gm/Id fell to 9.7. The other NB mirrors (XMNS, XMN4)
  were halved to keep their currents.
- The top sources (W = 68 um, L = 4 um, sized for the held offset) run at a
  lower gm than before, which halved their share.

The cascode branches stay at 5 uA. A larger branch current would add sink
current and noise for no gain in the floor.

Run and figures after
---------------------

`signoff sim signoff/ledger_null.toml noise --corner X`, commit 8096ed8,
schematic:

======== ============== ==============
corner   before (nV)    after (nV)
======== ============== ==============
tt       29.640         19.757
ss_cold  26.973         18.264
ff_hot   36.055         23.911
======== ============== ==============

The row is met at every corner. The cost is supply current (idd bench at tt,
79.9 to 98.0 uA against 280) and loop bandwidth. At ff_hot the crossover
moved from 0.71 to 1.28 MHz and the phase margin from 79.5 to 73.1 degrees
(75.7 at tt, 77.4 at ss_cold), and the low-frequency loop gain rose from 72.8
to 76.2 dB (84.4 dB at tt). Loop bench, same commit.
