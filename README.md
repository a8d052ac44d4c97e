# ledger-null

ledger-null is a chopper-stabilized current-sense amplifier with a gain of
exactly 1 + R2/R1 = 10 and a class-AB rail-to-rail output, built as a hard
macro on SKY130 for on-die power telemetry. It amplifies the drop across a
ground-return shunt (both inputs between 0 and 152 mV) for the telemetry
ADC. Its main figure is an input-referred offset below 10 uV after
production trim, reached by resistance balancing and a signed trim DAC: a
900 Ohm resistor equal to R1 || R2 sits in series with INP, so that both
chopper inputs see the same impedance and the switches split their charge
alike.

Every analog block is hand-written transistor-level SPICE on the kit's
devices, and every block is drawn by its own short Magic Tcl script from
the kit's generators to one floorplan (doc/floorplan.rst). Each drawn block
passes DRC and LVS in a configuration of its own, and every row of the
specification simulates all six blocks extracted. A real-number
SystemVerilog model of ln_amp runs in Icarus Verilog with parameters from
block simulations at each corner. The trim control logic (rtl/ln_trim_ctrl.sv)
is checked by an Icarus bench around the model and goes through the kit's
OpenROAD flow, and the macro ledger_null joins its cells to ln_amp. The
datasheet is doc/datasheet.rst.

![The six drawn blocks at their floorplan origins](doc/floorplan.png)

## Block diagram

```
        Rb 900                          ln_core
 INP ---/\/\/---A---+   +-------------------------------------+
                    +---| input chopper --> PMOS pair M1, M2  |--D1, D2--> ln_stage1 --GP, GN--> ln_output --+--> OUT
 INN ---/\/\/---C---+   | (4 nfet_01v8,     (bulk at TAIL)    |           (demodulator     <--XP, XN--        |
        R1 1k   |       |  PH1, PH2)                          |            at folding                       10 pF
 OUT ---/\/\/---+       +-------------------------------------+            nodes, PD1, PD2)
        R2 9k
 CLK            --> ln_clkgen  --> PH1, PH2 (non-overlapping), PD1, PD2 and complements (overlapping)
 IREF           --> ln_bias    --> bias voltages; IREF reference stack --> DAC's cascoded 1:16 mirror
 SIGN, MAG[6:0] --> ln_trimdac --> current into A (code > 0) or C (code < 0)
```

| Cell | File | Contents |
|---|---|---|
| ln_core | cells/ln_core.spice | Rb, R1, R2 as 20 identical 9 kOhm res_high_po units with dummies, input chopper, pfet_01v8 input pair |
| ln_clkgen | cells/ln_clkgen.spice | CLK buffer, non-overlapping PH1/PH2, overlapping PD1/PD2 with complements |
| ln_stage1 | cells/ln_stage1.spice | long-L tail, sinks, demodulator, cascodes, chopped top sources |
| ln_output | cells/ln_output.spice | class-AB pair, Monticelli floating control, cascoded Miller caps |
| ln_bias | cells/ln_bias.spice | IREF reference mirror (the pin is its gate), its cascode gate NCAS, and the cascode and mirror biases from PB |
| ln_trimdac | cells/ln_trimdac.spice | cascoded 1:16 mirror, three MSBs as unit-source segments, four LSBs from a MOS ladder, bit and sign steering |
| ln_amp | cells/ln_amp.spice | the analog top |

## Layout

| Block | Script | Drawn (um) | Area (um2) | Configuration and its row |
|---|---|---|---|---|
| ln_core | layout/ln_core.tcl | 143.9 x 197.3 | 28391 | signoff/ledger_null_core.toml, phase_margin |
| ln_trimdac | layout/ln_trimdac.tcl | 200 x 198 | 39600 | signoff/ledger_null_trimdac.toml, trim_step |
| ln_stage1 | layout/ln_stage1.tcl | 240 x 160 | 38400 | signoff/ledger_null_stage1.toml, phase_margin |
| ln_bias | layout/ln_bias.tcl | 200 x 93.4 | 18680 | signoff/ledger_null_bias.toml, startup |
| ln_output | layout/ln_output.tcl | 240 x 73 | 17520 | signoff/ledger_null_output.toml, phase_margin |
| ln_clkgen | layout/ln_clkgen.tcl | 160 x 98 | 15680 | signoff/ledger_null_clkgen.toml, function |

The six blocks take 0.158 mm2; with the channels, the ripple-reduction
slot and the routed logic the macro is estimated at 0.31 mm2. The
scripts share a few drawing procedures (layout/procs.tcl). Matching as
drawn:

- ln_core: the input pair interdigitated in common centroid with dummies,
  the chopper switches mirrored about the core's axis, the resistor array a
  common-centroid row of identical res_high_po units with dummies.
