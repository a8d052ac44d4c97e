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

This is the first cut: every analog block is hand-written transistor-level
SPICE on the kit's devices, simulated as schematic. The core is not drawn
yet, and the model and the trim control logic are not built.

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
| ln_bias | cells/ln_bias.spice | IREF reference stack, cascode and mirror biases, no feedback loop |
| ln_trimdac | cells/ln_trimdac.spice | cascoded 1:16 mirror, binary array of unit sources, bit and sign steering |
| ln_amp | cells/ln_amp.spice | the analog top, with the core's estimated wire loads |

## Ports of ln_amp

| Pin | Kind | Range and use |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| INP | analog in | shunt high side, 0 to 152 mV, through Rb |
| INN | analog in | shunt low side; it carries R1's current (up to 152 uA), so it allows at most 0.5 Ohm to the shunt |
| OUT | analog out | 0.1 V to VDD - 0.1 V into the feedback network and 10 pF |
| IREF | analog in | 5 uA sourced into the pin from the reference's own supply |
| CLK | digital in | 64 kHz, 1.8 V CMOS; high and low times equal within 10 ns, because the clock generator does not divide and any duty error turns the chopped pair offset into DC offset |
| SIGN, MAG[6:0] | digital in | sign and magnitude of the trim code; SIGN = 0 injects into A |

## Results

Figures from `signoff run` in `.ci/run` on a clean clone of commit 82aafcc
(the same figures as the run of commit 9464267 before it), all from schematic
simulation of the transistor-level cells with estimated
wire loads (the core is not drawn, so no figure is from an extracted layout).
Worst means the worst over the corners tt, ss_cold and ff_hot and over the
mismatch seeds that the row asks for. Later commits changed documents only.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt | at most 1 % | 0.050 % | tt | met |
| function | at most 1 % | 0.123 % | ff_hot | met |
| startup | at most 200 us | 19.5 us | tt | met |
| phase_margin | at least 55 deg | 79.5 deg | ff_hot | met (core not extracted) |
| offset_trimmed | at most 10 uV | 1.12 uV | ss_cold, seed 1 | met (core not extracted) |
| offset_held | at most 40 uV | 27.0 uV | ff_hot, seed 5 | met |
| offset_held_stretch | at most 20 uV | 27.0 uV | ff_hot, seed 5 | missed (stretch) |
| offset_untrimmed | reported | 0.40 to 11.4 uV | 18 samples | reported |
| trim_step | 1.6 to 3 uV | 1.95 to 2.61 uV | ff_hot | met |
| trim_range | at least 200 uV | 248 uV | ff_hot, seed 2 | met |
| trim_monotonic | at least 0 uV | 1.09 uV | ff_hot, seed 8 | met |
| gain_error | at most 0.5 % | 0.170 % | ff_hot, seed 8 | met |
| swing | at most 1 % | 0.136 % | ss_cold | met |
| supply_current | at most 280 uA | 79.9 uA | tt | met |
| noise | at most 30 nV/rtHz | 36.1 nV/rtHz | ff_hot | missed (stretch, an estimate from .noise) |
| model_agreement | at most 4 uV | | | not built |
| logic_bench, logic_reset | 0 | | | not built |
| flow_setup, flow_hold, flow_routed | 0 | | | not built |

That run ended SIGNOFF OPEN: the planted fault was caught, and every open
item is in signoff/pending.

## Sign-off

The project needs `signoff`, the project's sign-off tool, installed on the
machine (`signoff help`). It runs every bench at the corners of the locked
limits in signoff/ledger_null.limits.toml and holds each figure to the
specification. Only a run whose last line is SIGNOFF PASS is signed off. Until
then the run ends SIGNOFF OPEN, and signoff/pending lists every row that is
not met and every part that is not built, each with its reason and best
figure.

## Running

On a fresh machine of this kind, from a clone:

    make amp     # the whole amplifier, clocked, at typical
    make test    # the unit tests of the trim script and the bench measurements

`bash .ci/run` is what CI runs: the tests, then `signoff run` on each
configuration in signoff/, then the pending list. `make signoff` runs the
sign-off alone, `make blocks` the block benches of the clock generator and
the DAC, and `make crossings` the shortest benches at the supply and
temperature crossings outside CI.

The whole CI run took 1799 s (30 minutes) on 8 cores, with the unit tests
taking 86 s of it. The longest single
runs are a trim sample (about 350 CPU seconds, 53 clock periods in one
ngspice session) and a dac sample (about 100 to 250 CPU seconds, because
every point of its code sweep falls back to gmin stepping).

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block |
| benches/ | plain ngspice decks, one a bench, and post.py, which turns what a deck writes into figures |
| benches/unit/ | block benches judged by no row |
| trim/ | the production trim: ln_trim.py drives ngspice as a tester would |
| tests/ | pytest tests, inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review table, design failures, attempts and records |
| scripts/ | Tcl helpers for runs outside CI |
