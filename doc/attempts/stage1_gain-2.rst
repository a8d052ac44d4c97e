First-stage gain budget, attempt 2
===================================

The same change and runs as open-loop gain budget attempt 2 (the record next
to this one): the olgain bench prints the first-stage gain, GP over the pair's
input difference, in the same runs as the open-loop gain, and the tables of
that record give both. The plan asks at least 80 dB at every corner.

Worst first-stage gain: 63.67 dB (ff_hot, OUT 0.1 V), and below 80 dB at every
corner. Not kept.
