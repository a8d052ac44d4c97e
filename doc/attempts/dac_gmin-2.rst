DAC bench operating points, attempt 2
=====================================

Change
------

Start the sweep from a full nodeset: the operating point at code 0, printed
by ngspice, written back as a .nodeset for every node of the top and of the
blocks (1012 nodes; Sparse solver, since KLU refuses a nodeset). The deck was
the dac bench's deck as signoff writes it at tt (models, ln_core extracted,
the other blocks as schematics), outside the project.

Run
---

ngspice in batch on that deck: an operating point, a sweep of the input over
two steps of 50 nV, and the code sweep from -127 to +127.

Figures
-------

- Operating point: 32 Newton iterations, no gmin stepping (2768 iterations
  with the fallback). The two input steps: 8 iterations in all.
- Code sweep: 196 of 255 points fell back, 127 CPU s (100 s with KLU and no
  nodeset). A sweep from code 0 upward in tenths of a code, with the code
  lines held between integers, solved every point up to code 0.9 by Newton;
  the first code change fell back, and so did every later point, although
  the circuit did not change between them.
- A fresh operating point at a code other than 0 from the code-0 nodeset
  converged by Newton at some codes (-100 in 33 iterations, -1, +64) and fell
  back at others (+1, +2, -2, +37, +127, -127).

Outcome: not kept. A nodeset cures the first point only; after any point that
needed gmin stepping, the next one fails Newton again.
