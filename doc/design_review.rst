Design review
=============

The plan was reviewed before any design work, and a second review of the
plan followed. This table keeps each failing case that held, its severity,
what was done, and the test or run that covers it. Figures are from
schematic simulations of the first-cut transistors (kind models, no layout
yet); later rows name their own runs.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Monticelli control in pfet_01v8 has no quiescent point at ss_cold
       (floating PMOS gate at -0.5 V).
     - blocks function, swing, gain, loop
     - The PMOS half of the translinear loop (output PMOS, floating PMOS,
       reference diodes) is pfet_01v8_lvt. Each loop stays in one device
       type.
     - Rows function, swing and phase_margin at ss_cold; the held-phase step
       runs of doc/failures.rst at every corner; the operating-point table
       at the head of ln_output's file (held phase, 10, 75 and 150 mV in, at
       every corner).
   * - 2
     - An output criterion of 160 uA at VDD - 0.1 V admits a triode output
       PMOS and 1 to 6 % of incremental gain error.
     - blocks swing
     - Not taken as planned. A PMOS saturated at VSD = 0.1 V and 160 uA at
       ss_cold sits 0.18 V below VDD at ff_hot and crushes the first
       stage's top stack (doc/failures.rst). The PMOS is 240/2; at ss_cold
       it leaves saturation near VDD - 0.1 V and the first stage carries the
       loop.
     - Row swing at ss_cold (met, 0.136 % worst end). The olgain bench
       (own stretch row open_loop_gain, loop closed, held phase, OUT at 0.1,
       0.75 and 1.5 V) prints the open-loop gain into the network: 86.42 dB
       at ss_cold with OUT at 1.5 V and 82.61 dB at ff_hot with OUT at 0.1 V
       against the plan's 90 dB, at least 96.36 dB elsewhere; listed as
       open_loop_gain in signoff/pending after three recorded attempts.
   * - 3
     - A 60 dB first stage gives 0.51 % of gain error against 0.5 %.
     - blocks gain_error at 3 sigma
     - First stage lengthened and run at 5 uA a branch. The olgain bench
       (own stretch row stage1_gain) gives at least 81.54 dB at tt and
       ss_cold but 66.86 dB at ff_hot with OUT at 0.1 V and 78.83 dB there
       at 0.75 V (listed as stage1_gain after three recorded attempts). The
       gain_error row, which this budget serves, is met.
     - Row gain_error, 8 seeds at every corner.
   * - 4
     - A demodulator on non-overlapping phases opens the cascode branches at
       every edge and moves the offset by 25 to 56 uV.
     - blocks offset_held
     - The demodulator and top switches run on PD1 and PD2, which overlap by
       1.6 to 3.8 ns with both edges inside the 21 to 41 ns dead time of PH1
       and PH2.
     - Trim rows; the clock generator's block bench at every corner. The run
       with the demodulator timing moved by plus and minus 10 ns is not done
       yet and is listed.
   * - 5
     - An nfet top switch at VDD - 0.17 V does not conduct.
     - blocks a block
     - pfet top switches on PD1_N and PD2_N from the demodulator's own
       driver stage (edges within 0.22 ns).
     - Rows function and phase_margin; the clock generator's block bench.
   * - 6
     - The held-offset budget did not add up (41 to 49 uV against 40).
     - degrades offset_held
     - Cascoded DAC mirror (0.16 % drift worst under mismatch), reltol 1e-4
       with a 20 ns step, every extreme budgeted.
     - Row offset_held; the plateau repeatability test.
   * - 7
     - Trim step at ss_cold up to 3.02 uV with the bias generator's 10 %.
     - degrades trim_step
     - The DAC reference is IREF through one cascoded 1:16 mirror of the
       same unit as IREF's own reference stack.
     - Row trim_step, 8 seeds at every corner.
   * - 8
     - The model's trim term had no resistance.
     - blocks model_agreement
     - The model's trim term is +I(code) (Rb + Rs) for positive codes and
       -I(code) (R1 || R2) for negative ones, both from an operating point
       of the extracted core at the corner's temperature.
     - Row model_agreement at every corner; tests/test_model.py.
   * - 9
     - Agreement at code zero holds by construction.
     - measurement proves nothing
     - VOS0 comes from the code-0 intercept, and agreement is judged at
       codes -68, +40 and +100.
     - Row model_agreement; planted fault dac_switch_swap.
   * - 10
     - MOS ladder terminations cannot sit at equal potential, and small
       weak-inversion units were non-monotonic.
     - blocks trim_monotonic
     - A series MOS ladder of 250 um2 pfet_01v8 units still split unevenly in
       the kit's model (carry steps of -0.78 LSB at tt and -1.71 LSB at
       ff_hot with ideal terminations), so the DAC is a binary array of 255
       identical cascoded 20 um2 units with bit and sign steering. This
       departs from the specification's MOS ladder and is listed in
       signoff/pending.
     - Rows trim_step, trim_range and trim_monotonic, 8 seeds at every
       corner, on ln_amp with CLK held.
   * - 11
     - Start-up on instantaneous OUT never settles within 1 %.
     - measurement wrong
     - OUT is averaged over each clock period.
     - Row startup.
   * - 12
     - A cascoded tail drops out at ss_cold with 152 mV in.
     - degrades swing and gain
     - One long-L tail device.
     - Row gain at ss_cold (150 mV in) and row swing at ss_cold (152 mV in).
   * - 13
     - A TRIM_LOAD strobe shorter than a period is missed.
     - logic wrong
     - The interface promises rejection only below 2 periods and loading
       for strobes of 4 periods and more; the logic loads on the third
       consecutive synchronised high.
     - Row logic_bench (strobes of 0.25 to 12 periods at 32 phases).
   * - 14
     - reltol 1e-3 moves the intercept by 3.5 uV.
     - measurement wrong
     - reltol 1e-4 in [spice]; the trim transients step at 20 ns, because
       50 ns moved the intercept by 0.9 uV.
     - The repeatability test (tests/test_measure.py, marker spice).
   * - 15
     - A bench written as .tran 1n costs 45 s a period.
     - CI time
     - Every deck sets tstep and maxstep (50 ns for the clocked benches,
       20 ns in the trim) and prints cpu_s.
     - cpu_s of every bench; the CI time in the README.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 16
     - CLK duty error turns the chopped pair offset back into DC: 1 % of
       duty error gives 30 uV at 3 sigma.
     - degrades offset_trimmed and offset_held in use
     - The CLK pin must have high and low times equal within 10 ns (README
       port table). The clock generator does not divide, so the term stays,
       with 2 uV for it in both offset budgets.
     - make duty, recorded in doc/records.rst: 10 ns moves the offset by at
       most 1.6 uV over five seeds at tt, 1 % of the period by up to 25 uV.
   * - 17
     - The TRIM_LOAD timing lets a legal strobe capture a changing code.
     - logic wrong
     - TRIM must be stable from 1 period before the TRIM_LOAD rise to 6
       periods after it; the load lands 4 to 5 periods after the rise, inside
       that window, once a strobe.
     - Row logic_bench (codes changed at the window's ends and inside it);
       planted fault trim_load_second_high.
   * - 18
     - INN carries R1's current, so its wiring resistance adds to R1 (12.5 Ohm
       gives 1.1 % of gain error).
     - blocks gain_error in use
     - INN allows at most 0.5 Ohm to the shunt (port table), and every bench
       returns INN through 0.5 Ohm.
     - Rows function, gain_error and swing; the trim bench.
   * - 19
     - Held-code offset checked at one extreme at a time.
     - degrades offset_held
     - The trim holds the code at the four combinations of 1.62 or 1.98 V
       with 0 or 100 C and reports the worst.
     - Row offset_held.
   * - 20
     - A positive code trimmed through 50 Ohm loses code x 2.44 nA x 50 Ohm
       (7.9 uV at code +65) on a milliohm shunt.
     - degrades offset_trimmed in use
     - For positive codes the trim aims for and verifies a residue of
       +code x Ilsb x 50 Ohm, and the trimmed and held offsets are read with
       1 mOhm of source resistance.
     - Row offset_trimmed; tests/test_trim.py (the 50/950 aim).

