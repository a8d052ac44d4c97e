Held code at fs, attempt 3
==========================

The top stack's room is the output PMOS's gate-source drop at low OUT,
because the top mirror's diode node GL is sized to sit on GP at the trim's
levels. This attempt raised that drop: the output PMOS XMOP and its
reference diode XMPD1 in ln_output from L = 2 to L = 4 um at the same
widths, so the 6:1 ratio of the class-AB loop stays.

Run: the same held-phase operating points as attempts 1 and 2, at tt, ff
and fs, 1.8 V, 27 and 100 C.

Result: GP did not move (XMC3 kept 0.089 V at fs and 100 C), because GL,
set by the top sources, holds it there, and the offset grew to -13 uV at 27
C and -90 uV at 100 C at fs, -41 uV at ff and -21 uV at tt at 100 C. The
top sources and the output PMOS must move together, which is a redesign of
both stages' sizes and of their layouts. Not kept.

Best figure: the trim at fs with every block extracted, held offset 14.8
to 43.9 uV over six seeds (doc/records.rst).
