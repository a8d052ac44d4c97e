First-stage gain budget, attempt 3
===================================

The same change and runs as open-loop gain budget attempt 3 (the record next
to this one): the olgain bench prints the first-stage gain, GP over the pair's
input difference, in the same runs as the open-loop gain, and the tables of
that record give both. The plan asks at least 80 dB at every corner.

Worst first-stage gain: 61.54 dB (ff_hot, OUT 0.1 V), although ss_cold and tt
rose to at least 85.64 dB. Not kept.
