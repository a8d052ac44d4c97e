ledger-null datasheet
=====================

ledger-null is a chopper-stabilized current-sense amplifier for on-die
power telemetry on SKY130. It amplifies the drop across a ground-return
shunt by exactly 1 + R2/R1 = 10 into a class-AB rail-to-rail output for the
telemetry ADC. Its input-referred offset is trimmed in production below
10 uV by two means: resistance balancing, a 900 Ohm resistor Rb equal to
R1 || R2 in series with INP so that both chopper inputs see the same
impedance, and a signed 8-bit trim DAC that injects current into Rb for
positive codes and into R1 || R2 for negative ones.

The macro ledger_null holds the analog top ln_amp and the trim control
logic. Every analog block is hand-written SPICE on the kit's devices and is
drawn in Magic from the kit's device generators to one floorplan
(floorplan.rst); every figure below simulates all six blocks extracted. The
logic is placed and routed on sky130_fd_sc_hd by the kit's OpenROAD flow.

.. image:: floorplan.png
   :width: 500

Ports
-----

=============== ============ ==================================================
Pin             Kind         Use
=============== ============ ==================================================
VDD, VSS        supply       1.62 to 1.98 V
INP             analog in    shunt high side, 0 to 152 mV, through Rb
INN             analog in    shunt low side; carries R1's current (up to 152 uA),
                             so at most 0.5 Ohm to the shunt
OUT             analog out   0.1 V to VDD - 0.1 V into 10 pF
IREF            analog in    5 uA sourced into the pin, which sits at 0.74 to
                             0.81 V (a pfet mirror on VDD feeds it)
CLK             digital in   64 kHz, high and low times equal within 10 ns
RST_N           digital in   asserted low asynchronously, released on the
                             second CLK rise after it rises
TRIM[7:0]       digital in   trim code, two's complement
TRIM_LOAD       digital in   load strobe for TRIM
=============== ============ ==================================================

Conditions
----------

=================== ===================================
Supply              1.62 to 1.98 V
Temperature         0 to 100 C
Clock               64 kHz (15.625 us)
Load                10 pF at OUT
Trim                at 27 C and 1.8 V, through 50 Ohm
=================== ===================================

Loading a trim code
-------------------

TRIM must be stable from one CLK period before the TRIM_LOAD rise to six
periods after it. The logic samples TRIM_LOAD through a two-flop
synchroniser and loads the code on the third consecutive synchronised high,
4 to 5 periods after the rise, once a strobe. A strobe shorter than 2
periods never loads, and one of 4 periods or longer always does. Code -128
is held at -127.

After reset the code is 0. The logic releases its reset on the second CLK
rise after RST_N rises, and a strobe loads only after TRIM_LOAD has been low
at a later CLK rise, so TRIM_LOAD must stay low for at least three CLK
periods after RST_N rises. A strobe that starts sooner can be ignored, and
one high across the release always is. The code then stays 0.

The production trim (trim/ln_trim.py) applies 15 mV and 30 mV through
50 Ohm at code 0 and takes the offset as the intercept, measures the step at
a second code, sets the nearest code and verifies it and its neighbour. A
tester must average 256 clock periods (4 ms) a plateau, which keeps the
intercept's noise at 0.56 uV rms at the measured floor (22.4 nV/rtHz).

Results
-------

The figures below are from `signoff run` in `.ci/run` on a clean clone of
commit 7664b08, which ended SIGNOFF PASS for all seven configurations; a
later clean-clone run of 4d1a6fe gave the same figures.
Every row simulates all six blocks extracted from their layouts (Magic's
extraction with parallel fingers merged, which signoff calls "configured"
netlists). Worst is over tt, ss_cold and ff_hot and the mismatch seeds
each row asks for. Rows marked "own" are the project's rows beside the
specification's.

