Records of runs outside CI
==========================

These runs are make targets, kept out of CI for their length or because no
locked row judges them. Each section says what its figures come from: the
schematic, the core extracted, all six blocks extracted, or the model.

Supply and temperature crossings
--------------------------------

`make crossings` (scripts/crossings.tcl) runs the func and loop benches at
the crossings of 1.62 or 1.98 V with 0 or 100 C that the corners do not
cover. One run, on the cells of the commit that added this record:

======== ======== ======= =============== =============
corner   VDD (V)  T (C)   func error (%)  margin (deg)
======== ======== ======= =============== =============
ss_cold  1.62     0       0.045           82.8
ss_cold  1.98     0       0.040           82.8
ss_cold  1.62     100     0.048           82.6
tt       1.62     0       0.052           81.7
tt       1.98     100     0.060           81.5
ff_hot   1.62     100     0.127           79.9
ff_hot   1.98     0       0.059           80.1
ff_hot   1.62     0       0.063           80.3
======== ======== ======= =============== =============

The crossing of passives against transistors has its own section below.

CLK duty cycle
--------------

`make duty` (scripts/clock_duty.py) takes the code-0 intercept at tt, 27 C,
1.8 V through 50 Ohm, with the CLK high time moved against the low time.
It uses the trim's own ngspice driver and the kit's tt_mm section with the
seed given, not signoff's header. One run each:

====== ============ ============ ============ ============== ==============
seed   -10 ns (uV)  0 ns (uV)    +10 ns (uV)  -156 ns (uV)   +156 ns (uV)
====== ============ ============ ============ ============== ==============
1      +6.86        +7.43        +8.05
2      +0.81        +1.24        +1.64
3      +12.07       +10.45       +8.96        +35.26         -14.31
4      +2.32        +2.52        +2.73
5      -0.27        -1.51        -2.75
====== ============ ============ ============ ============== ==============

A 10 ns difference between the high and low times moves the offset by at
most 1.6 uV in these seeds, and 1 % of the period (156 ns) by up to 25 uV.
The CLK pin therefore requires high and low times equal within 10 ns, and a
2 uV line for it belongs in both offset budgets. The trim is taken with the
same clock as the part sees in use, so only a duty change after trim counts.

Demodulator timing
------------------

`make demod-timing` (benches/unit/demod_timing.sp) takes the code-0
intercept with a kit RC delay line moving the demodulator and top-switch
phases late or early against the input chopper. One run at each corner, no
mismatch, cells of the commit that added this record, core extracted:

======== ============ ================= =================
corner   nominal (uV) late (shift, uV)  early (shift, uV)
======== ============ ================= =================
tt       +0.87        10.1 ns, +3.34    -10.1 ns, +0.79
ss_cold  +2.15        13.0 ns, +3.33    -13.0 ns, +1.49
ff_hot   -5.35        8.4 ns, -3.07     -8.4 ns, -4.77
======== ============ ================= =================

A demodulator 8 to 13 ns late moves the offset by at most 2.5 uV, and early
by at most 0.7 uV. The delay line's shift follows the corner, so it is not
exactly 10 ns.

Passives against transistors and skewed process
-------------------------------------------------

`make crossings` also runs func, loop and clkgen, and an operating point of
the output stage with CLK held and 75 mV in, at corners of its own
(scripts/crossings.toml): ss with res and cap low at 1.62 V, 0 C, ff with
res and cap high at 1.98 V, 100 C, and sf and fs at 1.62 V, 0 C and at
1.98 V, 100 C. One run on the cells of the commit that added this record,
core extracted (output_op with --schematic, because its probes name inner
devices):

========== ========== ======== ============= ============= ==========
corner     func (%)   PM (deg) dead time (ns) overlap (ns) XMON (uA)
========== ========== ======== ============= ============= ==========
ss_rc_low  0.062      74.5     27.1          3.8           9.5
ff_rc_high 0.075      76.4     34.7          1.6           18.2
sf_cold    0.053      76.6     26.7          3.6           11.5
fs_cold    0.054      73.9     35.1          3.2           9.7
sf_hot     0.057      76.6     24.7          1.8           16.6
fs_hot     0.166      73.3     32.0          1.8           16.0
========== ========== ======== ============= ============= ==========

XMON is the output NMOS current, the class-AB loop's least current at
OUT = 0.75 V, where the PMOS (81 to 99 uA) also sources the network. No
block stopped working and no row's limit was missed at these crossings. The
same run repeated the supply and temperature crossings at the three corners
with func from 0.045 to 0.094 % and margins from 72.9 to 77.4 degrees.

Clock generator after extraction
--------------------------------

`make blocks` runs the clock generator's block bench (benches/unit/clkgen.sp)
with every block extracted. One run on a fresh clone of commit 9a6d729,
against the plan's 15 to 80 ns of dead time and 0 to 10 ns of PD overlap
with both PD edges inside the dead time:

======== ================ ============== ================= ===========
corner   dead time (ns)   overlap (ns)   PD edges inside   IDD (uA)
                                         dead time (ns)
======== ================ ============== ================= ===========
tt       35.8, 35.8       4.5, 4.5       15.8, 15.5        0.20
ss_cold  53.4, 53.5       7.2, 7.2       23.4, 22.8        0.17
ff_hot   27.1, 27.1       3.1, 3.1       12.0, 12.0        0.37
======== ================ ============== ================= ===========

Each pair is the falling and the rising CLK edge. Extracted, the dead time
is 30 to 40 % longer than the schematic's (26.7, 38.0 and 20.6 ns), from
the wiring on the minimum-size delay and latch nodes; ss_cold's overlap
keeps the least margin.

IREF pin and the DAC cascode
----------------------------

IREF is the reference mirror's gate, and the reference and DAC cascodes
take their gate from NCAS. Operating points of the whole amplifier with the
clock held high, 75 mV in, IREF fed from the benches' pfet_01v8 mirror on
VDD, schematic, no mismatch (a scratch copy of benches/unit/output_op.sp
with prints):

========== ======= ======= ========= ========= ================ ================
corner     VDD (V) T (C)   IREF (V)  NCAS (V)  mirror drain (V) DAC cascode VDS
========== ======= ======= ========= ========= ================ ================
tt         1.80    27      0.775     0.995     0.380            0.521
ss_cold    1.62    0       0.800     1.042     0.386            0.269
ff_hot     1.98    100     0.743     0.957     0.411            0.824
sf         1.80    27      0.746     0.947     0.364            0.498
fs         1.80    27      0.805     1.044     0.397            0.542
ss         1.62    100     0.783     1.065     0.470            0.384
ff         1.98    0       0.762     0.942     0.334            0.702
fs         1.62    0       0.810     1.037     0.372            0.331
sf         1.62    0       0.751     0.940     0.340            0.287
========== ======= ======= ========= ========= ================ ================

The pin stays within 0.74 to 0.81 V, so the feeding mirror keeps at least
0.81 V at 1.62 V. Before, the pin sat at 1.46 V (tt) to 1.53 V (ss_cold),
and the DAC cascode had 2.6 mV across it at ss_cold. The mirror units'
drains sit 0.33 to 0.47 V above VSS against a saturation voltage of 0.14
to 0.19 V. With ln_bias extracted the pin sits at 0.775 V at tt.

Output stage's loop reference at ss_cold
----------------------------------------

XMNS sets the PMOS translinear loop's reference current from NB, and at
ss_cold its drain (VBPAB) sits low. The same scratch deck, schematic,
clock held high, 75 mV in:

============================ ========== ========== =========== ==========
case                          XMNS (uA)  VDS (V)    VDSAT (V)   XMON (uA)
============================ ========== ========== =========== ==========
tt, nominal                   4.50       0.681      0.158       13.2
ss_cold, nominal              4.38       0.217      0.145       10.0
ss_cold, six mismatch seeds   4.38-4.64  0.210-0.217 0.145-0.149 9.0-10.5
============================ ========== ========== =========== ==========

XMNS keeps 64 to 72 mV over its saturation voltage, and its current is
2.7 % below tt, mostly through its output conductance; the quiescent
current follows the process more than this. The loop keeps 76 to 78
degrees of margin at ss_cold and the swing row is met there, so the
reference was left as it is (doc/design_review.rst).

Held code at the skewed process corners
---------------------------------------

The sign-off corners hold the trimmed code at the tt, ss and ff processes
only. `make held-skewed` (scripts/skewed.toml) runs the trim bench, with
its test offset, at the sf and fs processes, 1.8 V and 27 C, six seeds
each, every block extracted:

One run, on commit 7664b08 (every block extracted with its fingers merged,
as every sign-off row simulates it):

======= ====== ============= =========== ========= ========= =============
process seed   untrimmed     trimmed     held      ripple    worst held at
                (uV)          (uV)        (uV)      (mV)
======= ====== ============= =========== ========= ========= =============
sf      1      0.236         0.128       9.614     21.2      1.98 V, 100 C
sf      2      1.016         1.125       3.316     22.1      1.62 V, 100 C
sf      3      6.661         0.686       9.619     10.3      1.98 V, 100 C
sf      4      2.893         0.823       3.447     2.2       1.62 V, 100 C
sf      5      8.213         0.376       6.526     21.7      1.98 V, 100 C
sf      6      4.986         0.931       3.962     5.7       1.62 V, 100 C
fs      1      2.241         0.318       39.637    21.3      1.98 V, 100 C
fs      2      0.895         0.842       43.897    22.0      1.98 V, 100 C
fs      3      4.279         0.872       25.072    10.1      1.98 V, 100 C
fs      4      4.484         0.919       30.894    2.0       1.98 V, 100 C
fs      5      5.899         0.016       14.804    21.4      1.62 V, 100 C
fs      6      3.016         0.911       24.622    5.8       1.98 V, 100 C
======= ====== ============= =========== ========= ========= =============

