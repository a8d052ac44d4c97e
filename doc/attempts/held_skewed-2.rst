Held code at fs, attempt 2
==========================

The other way from attempt 1 (the record next to this one): the CP diode
XMPC in ln_bias from W = 4 to W = 8 um, which raises CP and gives the
cascodes XMC3 and XMC4 more drain-source voltage at the top sources'
expense.

Run: the same held-phase operating points as attempt 1, at tt, ss, ff, sf
and fs, 1.8 V, 0, 27 and 100 C.

Result: at fs and 100 C the cascodes got 0.16 V (3.2 uS) and the offset
moved from +38.5 to +42.6 uV, because the top sources then left saturation
(0.14 V against 0.15 V, 12.8 uS). At tt, ss, ff and sf the top sources
left saturation too (margins of -0.016 to +0.011 V at 0 and 100 C), and the
offset at 27 C grew from about 1 to 3 to 8 uV. Moving CP trades one
device's margin for the other's; the stack as a whole is short by the
margins of both. Not kept.