.. list-table::
   :header-rows: 1
   :widths: 22 18 16 18 26

   * - Row
     - Limit
     - Worst
     - Where
     - From
   * - function_tt
     - at most 1 %
     - 0.052 %
     - tt
     - transistors, all six blocks extracted
   * - function
     - at most 1 %
     - 0.094 %
     - ff_hot
     - transistors, all six blocks extracted
   * - startup
     - at most 200 us
     - 19.5 us
     - every corner
     - transistors, all six blocks extracted
   * - phase_margin
     - at least 55 deg
     - 70.5 deg
     - ff_hot
     - transistors, all six blocks extracted
   * - offset_trimmed
     - at most 10 uV
     - 1.86 uV
     - ff_hot, seed 6
     - transistors, all six blocks extracted
   * - offset_held
     - at most 40 uV
     - 16.6 uV
     - ff_hot, seed 1
     - transistors, all six blocks extracted
   * - offset_held_stretch
     - at most 20 uV
     - 16.6 uV
     - ff_hot, seed 1
     - stretch, met
   * - offset_untrimmed
     - reported
     - 0.03 to 7.99 uV
     - 18 samples
     - transistors, all six blocks extracted
   * - trim_step
     - 1.6 to 3 uV
     - 1.95 to 2.63 uV
     - ff_hot, ss_cold
     - transistors, all six blocks extracted
   * - trim_range
     - at least 200 uV
     - 247 uV
     - ff_hot, seed 5
     - transistors, all six blocks extracted
   * - trim_monotonic
     - at least 0 uV
     - 0.93 uV
     - ff_hot, seed 3
     - transistors, all six blocks extracted
   * - gain_error
     - at most 0.5 %
     - 0.154 %
     - ff_hot, seed 3
     - transistors, all six blocks extracted
   * - swing
     - at most 1 %
     - 0.105 %
     - ss_cold
     - transistors, all six blocks extracted
   * - supply_current
     - at most 280 uA
     - 107.0 uA
     - tt
     - transistors, all six blocks extracted
   * - noise
     - at most 30 nV/rtHz
     - 22.4 nV/rtHz
     - ff_hot
     - stretch, an estimate from .noise
   * - model_agreement
     - at most 4 uV
     - 0.123 uV
     - ss_cold
     - model against transistors, all six blocks extracted
   * - logic_bench
     - 0 failures
     - 0
     -
     - RTL and model in Icarus
   * - logic_reset
     - 0 unknown outputs
     - 0
     -
     - RTL in Icarus
   * - flow_setup
     - at least 0 ns
     - 4.50 ns
     - slow library
     - routed logic, OpenSTA
   * - flow_hold
     - at least 0 ns
     - 0.112 ns
     - fast library
     - routed logic, OpenSTA
   * - flow_routed
     - 0 violations
     - 0
     -
     - routed logic
   * - step_ringing (own)
     - at most 1 mV
     - 0.000001 mV
     - tt
     - transistors, all six blocks extracted
   * - startup_late (own)
     - at most 200 us
     - 50.8 us
     - tt
     - transistors, all six blocks extracted
   * - trim_least_step (own)
     - at least 0.25
     - 0.427
     - ss_cold, seed 3
     - transistors, all six blocks extracted
   * - chopper_ripple (own)
     - reported
     - 2.0 to 22.1 mV at OUT
     - 18 samples
     - transistors, all six blocks extracted
   * - open_loop_gain (own)
     - at least 90 dB
     - 83.78 dB
     - ff_hot, OUT 0.1 V
     - stretch, missed; the plan's budget
   * - stage1_gain (own)
     - at least 80 dB
     - 68.58 dB
     - ff_hot, OUT 0.1 V
     - stretch, missed; the plan's budget

Each drawn block's own configuration passed drc, lvs and its locked row
in the same run (phase margins of 67.8 to 73.6 degrees for the core, the
first stage and the output stage, the function row of the clock generator
at 0.050 to 0.142 %, start-up of the bias generator at 19.5 us, and trim
steps of the DAC of 1.96 to 2.58 uV). Every planted fault was caught: the
demodulator phase swap (function_tt), the swapped DAC ladder switch
(model_agreement), the load on the second synchronised high (logic_bench)
and the swapped chopper gates in the layout (lvs). The smallest single DAC
step of the run was 0.93 uV.

Chopper ripple
--------------

Under mismatch the chopper leaves the first stage's offset as a square
wave at OUT at the clock frequency. The chopper_ripple row measured 2.0 to
22.1 mV peak to peak at OUT over the run's 18 samples (0.2 to 2.2 mV
input-referred), nearly the same at every corner for a given seed. An ADC
must average OUT over whole chopper periods, as the trim does, until the
ripple-reduction loop lands; a sample taken at an arbitrary time carries
up to half the ripple as error, a hundred times the trimmed offset.

Curves
------

Every plot is made by scripts/datasheet_plots.py from the files that the
benches of the run named above wrote (`python3 scripts/datasheet_plots.py
build/signoff/ledger_null doc build/balance`), except the balance plot,
which is from the record run of doc/records.rst with the core extracted.

OUT against the input at each corner, from the gain bench (nominal), with
the endpoint gain error:

.. image:: plot_transfer.png

Input-referred correction against the trim code, first mismatch seed at
each corner, from the dac bench:

.. image:: plot_trim_code.png