The trimmed offset stays below 1.2 uV at both processes. The held code
stays below 10 uV at sf, but at fs it reaches 14.8 to 43.9 uV, over the
specification's 40 uV on one seed of six; the locked rows judge the tt, ss
and ff processes only, where the same run's worst is 16.6 uV. The fs
figure stands in signoff/pending with three recorded attempts
(doc/attempts/held_skewed-*.rst). A trim sample took 94 to 118 CPU s.

Held-phase operating points without mismatch show where the held offset
drifts (scripts/held_phase_offset.py on the six extracted netlists that
`signoff extract` writes, 15 and 30 mV in, mean of the two held phases):

======= ======== ========= ========= ========= =========================
process VDD (V)  0 C (uV)  27 C (uV) 100 C (uV) drift, 27 to 100 C (uV)
======= ======== ========= ========= ========= =========================
tt      1.8      +1.44     +0.88     -1.91     -2.8
ss      1.8      +1.28     +0.74     -1.42     -2.2
sf      1.8      +1.06     +0.52     -1.90     -2.4
ff      1.62     +2.22     +1.69     -4.32     -6.0
ff      1.8      +1.68     +1.13     -6.67     -7.8
ff      1.98     +1.27     +0.66     -8.82     -9.5
fs      1.62     +3.45     +3.17     -13.77    -16.9
fs      1.8      +2.33     +2.01     -23.90    -25.9
fs      1.98     +1.83     +1.35     -31.61    -33.0
======= ======== ========= ========= ========= =========================

The drift comes from ln_stage1's top stack. At fs and 100 C the lvt top
sources' gate-source drop falls to about 0.30 V at 5 uA, and it must hold
their own drain-source drop (0.20 V), the top switch and the PMOS cascodes
XMC3 and XMC4, which are then left at their saturation voltage (0.09 V).
Their output conductance rises from about 1 to 19 uS, and the few mV
between GL and GP become unchopped current. Moving CP up or down only
trades the cascodes' margin for the top sources' (tried on the schematic:
the top sources left saturation at every corner, or fs moved further). The
cure is a wider top stack, which needs the top sources and the output
PMOS resized together so that GL stays on GP. Until then the held-offset
budget carries a line for it: 10 uV at ff, which the sign-off rows
include, and 33 uV at fs, which they do not and which, with the mismatch
terms, leaves no margin there.

Resistance balancing
--------------------

`make balance-record` runs the balance bench (scripts/balance.py) at tt,
27 C, 1.8 V for six mismatch seeds. For each seed it takes the code-0
intercept through 50 Ohm with the core extracted, once as drawn and once
with Rb bypassed by 1 mOhm across it in a copy of ln_amp, so that A sees the
50 Ohm source alone while C still sees R1 || R2. No test offset is applied.
One run, on the cells of the commit that added this record (the DAC and bias
units already merged):

====== ================== ==================
seed   Rb in place (uV)   Rb bypassed (uV)
====== ================== ==================
1      -0.527             -0.854
2      -5.383             -5.716
3      -4.941             -5.271
4      +3.959             +3.625
5      +2.800             +2.473
6      +0.545             +0.216
====== ================== ==================

Bypassing Rb moves every seed by -0.33 uV, the same within 0.01 uV, so the
net DC current into the input nodes is about 0.4 nA (0.33 uV over the
850 Ohm that bypassing removes). The spread over the seeds comes from the
pair, the chopper and the stages after it, which resistance balancing does
not address; the trim removes it.

Trim yield on the model
-----------------------

`make model-yield` (scripts/model_yield.py) draws 1000 parts of the
real-number model with seed 1 from the spreads of signoff values.csv
files, and trims each with trim() of trim/ln_trim.py. The tester on the
model answers every plateau from Icarus. The parts that wait for a plateau
at the same source resistance run together in one vvp run of
model/ln_amp_yield_bench.sv, one ln_amp_model instance a part, so 1000
parts take ten runs. Each plateau averages 256 clock periods
(measure.TESTER_PERIODS) and carries seeded white noise at INP, one normal
a plateau with the spread of a 256-period mean of the 36 nV/rtHz floor
(0.40 uV rms, 0.9 uV on an intercept).

