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
that XP sits about 0.13 V below VDD. Loop gain at tt is now 69 to 74 dB
(Tian probe, held phase), short of the 90 dB open-loop target at every output
level; the gain_error and swing rows still pass.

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
