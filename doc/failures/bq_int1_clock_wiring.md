# Clock wiring of the redrawn first integrator

The first working cut of the mirror-image floorplan (layout/bq_int1.tcl and layout/bq_ota.tcl,
commit 5ef570a) met every budget on the summing nodes and the p/n pairs but put far more wiring on
the clock lines than the plan allows. Figures from layout/wiring.tcl on Magic's extraction of each
cut; the second row is a working tree between the two commits:

| cut | p2 (fF) | p1 (fF) | p1b (fF) | clocks to other nets (fF) |
|---|---|---|---|---|
| loop halves at both ends of the OTA cell, clock lines up both edges, 1.5 um pitch | 98.5 | 84.3 | 103.2 | 25.8 |
| the same with the long clock lines at 3.5 um pitch | 79.3 | 67.0 | 80.9 | 25.7 |
| one loop block at the left end, clock lines up the left edge only (commit e65c0de) | 54.0 | 49.2 | 63.5 | 25.4 |

The budgets are 60, 65 and 65 fF.

## Cause

The common-mode loop sits in the OTA cell above the array, while every other clocked switch sits
below it. Its four clock lines (five with rst) therefore run the height of the array, about 160 um,
and with the loop's halves at both ends of the OTA cell they ran up both edges. At 1.5 um pitch
each line coupled to its neighbours over its whole length: p2 had 40 fF to p2b alone. Magic gives
a lone 0.4 um metal4 line 77 aF/um, the middle one of three at 1.5 um pitch 125 aF/um and at
3.5 um pitch about 85 aF/um.

## Fix

The lines that continue to the loop run at 3.5 um pitch, and the loop is one block at the left end
of the pair's row, its two halves mirror images about their own axis, so that only the left edge
carries clock lines. outp reaches the block over a longer bus than outn (outp against outn differs
by 1.7 fF of 568 fF).

The same cut first stacked the four shorting switches on the axis with their gate lines next to
the reset switch's riser, which gave vgp, then vcmi, 1.7 fF of p2b against nothing of p2. A vss
riser between the stack and the reset switches removed it.