Review of the first cut
-----------------------

The landed first cut was read and rerun by a reviewer who had no part in it.
Each finding below was repaired or is listed in signoff/pending. Figures are
from the sign-off run of the commit that added this section (core
extracted, other blocks schematic) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 21
     - The dac bench falls back to gmin stepping at every code (100 to 250
       CPU s a sample).
     - CI time; hides a weak node
     - Not fixed. The first operating point needs gmin stepping with or
       without the DAC, and after any point solved that way the next one
       fails Newton even for a 0.1 uV input step; from a full nodeset input
       steps converge but code steps still fail (doc/failures.rst). Units
       sharing all terminals were merged into one instance with m and
       mult, which cut a tt sample from 148 to 102 CPU s. A search on
       reduced circuits ties the fallback to chopper switches that sit near
       zero VDS (the on top switch, pfet_01v8 4/0.35, and the off
       demodulator switches); the circuit is not changed for the
       simulator's sake. Listed as dac_gmin after three recorded attempts.
     - cpu_s of the dac bench.
   * - 22
     - A listed parent would hide the drawn core's layout.
     - blocks every row's extracted claim
     - The configuration lists leaf blocks only, and the decks and the trim
       fixture include cells/ln_amp.spice. The run's netlists folder holds
       ln_core.spice extracted by Magic beside the schematics of the other
       blocks.
     - Every row of signoff/ledger_null.toml.
   * - 23
     - The specification names a MOS-ladder DAC; the first cut was a unit
       array.
     - text of the specification unmet
     - The ladder's error follows inversion level with the model's body
       effect (doc/attempts/dac_ladder-2.rst). The DAC is segmented: three
       MSBs as unit-source segments and the four LSBs from a MOS ladder,
       262 MOSFETs against 378. The departure for the MSBs stays listed.
     - trim_step, trim_range, trim_monotonic, 8 seeds at every corner
       (least step 1.35 uV).
   * - 24
     - Two periods a plateau carry 10 uV rms of intercept noise on a
       tester.
     - blocks offset_trimmed on silicon
     - A tester must average 256 periods (4 ms) a plateau, which keeps the
       intercept at 0.9 uV rms at 36 nV/rtHz inside a 3 uV line of the
       trimmed budget. ngspice keeps 2, because its devices are silent in
       transient.
     - tests/test_trim.py: seeded white noise at the floor passes at 256
       periods and fails at 2.
   * - 25
     - Held offset at ff_hot near the limit, thought to come from the top
       sources at the edge of saturation.
     - degrades offset_held
     - Operating points refuted that part: the diode-side PMOS cascode lost
       its margin at 100 C because GL sat above GP. Top sources at 68/4 put
       GL on GP (doc/attempts/offset_held_stretch-1.rst).
     - offset_held, worst 17.3 uV (ff_hot), and the stretch row met;
       scripts/held_phase_offset.py.
   * - 26
     - Whole-period means hide a limit cycle, and the loop measure read only
       the first unity crossing.
     - measurement proves nothing about large-signal stability
     - Every settled window is checked for OUT(t) - OUT(t - Tclk) below
       1 mV rms, in the benches and in the trim; the phase margin is the
       worst over every crossing; a held-phase 75, 150, 10 mV step row of
       our own at every corner.
     - tests/test_post.py and tests/test_trim.py with synthetic ringing;
       row step_ringing.
   * - 27
     - startup passes an output stuck at a rail.
     - measurement proves nothing
     - The final period mean must lie within 1 % of the expected OUT. A row
       of our own starts with IREF 20 us after the supply and code -68.
     - tests/test_post.py (stuck at VDD and at 0); rows startup and
       startup_late (50.8 us).
   * - 28
     - The trim rows never exercised codes beyond plus or minus 5.
     - measurement proves nothing at realistic codes
     - The trim fixture puts +150 uV on odd seeds and -150 uV on even ones
       in series with INP, so codes near plus or minus 68 are trimmed. The
       untrimmed figure leaves it out.
     - Trim rows; tests/test_trim.py.
   * - 29
     - A systematic +5 uV of untrimmed offset from one-sided edge
       transients.
     - degrades the technique's effect
     - Ideal switch sets in a scratch copy showed that the demodulator and
       the top switch set inject with opposite signs, the top set
       dominating. Smaller sets (2/0.15 and 4/0.35) cut the code-0 offset at
       tt without mismatch from +6.2 to +1.0 uV.
     - offset_untrimmed reported (0.07 to 7.0 uV).
   * - 30
     - Chopper nodes A and C, G1 and G2, D1 and D2 unequal by up to 4 % in
       extracted wiring.
     - degrades the chopper's balance
     - The pairs trade tracks at the core's axis and the pair's drains all
       face one side; the extracted pairs agree within 0.6 %.
     - signoff extract; loop margins equal in both phases.

