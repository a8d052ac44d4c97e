Design failures
===============

Each entry is a failure met while building the first-cut circuit, with its
cause and the fix. Figures are from schematic simulations at the corner named.

Floating DAC cascode gate
-------------------------

The first held-phase operating point of the amplifier came out with OUT at
the rail. The bias cell left NCAS connected to nothing but a capacitor, so
the matrix was singular, every gmin and source stepping attempt failed, and
ngspice silently fell back to a transient operating point. NCAS now has its
own diode branch. The logs of every bench are read for "Transient op" when a
result looks wrong.

Top mirror out of headroom
--------------------------

With pfet_01v8 top sources, the mirror's diode node sat only 0.45 V above
ground at ss_cold (VSG 1.16 V at 10 uA), which left the NMOS cascode of the
diode branch at the edge of saturation. The top sources and PMOS cascodes are
pfet_01v8_lvt. The input pair stays pfet_01v8.

Low first-stage gain
--------------------

The first sizing gave 49 dB from the input to GP at tt and a loop gain of
58 dB. The top sources (L = 1 um at 10 uA) and the PMOS cascodes (L = 0.5 um)
set the output resistance, and the PMOS cascode was in triode at 75 mV in
because its gate bias put XP only 0.09 V below VDD. The cascode branches now
run at 5 uA with longer devices, and the cascode gate diode was resized so
that XP sits about 0.13 V below VDD. The loop gain at tt came to 69 to 74 dB
(Tian probe, held phase), and the longer devices of the held-offset fix below
raised it to 76 to 82 dB. That loop gain includes the feedback factor of
1/10; the plan's 90 dB is the open-loop gain into the network, 20 dB more.
The olgain bench measures that directly (OUT and GP over the pair's input
difference, loop closed, at 0.1 Hz) and agrees with the Tian figure plus
20 dB at 0.75 V. It meets 90 dB except at the ends of the output range at
the extreme corners: 86.42 dB at ss_cold with OUT at 1.5 V, where the
output PMOS leaves saturation sourcing 150 uA into the network, and
82.61 dB at ff_hot with OUT at 0.1 V, where GP rises to 0.36 V below VDD
and the stage-1 PMOS cascode keeps only 0.15 V. The first stage gives
66.86 dB there against the plan's 80 dB. A wider output PMOS, a higher or a
lower cascode bias, and a standard-threshold output PMOS each fixed one
corner and broke the other (doc/attempts, open-loop gain budget attempts 1
to 3); the gain_error and swing rows pass.

Output PMOS crushing the cascodes at ff_hot
-------------------------------------------

A 240/0.5 output PMOS, sized to stay saturated at VSD = 0.1 V while sourcing
160 uA at ss_cold, needs only 0.18 V of VSG at ff_hot. GP then sat 0.18 V
below VDD, the PMOS cascode went into triode, the class-AB loop lost control
and OUT could not go below 0.11 V with 10 mV in (10 % error). The output
PMOS is now 240/2 (W/L = 120), with the loop's reference diode scaled to
match. At ss_cold it leaves saturation near OUT = VDD - 0.1 V, and the swing
row still passes on the gain of stage 1.

Limit cycle after an input step
-------------------------------

With 3.3 pF Miller capacitors, a 75 to 150 mV input step at tt left OUT in a
6 MHz oscillation of 0.3 V peak to peak, although the held-phase loop showed
86 degrees of margin. During the step the Miller current (Cc times the slew
rate, about 20 uA) exceeded the 5 uA of the PMOS cascode branch, the cascode
turned off, and compensation was lost. The capacitors are now 1.5 pF each,
and a held-phase step from 75 to 150 to 10 mV settles cleanly at every
corner.

Unchopped offset from branch asymmetry
--------------------------------------

At ff_hot the held-phase offset was 194 uV, the same in both phases, so it
came from after the demodulator. The mirror's diode branch sat at other
potentials than the output branch (GL 0.14 V above GP), so the chopped top
sources still saw different drain voltages in the two branches. The diode
branch now carries a replica of the floating control, and the top sources
use the unit of the class-AB loop's reference diode, so that GL sits near
GP. The held-phase offset at ff_hot fell to 83 uV.

Loop gain read without loading
------------------------------

The first loop measurement broke the loop with a large inductor and read
-v(OUTA)/v(OUTF), which ignores the network's loading of the output stage
and read 84 dB where the loaded loop gain is 75 dB. The loop bench uses a
Tian probe, and its formula is tested against a two-port with known output
and load impedances. A sign slip in the current-injection term was caught by
that comparison.

