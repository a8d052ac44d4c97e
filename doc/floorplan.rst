Floorplan
=========

The analog macro is a 580 um by 500 um field. The signal flows upward from
the input core through the first stage to the output stage, the bias
generator and the trim DAC sit on the west side where IREF and the trim
code arrive, and the clock generator sits east of the core, level with the
input chopper. Coordinates are in um from the field's lower left corner.

::

     y
    500 +------------------+ +------------------------+
        |                  | |  ln_output             |
        |                  | |  210..450 x 378..498   |
    368 |                  | +------------------------+ +-------------+
        |  ln_bias         | |  ln_stage1             | |  ln_rrl     |
        |  0..200 x        | |  210..450 x 208..368   | |  (slot)     |
        |  259.5..352.9    | |                        | |  460..580 x |
        |                  | |     (D1 D2 TAIL)       | |  208..368   |
    208 +------------------+ +------------------------+ +-------------+
    198 +------------------+ +-------------+ +--------------+
        |  ln_trimdac      | |  ln_core    | |  ln_clkgen   |
        |  0..200 x 0..198 | |  210..354 x | |  364..524 x  |
        |             A, C>| |  0..198     |<| PH1 PH2      |
        |                  | |             | |  100..198    |
      0 +------------------+ +-------------+ +--------------+
        0                 200 210        354 364          524  580  x

Channels 10 um wide separate the blocks and carry the top's wiring. The
picture below places the six drawn blocks at these origins
(`make floorplan-png`, scripts/floorplan_png.py, from the GDS that
`make layout` draws); the right-hand box is the ripple-reduction slot.

.. image:: floorplan.png

Outlines
--------

Each outline is the most that the block may take. A block is drawn with
its lower left corner at its own origin, inside its outline, and with its
pins touching the named side, so that the top can place it by a
translation and join it with short wires in the channels.

========== ============== ============ ============ =========================
Block      Origin (field) Outline      Drawn        Script
========== ============== ============ ============ =========================
ln_core    210, 0         144 x 198    143.9 x 197.3 layout/ln_core.tcl
ln_trimdac 0, 0           200 x 198    200 x 198    layout/ln_trimdac.tcl
ln_clkgen  364, 100       160 x 98     160 x 98     layout/ln_clkgen.tcl
ln_bias    0, 259.5       200 x 108.5  200 x 93.4   layout/ln_bias.tcl
ln_stage1  210, 208       240 x 160    240 x 160    layout/ln_stage1.tcl
ln_output  210, 378       240 x 120    240 x 73     layout/ln_output.tcl
ln_rrl     460, 208       120 x 160    slot         kept free
========== ============== ============ ============ =========================

ln_bias sits 51.5 um up its first outline (208 to 368), so that its east
pins face ln_stage1's west pins across the channel.

Pins
----

Signal pins are metal2 or metal3 rectangles at least 0.5 um on a side,
labelled in the block's top cell. Positions are in the block's own
coordinates, along the side named.

========== ===== ===================================================================
Block      Side  Pins, as drawn
========== ===== ===================================================================
ln_trimdac east  A at y 170.6, C at y 169.7 (metal3, level with the core's tracks)
ln_trimdac north NREF (the IREF net) at x 70, NCAS at x 99 (metal3)
ln_trimdac west  SIGN at y 173.2, MAG6 to MAG0 from y 165.8 down to 121.4, 7.4 apart
ln_bias    south IREF at x 3, NCAS at x 4.5 (metal3)
ln_bias    west  IREF at y 32.1 (the macro pin, metal3)
ln_bias    east  PB, NB, CP, CN at y 78.5, 77.5, 76.5, 75.5 (metal2)
ln_stage1  west  PB, NB, CP, CN at y 130, 129, 128, 127 (metal2)
ln_stage1  south D1 at x 46, D2 at x 50, TAIL at x 62.6 (metal3)
ln_stage1  east  PD1, PD1_N, PD2, PD2_N at y 44.7, 45.5, 46.3, 47.1 (metal2)
ln_stage1  north GP, GN, XP, XN, GL, GNL at x 84, 88, 92, 96, 100, 104 (metal3)
ln_output  south GP, GN, XP, XN, GL, GNL at x 102.5, 104.5, 170, 206, 225, 230 (metal3)
ln_output  west  PB at y 48.2, NB at y 41.6 (metal2)
ln_output  east  OUT at y 28 (metal3)
ln_clkgen  west  PH1 at y 72.7, PH2 at y 73.7 (metal2)
ln_clkgen  north PD1, PD1_N, PD2, PD2_N at x 87, 89, 91, 93 (metal3)
ln_clkgen  south CLK at x 90 (metal3)
ln_core    as drawn: INP, INN, A, C on metal3 at the west end of the resistor
           row, OUT on metal2 at the south edge, D1, D2 and TAIL at the north
           edge, PH1 and PH2 on metal1 inside the switch ring
========== ===== ===================================================================

ln_stage1's north pins and ln_output's south pins are not in line; the top
joins them with jogs in the channel at y = 368 to 378, which carries no
clock.

Supply straps
-------------

Every block carries a VDD strap along its north edge and a VSS strap along
its south edge, 2 to 3 um wide on metal1 and metal2 and labelled VDD and
VSS. The top joins them with vertical metal4 straps in the channels at
x = 205, 359 and 455 and a VDD and a VSS ring in metal4 around the field.
MIM capacitors (cap_mim_m3_1) take metal3 and metal4, so no strap crosses
ln_output's Miller capacitors or ln_clkgen's delay capacitors.

Clock routes
------------

- PH1 and PH2 leave ln_clkgen on its west side and cross the 10 um channel
  into the core at the height of its switch row (field y 172.7 and 173.7),
  in the gap between the resistor ring and the pair ring. They stay on
  metal4, beside but never over the A and C tracks (metal3), and drop to
  the core's metal1 clock lines inside the switch ring.
- PD1, PD1_N, PD2 and PD2_N leave ln_clkgen on its north side at field
  x 451 to 457 and rise in the channel at x = 450 to 460 into ln_stage1's
  east side at field y 253 to 255. They never run beside D1, D2 or TAIL
  (the channel at y = 198 to 208, west half) or the folding nodes, which
  stay inside ln_stage1.
- Inside ln_stage1 the four demodulator and top-switch lines run as one
  metal2 bundle between the demodulator and the top switches, spanning both
  mirrored halves alike, with D1 and D2 on the far side of the demodulator.
- No clock crosses A or C. The trim code (SIGN, MAG) is static and may.

The ripple-reduction slot east of ln_stage1 reaches OUT and the PD lines
in the channel at x = 450 to 460, and D1 and D2 through the channel at
y = 198 to 208.

Area
----

The drawn blocks take 0.158 mm2 (table above and the README), in an analog
field of 580 um by 500 um, 0.29 mm2, which leaves the ripple-reduction slot
and the channels. The routed trim logic (build/flow, about 0.01 mm2) is
placed west of ln_trimdac, and with a 10 um ring and pins the macro is
estimated at 0.31 mm2.