Review of the trim DAC as built
-------------------------------

The segmented DAC got its own review from a reviewer who had only the
specification, the plan, cells/ln_trimdac.spice, its two benches and the
dac measurement in benches/post.py. The reviewer ran the dac bench at tt,
ss and ff with and without mismatch (two seeds at ss and ff), 36 seeds of
the unit bench, and operating points of the whole amplifier at 1.62 V. No
fault failed a row as the benches judge it. The three findings below held.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 31
     - In ln_amp the DAC's mirror cascode has its gate on IREF, which sits
       at 1.53 V at ss, 1.62 V, 0 C; the cascode is then left with 2.5 mV
       across it (3 to 17 mV at 1.62 V at every process). Full scale moves
       by -0.25 % from 1.8 V, 27 C to 1.62 V, 0 C (-0.21 % at tt, -0.18 %
       at ff), where the unit bench, which biases the cascode from its own
       stack at 0.98 V, shows 0.06 %.
     - margin
     - None yet. The drift is inside the plan's 0.3 % line and costs about
       0.4 uV of held offset at code 68. A separate cascode bias about
       0.25 V below IREF would restore it.
     - Row offset_held (the trim holds the code at 1.62 V and 0 C on the
       whole amplifier).
   * - 32
     - The step row judges the mean step of each sign; single steps under
       mismatch reach 3.27 uV (ss, 47 to 48) and fall to 1.60 uV (ff, -52
       to -51), so half the largest step is 1.64 uV against the plan's
       1.3 uV quantisation line. The sign-off run's largest step over 24
       samples was 3.73 uV.
     - margin
     - None. The trim takes the better of two neighbouring codes by
       measurement, and the trimmed total stays about 4.6 uV by the
       budget. The dac bench now prints the largest step (step_max_uv) for
       the record.
     - Rows offset_trimmed and trim_step; dac.step_max_uv reported.
   * - 33
     - A dead lowest bit gives steps of exactly zero, which passes
       trim_monotonic (smallest step at least 0) as well as trim_step and
       trim_range.
     - measurement proves nothing about a dead bit
     - A row of our own, trim_least_step, asks the smallest step to be at
       least a quarter of the mean step.
     - tests/test_post.py (dead lowest bit, swapped sign); row
       trim_least_step.