Clock generator leakage at ff_hot
---------------------------------

The first clock generator drew 1.48 uA at ff_hot against 0.17 uA at tt.
pfet_01v8 at L = 0.15 um leaks about 97 nA per um at ff, 100 C and 1.98 V
(2.9 nA per um at L = 0.18 um). Every logic pfet is now L = 0.18 um, and the
block draws 0.30 uA at ff_hot.

Demodulator overlap too short
-----------------------------

With PD1 and PD2 fed straight back into each other's gates, the overlap was
only 0.22 to 0.41 ns, too short for switches that turn on above about 1 V.
Each PD phase is now released only after the other side's complement has
switched, through a long-L inverter (L = 3 um), which gives 1.6 to 3.8 ns
over the corners.

Amplifier stuck off after a supply ramp
---------------------------------------

With the DAC's reference stack cascoded from a separate NCAS branch, the
startup bench left OUT at 0 V at every corner: at VDD = 0 the cascodes were
off, IREF had no path, and the bench's ideal 5 uA source drove the IREF node
to over a kilovolt, which held the bias mirrors in a dead state. The
reference is now a diode-connected cascode stack, so IREF has a path from the
moment current arrives, and the IREF pin itself is the cascode gate of the
DAC mirror. OUT settles within 1 % by 19.5 us at tt.

MOS ladder dividing unevenly
----------------------------

A series pfet_01v8 MOS ladder of 250 um2 units (W = 12.5 um, L = 20 um) with
ideal terminations gave carry steps of -0.78 LSB at the MSB at tt and
-1.71 LSB at ff_hot, non-monotonic at nominal. In weak inversion the kit's
model does not split current between series devices as a ladder needs. The
DAC is a binary array of identical cascoded units instead; see the DAC row
of doc/design_review.rst. On the way, an uncascoded PMOS diode let the DAC
current drift by 0.37 % (its VSD follows VDD while the array's follows
ground), a single W = 2 um, L = 20 um mirror unit (0.6 % sigma) drifted by up
to 0.32 % at ff_hot under mismatch, and the models stop at L = 20 um, so
mirror units are two devices in series.

Held-code offset at ff_hot
--------------------------

The first whole sign-off run gave offset_held of up to 50.7 uV at ff_hot
(three of six seeds above 40 uV), always at 1.98 V and 100 C. The drift came
from the part of the first stage after the demodulator: at 100 C the PMOS
cascode sources (SP1, XP) differed by 2 mV and the folding nodes by 0.7 mV,
and those differences reach OUT through the output conductance of the top
sources, the sinks and the pair, the same in both phases. Longer sinks
(L = 8 um), NMOS cascodes (L = 4 um), top sources (L = 4 um) and PMOS
cascodes (L = 4 um) cut the nominal held-phase drift from 27 to 100 C at ff
from 30 to 16 uV, and the worst of six seeds to 27.0 uV. Longer demodulator
and top switches, tried first against leakage, moved nothing.

Slow DC sweep of the DAC bench
------------------------------

Every point of the dac bench's code sweep falls back to gmin stepping, so a
sample took about 100 to 250 CPU seconds. The first account blamed the
DAC's decode alone. Runs on the drawn-core amplifier (tt, one seed) showed
more than that. The first operating point needs gmin stepping from scratch,
with or without the DAC in the circuit. After a point solved by gmin
stepping, even a 0.1 uV step of the input fails Newton, under KLU and under
Sparse, at reltol 1e-3 as at 1e-6 and with 300 iterations. Started from a
nodeset of every node at the top and first level of ln_amp (Sparse only,
since KLU refuses a nodeset), the same input steps converge in about 8
iterations each, but code steps still fall back (197 of 255 points). A
nodeset of a few round values on the class-AB gates (GN, GL, GP, GNL) did
not help. A transient staircase of codes in place of the DC sweep took 86
CPU s at reltol 1e-5 with errors of 2 uV at OUT, no better.