Loop gain and phase with the chopper held in each phase, tt, from the loop
bench:

.. image:: plot_loop.png

Untrimmed, trimmed and held offset over the mismatch seeds at each corner,
from the trim bench (the limits of 10 and 40 uV dotted):

.. image:: plot_offsets.png

OUT less its two-period mean, 15 mV in, code 0, over two periods of the
trim's first transient at tt, one curve a mismatch seed. The square wave is
the chopped first-stage offset; the transient at each clock edge reaches
about 4 mV and settles within 0.5 us:

.. image:: plot_ripple.png

Resistance balancing
--------------------

`make balance-record` takes the code-0 intercept over six seeds at tt with
Rb in place and with Rb bypassed (doc/records.rst). Bypassing Rb moves
every seed by -0.33 uV, so the net DC current into the input nodes is about
0.4 nA. The spread over the seeds comes from the pair, the chopper and the
stages after it, which the trim removes.

.. image:: plot_balance.png

Model
-----

model/ln_amp_model.sv is a real-number model for the logic bench and for
records too long for transistors::

    OUT   = clip(G (VINP - VINN + VOS0 + VTRIM) +- RIPPLE/2, OUT_LOW, OUT_HIGH)
    VTRIM = +I(MAG) R_POS for SIGN = 0, -I(MAG) R_NEG for SIGN = 1
    I(MAG) = sum of I_BITk over the set bits of MAG

====================== ==========================================================
Parameter              Block simulation that gives it, at the corner judged
====================== ==========================================================
G                      1 + R2/R1 from an operating point of the extracted core
R_POS                  Rb from the same operating point, plus the 50 Ohm source
R_NEG                  R1 || R2 from the same operating point
I_BIT0 to I_BIT6       ln_trimdac fed by ln_bias, one bit on at a time, A and C
                       held at their levels in ln_amp
VOS0                   the tester's code-0 intercept of the whole amplifier
RIPPLE                 OUT with CLK held high less OUT with CLK held low,
                       in one mismatch sample
OUT_LOW, OUT_HIGH      OUT with the input overdriven both ways
====================== ==========================================================

The model bench compares the model's intercept with the transistors' at
codes -68, +40 and +100 (row model_agreement). On the nominal circuit the
two held phases agree within 1e-11 V, so the bench takes RIPPLE from one
fixed mismatch sample (seed 2: 13.9 to 14.3 mV at the three corners in the
run named above); the model
yield draws each part's ripple from the spread of the chopper_ripple row.

`make model-yield` trims 1000 model parts drawn from the spreads of a
sign-off run with the tester's averaging and noise (doc/records.rst). The
model has no supply or temperature term, so the held figure there adds one
drift draw a part.

Not met
-------

signoff/pending lists every row and part that is not met, with its reason.
At the run named above these were: the trim DAC is segmented, with a MOS
ladder for the four LSBs only, where the specification names a MOS-ladder
DAC; the open-loop gain budget of the plan; and every point of the dac
bench falls back to gmin stepping. Each now has three recorded attempts.

The plan's gain budgets are printed by the olgain bench as the project's
stretch rows open_loop_gain and stage1_gain (loop closed, clock held in each
phase, 0.1 Hz, ln_core extracted, other blocks as schematics; `signoff sim`
at each corner, the same in both phases; the sign-off run named above gave
the same worst figures). They gate nothing:

=======  ============================  ============================
Corner   open-loop gain, OUT 0.1 /     first-stage gain, OUT 0.1 /
         0.75 / 1.5 V (plan: 90 dB)    0.75 / 1.5 V (plan: 80 dB)
=======  ============================  ============================
tt       98.1 / 104.5 / 104.7 dB       81.5 / 85.7 / 86.7 dB
ss_cold  98.2 / 104.4 / 86.4 dB        82.3 / 84.7 / 85.2 dB
ff_hot   82.6 / 96.4 / 104.1 dB        66.9 / 78.8 / 84.8 dB
=======  ============================  ============================

At 0.75 V they agree with the loop bench's loop gain plus the 20 dB of the
feedback factor. The worst, 82.6 dB, still leaves the finite-gain part of
the gain error at 10 / 13500 = 0.074 %, inside the gain_error row's margin.

Macro
-----

In `make macro` (doc/records.rst) the whole macro at tt, with the logic as
the flow's placed cells on the kit's transistor netlists, loaded code +40
through TRIM and TRIM_LOAD, and OUT moved by 92.6 uV input-referred, 2.316 uV
a code, against the dac bench's 2.20 to 2.32 uV at tt.
