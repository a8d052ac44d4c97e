trim DAC ladder, attempt 1
==========================

Design: a series and shunt MOS ladder of identical pfet_01v8 units
(W = 12.5 um, L = 20 um, 250 um2 a unit, sized for 0.25 % sigma on the MSB
split in weak inversion), all gates common, bulks at VDD, the 312.5 nA
reference fed into its top node. The legs ended in ideal voltage sources, so
every termination sat at the same potential.

Run: the ladder alone with ideal terminations, no mismatch, schematic, at tt
and ff_hot.

Figure: the carry step at the MSB (code 63 to 64) came out at -0.78 LSB at tt
and -1.71 LSB at ff_hot, so the ladder is not monotonic even without
mismatch. The row trim_monotonic asks for a step of at least zero.

Outcome: not kept. The first cut went ahead with a binary array of 255
identical cascoded 2/10 pfet_01v8 unit sources, which meets trim_step,
trim_range and trim_monotonic with 8 seeds at every corner. The cause of the
uneven division is taken up in the second attempt.
