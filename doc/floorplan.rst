Floorplan
=========

The analog macro is a 580 um by 500 um field. The signal flows upward from
the input core through the first stage to the output stage, the bias
generator and the trim DAC sit on the west side where IREF and the trim
code arrive, and the clock generator sits east of the core, level with the
input chopper. Coordinates are in um from the macro's lower left corner.

::

     y
    500 +------------------+ +------------------------+
        |                  | |  ln_output             |
        |                  | |  210..450 x 378..498   |
    368 +------------------+ +------------------------+ +-------------+
        |  ln_bias         | |  ln_stage1             | |  ln_rrl     |
        |  0..200 x        | |  210..450 x 208..368   | |  (slot)     |
        |  208..368        | |                        | |  460..580 x |
        |                  | |     (D1 D2 TAIL)       | |  208..368   |
    208 +------------------+ +------------------------+ +-------------+
    198 +------------------+ +-------------+ +--------------+
        |  ln_trimdac      | |  ln_core    | |  ln_clkgen   |
        |  0..200 x 0..198 | |  210..354 x | |  364..524 x  |
        |             A, C>| |  0..198     |<| PH1 PH2      |
        |                  | |             | |  100..198    |
      0 +------------------+ +-------------+ +--------------+
        0                 200 210        354 364          524  580  x

Channels 10 um wide separate the blocks and carry the top's wiring.

Outlines
--------

Each outline is the most that the block may take. A block is drawn with
its lower left corner at its own origin, inside its outline, and with its
pins touching the named side of the outline, so that the top can place it
by a translation and join it with short straight wires.

========== ============== ============ ========================================
Block      Origin (macro) Outline      Drawn
========== ============== ============ ========================================
ln_core    210, 0         144 x 198    layout/ln_core.tcl (centred origin)
ln_trimdac 0, 0           200 x 198    layout/ln_trimdac.tcl
ln_clkgen  364, 100       160 x 98     layout/ln_clkgen.tcl
ln_bias    0, 208         200 x 160    layout/ln_bias.tcl
ln_stage1  210, 208       240 x 160    layout/ln_stage1.tcl
ln_output  210, 378       240 x 120    layout/ln_output.tcl
ln_rrl     460, 208       120 x 160    slot, kept free
========== ============== ============ ========================================

Pins
----

Signal pins are metal2 or metal3 rectangles at least 0.5 um on a side,
labelled in the block's top cell. Along each side they are placed in the
order given, so that no two of the top's wires cross inside a channel.

========== ===== ================================================================
Block      Side  Pins
========== ===== ================================================================
ln_trimdac east  A, C (level with the core's A and C tracks, 169 to 171)
ln_trimdac north NREF, IREF (the latter the cascode gate)
ln_trimdac west  SIGN, MAG6 to MAG0 (from the trim logic, placed west later)
ln_bias    south NREF, IREF
ln_bias    west  IREF (the macro pin)
ln_bias    east  PB, NB, CP, CN
ln_stage1  west  PB, NB, CP, CN
ln_stage1  south TAIL, D1, D2 (west half, over the core's pair)
ln_stage1  east  PD1, PD1_N, PD2, PD2_N (low on the side, from ln_clkgen)
ln_stage1  north GP, GN, XP, XN, GL, GNL
ln_output  south GP, GN, XP, XN, GL, GNL
ln_output  west  PB, NB
ln_output  east  OUT
ln_clkgen  west  PH1, PH2 (level with the core's clock lines, 172 to 175)
ln_clkgen  north PD1, PD1_N, PD2, PD2_N
ln_clkgen  south CLK
ln_core    as drawn: INP, INN, A, C on metal3 at the west end of the resistor
           row, OUT on metal2 at the south edge, D1, D2 and TAIL at the north
           edge, PH1 and PH2 on metal1 inside the switch ring
========== ===== ================================================================

Supply straps
-------------

Every block carries a VDD strap along its north edge and a VSS strap along
its south edge, each at least 2 um wide on metal1 and metal2 and labelled
VDD and VSS. The top joins them with vertical metal4 straps in the channels
at x = 205, 359 and 455, and a VDD and a VSS ring in metal4 around the
field. MIM capacitors (cap_mim_m3_1) take metal3 and metal4 above them, so
no strap crosses ln_output's Miller capacitors or ln_clkgen's delay
capacitors.

Clock routes
------------

- PH1 and PH2 leave ln_clkgen on its west side and cross the 10 um channel
  into the core at the height of its switch row, in the gap between the
  resistor ring and the pair ring. They stay on metal4, above and beside
  but never over the A and C tracks (metal3), and drop to the core's
  metal1 clock lines inside the switch ring.
- PD1, PD1_N, PD2 and PD2_N leave ln_clkgen on its north side and rise in
  the channel at x = 450 to 460 into ln_stage1's east side, so they never
  run beside D1, D2 or TAIL (the channel at y = 198 to 208, west half) or
  the folding nodes, which stay inside ln_stage1.
- Inside ln_stage1 the four demodulator lines and the four top switch lines
  run in one bundle, with D1 and D2 on the far side of the demodulator and
  each clock line crossing both halves of the mirrored switch sets alike.
- No clock crosses A or C. The trim code (SIGN, MAG) is static and may.

The ripple-reduction slot east of ln_stage1 reaches OUT and the PD lines
in the channel at x = 450 to 460, and D1 and D2 through the channel at
y = 198 to 208.

Area
----

The analog field is 580 um by 500 um, 0.29 mm2. The routed trim logic
(build/flow, about 0.01 mm2) is placed west of ln_trimdac, and with a
10 um ring and pins the macro is estimated at 0.31 mm2. The drawn areas of
the blocks are in the README.