================= ======================================================= ==================
Model term        Drawn from                                              Value
================= ======================================================= ==================
VOS0              zero-mean normal with the rms of offset_untrimmed       4.200 uV rms
I_BIT0 to I_BIT6  model defaults times one normal a part, with the mean   2.4415 nA, 0.284 %
                  and spread of the LSB from trim_step (both signs)
GAIN              10 V/V times one normal a part                          0.5 % rms
held drift        zero-mean normal, variance mean(held^2 - trimmed^2)     8.457 uV rms
================= ======================================================= ==================

The inputs were the values.csv files of three partial runs of `signoff sim`
on the schematic, none of them a sign-off: the trim bench at ff_hot
(6 mismatch samples) and at tt (2 samples), and the dac bench at tt
(2 samples). They hold no gain_error rows, so the gain error took the
script's stated default, the specification's 0.5 %, as an rms. The output
says so.

We made one run of each column with these three files. The first is
`make model-yield` as the trim runs in production. The second adds
`--test-offset`, which puts the trim bench's 150 uV test input in series
with INP, alternating in sign from part to part, so that every part trims a
code near plus or minus 68 as in sign-off. Every figure is from the model.

========================= ==================== ====================
Figure                    production           150 uV test input
========================= ==================== ====================
trimmed below 10 uV       1000 of 1000         1000 of 1000
held below 40 uV          1000 of 1000         1000 of 1000
held below 20 uV          969 of 1000          970 of 1000
trims failed              0                    0
worst trimmed             4.504 uV, code +1    3.997 uV, code +70
worst held                32.336 uV, code +2   31.319 uV, code -67
worst untrimmed           15.228 uV            15.228 uV
codes set                 -7 to +7             -75 to +74
Icarus CPU                76 s                 86 s
========================= ==================== ====================

The trimmed and held figures are what the tester measures at the shunt, so
each carries one intercept's noise. Part 926, the worst trimmed one, has a
VOS0 of -0.60 uV. The noise of its verify plateaus moved it from code 0 to
+1, which leaves 1.6 uV in the model, and its measured offset was 4.5 uV.
The held figures are set by the drift draw, so the two columns give nearly
the same ones.

A later run read the values.csv of the clean-clone sign-off run at commit
bc8dd88 (18 trim samples and 24 dac samples over tt, ss_cold and ff_hot,
core extracted), in production mode: untrimmed offset 3.815 uV rms, held
drift 7.535 uV rms, LSB 2.4528 nA with 9.2 % spread (the step differs from
corner to corner, and the script takes all three corners as one spread),
gain error 0.093 % rms. 1000 of 1000 parts trimmed below 10 uV (worst
4.520 uV at code +1), 1000 of 1000 stayed below 40 uV held (worst
28.707 uV) and 986 below 20 uV; 55 s of Icarus CPU.

What this run leaves out:

- The model has no supply or temperature term. The held offset is the
  trimmed one plus one drift draw a part, the same at all four held
  conditions. Its spread comes from transistor samples that trimmed codes
  near plus or minus 68 with the test input, so it contains the DAC's own
  drift at those codes, also for the production column.
- All seven bit currents of a part scale together, so the DAC has no
  differential nonlinearity (trim_monotonic is not read), and positive and
  negative codes differ only by R_POS against R_NEG. Rb and R1 || R2 are
  900 Ohm in every part, with no resistor mismatch.
- RIPPLE is zero, as in the model's nominal runs, and OUT_LOW and OUT_HIGH
  are 0 and 1.8 V, which no plateau reaches.
- The noise is the white floor of the ff_hot noise bench, an estimate from
  .noise on the schematic. It has no 1/f part.
- The spreads come from 8 trim samples and 2 dac samples on the schematic,
  at two corners, with no ss_cold and nothing extracted. With so few
  samples an rms is uncertain by about a quarter. No gain error row was
  read.
- No locked row judges this yield, and CI does not run it.

The macro at typical
--------------------

`make macro` runs scripts/macro_run.py as the bench macro at tt, 27 C,
1.8 V, nominal, with ln_core extracted, the other analog blocks as
schematics and the trim control logic as the flow's placed cells on the
kit's transistor netlists (cells/ledger_null.spice). RST_N is released at
1.5 periods, TRIM holds +40 throughout, TRIM_LOAD is high from 5.25 to 9.25
periods, and 15 mV is applied through 50 Ohm. OUT is averaged over periods
3 to 5 and 12 to 14. One run, on the commit that added this record:

============================ ==========================
code before the load         0 (SIGN and MAG read back)
code after the load          +40
OUT before, after            0.149926 V, 0.150852 V
move, input-referred         92.6 uV
step a code                  2.316 uV
CPU                          about 475 s
============================ ==========================

The step agrees with the dac bench's mean step at tt (2.20 to 2.32 uV over
its seeds). The deck runs with trtol=1, because at the default the flops of
the cells missed captures at 20 ns steps (doc/failures.rst).