Review of the specification as built
------------------------------------

The built amplifier, with the core drawn, got a fresh review from a
reviewer who had the specification, the plan, the cells, the benches and
the documents, and who ran schematic operating points and clocked
transients with the core extracted. Each finding below was repaired before
the block it touches was drawn.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 35
     - The IREF pin sat at 1.46 V at tt and 1.54 V at ss, 1.62 V, 0 C, as
       the diode-connected cascode on top of the two-high mirror stack. A
       pfet mirror on a 1.62 V supply, as an SoC feeds the pin, has about
       80 mV left there, while every bench fed IREF from an ideal source on
       its own 1.8 V.
     - blocks use from a reference on the supply
     - IREF is now the mirror gate, one gate-source drop above VSS, and the
       reference and DAC cascodes take their gate from NCAS, a diode of its
       own fed from PB. The 1:16 ratio is unchanged (the same unit on both
       sides). Schematic operating points put the pin at 0.74 to 0.81 V at
       tt, ss_cold, ff_hot, sf, fs, ss at 1.62 V and 100 C, and ff at
       1.98 V and 0 C. The DAC cascode, which had 2.6 mV across it at
       ss_cold (row 31), now has 0.27 V. Every bench, the trim fixture and
       the model decks feed IREF from a pfet_01v8 mirror (40/4) on VDD that
       copies a 5 uA reference, so the reference rises with VDD at
       start-up.
     - Every row at ss_cold; startup and startup_late (IREF 20 us late);
       the port table of the README.
   * - 36
     - Under mismatch OUT carries a square wave at the clock, 10 to 22 mV
       peak to peak on four seeds with the core extracted, which no row
       bounds and no document states; the model's RIPPLE was zero.
     - a hundredfold error for an ADC that samples at an arbitrary time
     - The trim prints the ripple of its code-0 transient (OUT's mean over
       the clock-high halves less the clock-low halves, each from 1 us
       after its edge) as the reported row chopper_ripple at every corner
       and seed. The model bench takes RIPPLE from a fixed mismatch sample,
       and the model yield draws each part's ripple from the row's spread.
       The README and datasheet state the ripple and ask the ADC to average
       whole chopper periods until the ripple-reduction loop lands.
     - Row chopper_ripple; tests/test_measure.py (square waves of both
       signs, edge spikes only, short data); tests/test_trim.py.
   * - 37
     - `make amp` failed on a fresh clone, because signoff sim needs the
       core's GDS and nothing built it.
     - the main job does not run for a new user
     - Every make target that simulates depends on `layout`, which draws
       all six blocks.
     - Each README command run alone on a fresh clone (README).
   * - 38
     - The README worked the tester's averaging out at a 36 nV/rtHz floor,
       while the noise row gave 23.9; doc/records.rst called the crossing
       of passives against transistors not run and pending, while it was
       run and was not pending.
     - stale documents
     - Both rewritten from the runs they name.
     - Reading.
   * - 39
     - At ss, 1.62 V and 0 C, VBPAB sits at 0.22 V and leaves XMNS (the
       PMOS loop's reference current) little above its saturation voltage.
     - margin of the quiescent current
     - No change kept. Schematic operating points give XMNS 72 mV over its
       saturation voltage and 4.38 uA at ss_cold against 4.50 uA at tt, so
       the loss is 2.7 %, mostly output conductance. Doubling XMPD2 and the
       floating PMOS lifted VBPAB by 42 mV, but the offset's drift from 27
       to 100 C without mismatch grew by about 1 uV at tt, ss and ff and
       by 15 uV at fs (held-phase operating points), so it was undone. The loop
       keeps 76 to 77 degrees at ss_cold.
     - Rows phase_margin and swing at ss_cold; the operating points in
       doc/records.rst.
   * - 40
     - The held code was judged at the tt, ss and ff processes only; with
       the core extracted, trims at sf and fs held up to about twice the
       worst of the three.
     - degrades offset_held on skewed silicon
     - Recorded with `make held-skewed` (doc/records.rst), six seeds each,
       every block extracted: at sf the held code stays below 9.7 uV, at
       fs it reaches 14.8 to 43.9 uV. The drift comes from ln_stage1: at fs
       and 100 C the lvt top sources' gate-source drop falls to about
       0.30 V, which must hold their own 0.20 V, the switch and the PMOS
       cascodes, so XMC3 and XMC4 are left at their saturation voltage
       (1 uS of output conductance becomes 19 uS) and the few mV between
       GL and GP turn into unchopped current, -26 uV without mismatch from
       27 to 100 C at 1.8 V. Three attempts on the cascode gate and the
       output PMOS (doc/attempts/held_skewed-*.rst) only traded one
       device's margin for another's; the fix is a wider top stack, which
       needs the top sources and the output PMOS resized together. Until
       then it is budgeted (10 uV at ff, inside the locked rows, and 33 uV
       at fs) and the fs figure stands in signoff/pending.
     - make held-skewed, doc/records.rst.
   * - 41
     - Every point of the dac bench's code sweep fell back to gmin stepping,
       43 to 51 CPU minutes of a 98.5-minute CI before five more blocks were
       extracted.
     - CI time
     - The dac bench steps every code in one transient: a code holds for
       1.5 us, then blends into the next over 0.1 us, under Gear
       integration; OUT is read at the end of each hold. At tt on the
       schematic, two samples took 18.9 and 18.6 CPU s against 103 to 112
       for the DC sweep, and every step agreed with the sweep's within
       0.03 uV. With every block extracted a sample takes 37 to 44 CPU s
       (fingers merged), over the 20 s aimed at, which stays in
       signoff/pending.
     - benches/dac.sp; tests/test_post.py (staircase of known steps, gain
       of 20, ringing, short run); the README's CPU table.

Findings of later runs
----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 34
     - On the kit's transistor netlists of the flow's cells, the two
       high_count flops missed captures, so the macro's mixed-signal run at
       tt did not load its code under signoff.
     - measurement wrong
     - A simulation artifact, not a design fault: at 20 ns steps the
       default truncation error control stepped over the flops' internal
       transitions. The macro deck runs with trtol=1 (doc/failures.rst).
     - make macro, recorded in doc/records.rst: code +40 loaded, OUT moved
       92.6 uV input-referred.
   * - 42
     - A strobe soon after RST_N rises is ignored, but the datasheet gave
       no release time.
     - datasheet incomplete
     - Port table and "Loading a trim code" state it.
     - None. The logic bench's loading strobes start at least five periods
       after RST_N rises.