What did help was the device count. Parallel units that share all four
terminals (the DAC's 128 source and diode units, the bias's 16 reference
units) became one instance each with m and the kit's mult, which scales
their mismatch to the summed area. OUT agrees with the old netlist within
0.02 uV at every code tried without mismatch, and a dac sample at tt went
from 148 to 102 CPU s, a trim sample from 240 to 275 to 145 to 165 CPU s.
The fallback itself stays (listed as dac_gmin). A later search on reduced
circuits found it without the DAC, the clock generator, the bias or the
core: stage 1 and the output stage alone, fed from ideal sources, fall back
at every point. There it follows the on top switch (pfet_01v8, 4/0.35, about
7 mV across it; a pfet_01v8_lvt or an L = 0.15 um device of the same width
cures it) and the off demodulator switches (about 0.5 mV across them). Loose
tolerances, pivot thresholds, shunt resistors and other gmin schedules did
not help (dac_gmin attempts 1 to 3 in doc/attempts). The switches are sized
for charge and leakage, not for the simulator, so they stay.

Planted fault out of date
-------------------------

The first CI run on a clean clone ended SIGNOFF FAIL in the faults check:
the demodulator patch no longer applied, because the demodulator switches
had been resized after the patch was written. The patch was made again from
the current cell and applied to a copy, where function_tt fails with OUT
138 % off.

Noise floor set by the sinks
----------------------------

At ff_hot the NMOS sinks gave 71 % of the input-referred noise power,
because their gm (171 uS) exceeded that of the pair (133 uS). A 40 uA tail
and sinks at twice the current density bring the floor to 23.9 nV/rtHz at
ff_hot (was 36.1); see doc/attempts/noise-1.rst.

One-sided edge transient
------------------------

The demodulator and top switch sets put their edge charge on SN1 and SP1,
which carry no Miller capacitor, and on XN and XP, which do, so the branches
settled differently after each edge and OUT gained +51 uV a period. Smaller
switch sets cut the code-0 offset at tt from +6.2 to +1.0 uV.

Held drift from the diode-side cascode
--------------------------------------

At ff and 100 C the diode-side PMOS cascode kept only 41 mV of margin,
because GL sat 25 mV above GP. Top sources at 68/4 put GL on GP; the nominal
drift fell from 15.7 to 3.5 uV.

Wide PMOS segments drift
------------------------

DAC segment devices of W = 8 um and wider drifted 0.4 to 0.5 % over supply
and temperature, because their output conductance in the kit's model is
several times that of a 4 um unit. Each segment is eight 4 um units.

Core layout
-----------

The first DRC run failed on mcon spacing and metal1 width at the corners of
the resistor tap ring; its contacts now sit on the top and bottom sides
only. Hard-coded A and C labels once landed on the wrong bus and LVS lost a
resistor end; the labels now come from the bus table.

Test offset of the wrong sign
-----------------------------

The first trim run with the test offset reported an untrimmed offset of
292 uV: the source was wired with its nodes swapped, so +150 uV went in as
-150 uV. The source's positive node now faces INP.

Trim code not loaded in the macro's mixed-signal run
----------------------------------------------------

`make macro` simulates cells/ledger_null.spice, the flow's placed cells as
the kit's transistor netlists beside ln_amp, at tt: reset, then TRIM = +40
and a 4-period TRIM_LOAD strobe. Under signoff's run the code first never
loaded (OUT moved 0.007 uV), while one run of the same deck by hand did.
The logic alone, on the same cells with a 1 us clock, showed why: at 20 ns
steps and the default trtol of 7 the two high_count flops missed captures,
so the count stuck at one, and the same run counted 00, 01, 10, 11 at
0.1 ns steps, with trtol=1 and with Gear integration. The truncation error
estimate let the step run over the flops' internal transitions. Gear alone
did not make the whole macro load; trtol=1 did, and the macro deck keeps
it. The RTL bench and the flow's static timing had passed throughout.

dac bench holds ringing under the trapezoidal rule
--------------------------------------------------

The first transient form of the dac bench (every code a hold of one
transient, trtol=100 to let the steps grow between codes) left OUT moving
by about 300 uV on every hold at tt, so the steps came out wrong by up to
9 uV. The trapezoidal rule rings undamped at the large steps of a hold.
Under Gear integration each hold ends on the operating point, within
0.03 uV a step of the DC sweep. Without breakpoints the steps also jumped
over some blends and missed codes (a step of -5.6 uV), so a pulse source
now sets a breakpoint at the start of every blend.

KLU in the trim fixture
-----------------------

With five blocks extracted, `.option klu` in the trim fixture left the first
transient of a sample unfinished after signoff's 15 minutes at tt, where
Sparse takes about 250 s for the whole sample. The fixture stays on Sparse.
The dac bench keeps KLU, which saves a quarter of its time there.

Extracted blocks double the clocked benches' CPU time
-----------------------------------------------------

