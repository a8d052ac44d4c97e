DAC bench operating points, attempt 3
=====================================

Change
------

Look for the devices behind the fallback, on the same deck as attempt 2,
removing parts until a sweep of the supply over two steps of 50 nV after the
operating point converges by Newton:

- Clock generator replaced by ideal phase sources, DAC removed, bias replaced
  by ideal sources: still falls back at every point.
- Stage 1 and the output stage alone (pair currents and bias from ideal
  sources, OUT held by a source): still falls back, so neither the loop gain
  nor the core is needed for it.
- In that circuit without its four off switches the fallback stays, and it
  goes when the on top switch XT1 (pfet_01v8, W = 4 um, L = 0.35 um, about
  7 mV across it) is replaced by a short, by a pfet_01v8_lvt of the same size,
  or by a pfet_01v8 of L = 0.15 um, but not by one of L = 0.5 um or W = 8 um.
  With all four top switches pfet_01v8_lvt and the off demodulator switches
  XD3 and XD4 (nfet_01v8, about 0.5 mV across them) in place, it stays;
  removing XD3 and XD4 cures it, making the demodulator nfet_01v8_lvt does
  not.
- In the whole amplifier (ideal clock and bias, no DAC) with the top switches
  pfet_01v8_lvt, every point still falls back, with or without the core's
  dummies and input switches.

Options tried on the same decks, none of which removed the fallback:
reltol 1e-2 with vntol 1e-3 and abstol 1e-6; pivtol 1e-25 and pivrel 1e-8;
rshunt from 1e7 to 1e12 Ohm; itl2 of 20, 200 and 1000; gminsteps 2, 4 and 8
(the stepped gmin then fails and ngspice falls back to a transient operating
point). itl2 = 20 cut the iterations of a nine-code sweep from 7588 to 4670 but
its time only from 3.77 to 3.60 s.

Figure
------

No change to the product: the dac bench stays at about 100 CPU s a sample at
tt, every point falling back.

Outcome: the fallback follows switches that sit near zero VDS in the kit's
models, which a chopper cannot avoid; the circuit is not changed for a
simulator's sake. Kept as an open row.