- ln_stage1: sinks (ABBAABBAAB, dummies at the ends), top sources and both
  cascode pairs in common centroid with dummies; the demodulator and top
  switches mirrored about the block's axis, with the four clock lines in
  one bundle crossing both halves alike.
- ln_output: each translinear loop in one row of equal fingers, the
  reference diodes among the output device's fingers; the Miller caps on
  cap_mim_m3_1 with the bottom plate on OUT.
- ln_trimdac: the diode and every segment source in one common-centroid
  array of W = 4 um, L = 10 um units with dummies around it; the ladder in
  one row with dummies; A and C routed alike and trading tracks halfway.
- ln_bias: the 16 reference units (the DAC's own mirror unit) and the PB
  mirror's units in a common-centroid array with dummy rows.
- ln_clkgen: the PH1 and PH2 paths, and PD1 and PD2 with their
  complements, mirrored about the block's axis with equal loads.

The 1:16 ratio between the reference stack in ln_bias and the DAC's mirror
unit crosses two blocks, so it is budgeted from the kit's mismatch rather
than drawn in one array: each unit is 80 um2 (0.3 % sigma), the ratio's
sigma is 0.31 %, inside the 4 % reference tolerance of the trim-step
budget, and the step rows hold it under mismatch.

## Ports of ln_amp

| Pin | Kind | Range and use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP | analog in | shunt high side, 0 to 152 mV, through Rb |
| INN | analog in | shunt low side; it carries R1's current (up to 152 uA), so it allows at most 0.5 Ohm to the shunt |
| OUT | analog out | 0.1 V to VDD - 0.1 V into the feedback network and 10 pF |
| IREF | analog in | 5 uA sourced into the pin, not part of IDD; the pin is the reference mirror's gate and sits at 0.74 to 0.81 V at the nine corners of doc/records.rst (schematic operating points), so a pfet_01v8 mirror on VDD keeps 0.8 V at 1.62 V; every bench feeds it that way |
| CLK | digital in | 64 kHz, 1.8 V CMOS; high and low times equal within 10 ns, because the clock generator does not divide and any duty error turns the chopped pair offset into DC offset |
| SIGN, MAG[6:0] | digital in | sign and magnitude of the trim code; SIGN = 0 injects into A |

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 7664b08,
which ended SIGNOFF PASS for all seven configurations. Every row of the
whole amplifier simulates all six blocks extracted from their layouts: the
run's netlists folder (build/signoff/ledger_null/netlists) holds the six
blocks as the merged Magic extractions of build/merged and no schematic.
signoff's table calls them "configured" netlists. Worst is over tt,
ss_cold and ff_hot and the mismatch seeds that the row asks for. The
datasheet (doc/datasheet.rst) has the same table with the curves.

| Row | Limit | Worst | Where | From |
|---|---|---|---|---|
| function_tt | at most 1 % | 0.052 % | tt | transistors, all six blocks extracted |
| function | at most 1 % | 0.094 % | ff_hot | transistors, all six blocks extracted |
| startup | at most 200 us | 19.5 us | every corner | transistors, all six blocks extracted |
| phase_margin | at least 55 deg | 70.5 deg | ff_hot | transistors, all six blocks extracted |
| offset_trimmed | at most 10 uV | 1.86 uV | ff_hot, seed 6 | transistors, all six blocks extracted |
| offset_held | at most 40 uV | 16.6 uV | ff_hot, seed 1 | transistors, all six blocks extracted |
| offset_held_stretch | at most 20 uV | 16.6 uV | ff_hot, seed 1 | stretch, met |
| offset_untrimmed | reported | 0.03 to 7.99 uV | 18 samples | transistors, all six blocks extracted |
| trim_step | 1.6 to 3 uV | 1.95 to 2.63 uV | ff_hot, ss_cold | transistors, all six blocks extracted |
| trim_range | at least 200 uV | 247 uV | ff_hot, seed 5 | transistors, all six blocks extracted |
| trim_monotonic | at least 0 uV | 0.93 uV | ff_hot, seed 3 | transistors, all six blocks extracted |
| gain_error | at most 0.5 % | 0.154 % | ff_hot, seed 3 | transistors, all six blocks extracted |
| swing | at most 1 % | 0.105 % | ss_cold | transistors, all six blocks extracted |
| supply_current | at most 280 uA | 107.0 uA | tt | transistors, all six blocks extracted |
| noise | at most 30 nV/rtHz | 22.4 nV/rtHz | ff_hot | stretch, an estimate from .noise |
| model_agreement | at most 4 uV | 0.123 uV | ss_cold | model against transistors, all six blocks extracted |
| logic_bench | 0 failures | 0 |  | RTL and model in Icarus |
| logic_reset | 0 unknown outputs | 0 |  | RTL in Icarus |
| flow_setup | at least 0 ns | 4.50 ns | slow library | routed logic, OpenSTA |
| flow_hold | at least 0 ns | 0.112 ns | fast library | routed logic, OpenSTA |
| flow_routed | 0 violations | 0 |  | routed logic |
| step_ringing (own) | at most 1 mV | 0.000001 mV | tt | transistors, all six blocks extracted |
| startup_late (own) | at most 200 us | 50.8 us | tt | transistors, all six blocks extracted |
| trim_least_step (own) | at least 0.25 | 0.427 | ss_cold, seed 3 | transistors, all six blocks extracted |
| chopper_ripple (own) | reported | 2.0 to 22.1 mV at OUT | 18 samples | transistors, all six blocks extracted |
| open_loop_gain (own) | at least 90 dB | 83.78 dB | ff_hot, OUT 0.1 V | stretch, missed; the plan's budget |
| stage1_gain (own) | at least 80 dB | 68.58 dB | ff_hot, OUT 0.1 V | stretch, missed; the plan's budget |

Each block's own configuration passed drc, lvs and its locked row in the
same run, with that block extracted by Magic (fingers apart) and the
blocks that its deck needs beside it:

| Configuration | Row | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ledger_null_core | phase_margin | 71.9 deg | 73.6 deg | 68.7 deg |
| ledger_null_stage1 | phase_margin | 70.8 deg | 72.5 deg | 67.8 deg |
| ledger_null_output | phase_margin | 72.0 deg | 73.3 deg | 69.0 deg |
| ledger_null_clkgen | function | 0.065 % | 0.050 % | 0.142 % |
| ledger_null_bias | startup | 19.5 us | 19.5 us | 19.5 us |
| ledger_null_trimdac | trim_step (each sign) | 2.32, 2.20 uV | 2.58, 2.46 uV | 2.08, 1.96 uV |

All four planted faults were caught: two in circuits (function_tt,
model_agreement), one in the logic (logic_bench) and one in the layout
(lvs of the core). The two circuit faults change the drawn layout alike,
so that it still matches the patched schematic.

The trim puts +150 uV (odd seeds) or -150 uV (even seeds) in series with
INP, so that every sample trims a code near plus or minus 68; the untrimmed
figure is the amplifier's own, without it. In ngspice a plateau averages 2
clock periods, because devices are silent in transient. A tester must
average 256 periods (4 ms) a plateau, which keeps the intercept's noise at
0.56 uV rms at the floor of 22.4 nV/rtHz that the noise row gives at
ff_hot.

## Chopper ripple at OUT

Chopping leaves the first stage's offset as a square wave at OUT at the
clock frequency. The nominal circuit has none, but under mismatch the
chopper_ripple row measures 2.0 to 22.1 mV peak to peak at OUT over the 18
samples of the run above (0.2 to 2.2 mV input-referred), about the same at
every corner, with edge transients of up to about 4 mV that settle within
0.5 us. An ADC that samples OUT at an arbitrary time sees up to half of
that as error, a hundred times the trimmed offset. Until the
ripple-reduction loop lands, the ADC must average OUT over whole chopper
periods (a multiple of 15.625 us, aligned to CLK or long enough that the
part period left over is small), as the trim itself does. The model
carries the ripple (RIPPLE from one mismatch sample in the model bench,
and a spread drawn from the row in the model yield).

## Model and logic

model/ln_amp_model.sv is the real-number model of ln_amp, with parameters
that the model bench takes from block simulations at each corner; its
equations and parameter table are in the datasheet. rtl/ln_trim_ctrl.sv is
the trim control logic: TRIM_LOAD passes a two-flop synchroniser, the code
loads on the third consecutive synchronised high, -128 is held at -127, and
SIGN and MAG change only on a CLK edge. TRIM_LOAD must stay low for at least
three CLK periods after RST_N rises, or the strobe can be ignored (the
datasheet's "Loading a trim code"). flow/ runs it through the kit's
stock OpenROAD flow on sky130hd at the slow and fast corners with a 5 %
derate. cells/ledger_null.spice is the macro, generated by
scripts/macro_netlist.py from the flow's netlist (`make macro-netlist`).

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the
machine (`signoff help`). It runs every bench at the corners of the locked
limits in signoff/ledger_null.limits.toml and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off; a
run with a failing row listed in signoff/pending ends SIGNOFF OPEN.
signoff/pending also lists what of the specification and the plan is not
met or not built outside signoff's rows, each with its reason and best
figure, and three recorded attempts (doc/attempts) where the row asks for
them: the trim DAC is segmented where the specification names a MOS-ladder
DAC; the plan's open-loop gain (90 dB) and first-stage gain (80 dB)
budgets, which the olgain bench prints as own stretch rows and which miss
at the ends of the output range at ss_cold and ff_hot; the dac bench's CPU
aim with the DAC extracted; the held code at the fs process, outside the
locked corners, which reaches 43.9 uV on one seed of six (doc/records.rst);
and the ripple-reduction loop, not built yet.

Every row of signoff/ledger_null.toml simulates all six blocks from
Magic's extraction, each first matched against its schematic by its own
configuration (`make merged`), with parallel fingers merged into one
device of m = mult = N and shorted dummies left out
(scripts/merge_fingers.py). The merged netlists keep every wiring
capacitor and less than half the devices, which keeps CI within its CPU
budget; the loop bench gives the same margins from both.

Each drawn block also has a configuration of kind analog
(signoff/ledger_null_BLOCK.toml) with its own locked row, which runs drc,
lvs and that row with the block extracted. The benches include only the
top, so these configurations bring the other blocks as schematics through
[spice] include, or list the drawn core beside the block.

## Running

On a fresh machine of this kind, from a clone:

    make amp     # the whole amplifier, clocked, at typical
    make test    # the unit tests of the trim script and the bench measurements
    make model   # the model's agreement with the transistors at each corner
    make logic-bench   # the trim control logic around the model in Icarus
    make flow    # the logic through the OpenROAD flow, in build/flow

The tests run the model in Icarus Verilog, so iverilog and vvp must be on
the PATH; CI installs Debian's package where they are missing.

`bash .ci/run` is what CI runs: the tests, the layout of every block, then
`signoff run` on each configuration in signoff/, then the pending list.
`make signoff` runs the sign-off of the whole amplifier alone, `make blocks`
the block benches of the clock generator (extracted) and the DAC (on its
schematic, because its probes name inner devices), and `make crossings`
the shortest benches at the supply and temperature crossings outside CI.

The whole CI run (`/usr/bin/time -v bash .ci/run` on a clean clone of
7664b08, 8 cores, empty HOME) took 1071 s and 81 CPU minutes of user time,
against the 150-minute budget for a 2-core machine. Its three longest
benches were the trim (18 samples, 30.0 CPU minutes, 90 to 111 s a
sample), the dac bench (24 samples, 20.0 minutes) and the gain bench
(24 samples, 11.7 minutes), from the CPU table that CI prints. Before the
blocks were drawn, the dac bench alone took 43 to 51 CPU minutes, because
every point of its DC code sweep fell back to gmin stepping; it now steps
every code in one transient. A second clean-clone run, of 4d1a6fe
(documents and records since 7664b08), ended SIGNOFF PASS on all seven
configurations with the same figures in 851 s and 71 CPU minutes of user
time (trim 25.4, dac 14.8, gain 10.5 CPU minutes). A clean-clone run of
3fa5805 (documents and the locked limits of ln_rrl since then) on a slower
host, 8 cores of a 2 GHz AMD EPYC, ended SIGNOFF PASS on all seven with the
same figures but took 2511 s and 261 CPU minutes of user time (trim 97.7,
dac 55.1, gain 38.8 CPU minutes), over the budget. On that host the func
deck at tt took 32 CPU s alone against 63 s inside the CI run, so about half
of the rise comes from eight simulations sharing the host. The same
clean-clone run of 111d86f held to two of those cores (`taskset -c 0,1`)
also ended SIGNOFF PASS on all seven, but took 7264 s, over CI's 7200 s,
and 225 CPU minutes of user time (trim 80.2, dac 47.7, gain 33.4). It stands
in signoff/pending as ci_cpu.

`make layout` draws every block into build/gds (CI runs it before sign-off,
and every target that simulates depends on it), `make floorplan-png` and
`make layout-png` make the pictures in doc/. `make held-skewed`,
`make demod-timing` and `make crossings` make the records of
doc/records.rst. `make balance-record` and `make macro` make the records of
resistance balancing and of the macro's mixed-signal run, and
`make model-yield VALUES="..."` trims 1000 model parts drawn from the
spreads of the values.csv files given (by default those of the last
`make signoff`, so on a fresh clone it needs that run first).
scripts/datasheet_plots.py draws the datasheet's curves from a sign-off
run's folder; it needs matplotlib, which CI does not install.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | plain ngspice decks, one a bench, and post.py, which turns what a deck writes into figures |
| benches/unit/ | block benches judged by no row |
| trim/ | the production trim: ln_trim.py drives ngspice as a tester would |
| model/ | the real-number model of ln_amp, its Icarus plateau bench, and the bench that sets its parameters from block simulations |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design failures, attempts and records |
| rtl/ | the trim control logic |
| flow/ | the OpenROAD flow's configuration, constraints and report scripts |
| benches/logic/ | the logic's self-checking Icarus bench |
| scripts/ | helpers for records and the datasheet's plots, and the macro's netlist generator |