Magic extracts one device a finger and keeps the dummies, so the amplifier
grew from about 300 device instances in the schematics to about 760, with
about 1400 wiring capacitors. A trim sample at tt went from 123 CPU s (core
and output stage extracted) to 220 to 257 s with five blocks, and the first
sign-off run with all six took 87 CPU minutes for the trim, 60 for the dac
bench and 41 for the gain bench, about 250 minutes in all against the 150
that a 2-core machine allows. Two changes brought it back:

- The trim fixture runs at trtol=20. Most timepoints fall on the clock
  edges (about 190 steps under 10 ns at each edge); a 2-period plateau
  moved by 0.04 uV input-referred against the default of 7, and the
  untrimmed intercepts of two seeds by at most 0.016 uV.
- Every row simulates Magic's extraction with its parallel fingers merged
  into one device of m = mult = N and its shorted dummies left out
  (scripts/merge_fingers.py), which keeps every wiring capacitor and takes
  about 300 devices. The loop bench gave the same margins to 0.001 degree
  at ff_hot, a trim sample took 109 CPU s at tt and a dac sample 37 to
  44 s. The kit scales a device's mismatch by sqrt(W L mult), so one draw
  of a merged device has the spread of its fingers summed; the draws fall
  in another order, so a seed is another sample than with the fingers
  apart.

Wider PMOS loop reference undone
--------------------------------

Doubling XMPD2 and the floating PMOS lifted VBPAB by 42 mV at ss_cold, which
the review of the built amplifier had asked for, but the held-phase offset
without mismatch then drifted by about 1 uV more from 27 to 100 C at tt, ss
and ff, and by 15 uV more at fs (38.5 against 22.8 uV). The sizes went back;
doc/records.rst shows the headroom that XMNS keeps.

Clock generator overlap after extraction
----------------------------------------

The first layout of ln_clkgen gave a PD overlap of 10.1 and 10.7 ns at
ss_cold against 0 to 10 ns. The long-L hold inverter drove a 15 fF wire
across the block's axis. Each hold inverter now sits in the other half,
beside the gates it drives; the wire fell to 7 fF and the overlap to 7.2 ns.
Extracted dead times are 30 to 40 % longer than the schematic's, from wire
load on the minimum-size delay and latch nodes.

DAC steps alternating after extraction
--------------------------------------

The first extracted ln_trimdac gave a smallest step of 0.105 uV at tt, and
at ss_cold OUT was still moving at the end of the hold for code -63. The
cascode bias line (pcas) ran beside the switch gate tracks and took a kick
at every code change, and an A or C gate beside the dump gate of the same
bit, which swings the other way, doubled its load. pcas now runs below the
tracks behind a VDD line, and the gate tracks are grouped by kind (all A
gates, then C, then dump).

Finger width in the kit's models
--------------------------------

The kit's MOS models depend on the width of each finger, so a schematic
device of W = 8 um in four fingers carries 2.94 uA where four drawn
devices of W = 2 um carry 2.65 uA at the same gate voltage (ln_bias, tt). In
ln_bias the PB and NCAS branches come out about 10 % lower extracted than
in the schematic, while the layout matches the schematic in LVS. Every row
now simulates the drawn units. In ln_stage1, 5 um fingers for the sinks
gave an exact common centroid but cost 2.6 degrees of margin against the
10 um sink unit of ln_bias, so the sinks keep 10 um fingers.

Held offset at ff with every block extracted
--------------------------------------------

The first sign-off run with all six blocks extracted missed offset_held at
ff_hot on every seed (51 to 85 uV against 40), with the worst at 1.62 V and
100 C, and the open-loop gain there fell to 69 dB. Held-phase operating
points without mismatch, with one block extracted at a time, put it on
ln_bias: at ff and 100 C the offset moved from -0.4 to +67.6 uV. The drawn
PB mirror (units of W = 2 um) gives 10 % less current than the schematic's
four-finger device, which had made up for the tail's 10 um fingers against
the 5 um PB diode. Drawn, the tail carried 36 uA while the sinks kept
25 uA, so each cascode branch carried 6.7 uA instead of 4.7; the top
sources' output conductance tripled and the PMOS cascodes lost their
margin when hot. The tail now has 18 fingers of 10 um: extracted, the
held-phase drift from 27 to 100 C without mismatch is -8 to -10 uV at ff,
under 3 uV at tt, ss and sf, and -17 to -33 uV at fs (doc/records.rst).
