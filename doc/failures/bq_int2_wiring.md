# Wiring budgets of the drawn second integrator

`make wiring` on Magic's extraction of bq_int2 (capacitance only) misses seven budgets that
bq_int1 meets or misses by less. The summing nodes and every mirrored pair meet theirs.

| quantity | first cut, spurs at 2.0 um (fF) | final drawing, make wiring on commit 7a8a8f1 (fF) | budget (fF) |
|---|---|---|---|
| p1b wiring | 75.05 | 71.32 | 65 |
| p2 wiring | 68.50 | 64.64 | 60 |
| clocks to a3p, a3n, a6p, a6n | 5.17, 4.99, 5.01, 5.06 | the same | 3 each |
| clocks to vcm | 3.09 | 3.09 | 3 |
| clocks to every net but a supply | 36.17 | 35.95 | 30 |
| p1 against p1b on a3p | -2.04 | -2.04 | 1 |
| p2 against p2b on vcm | -1.38 | -1.38 | 1 |
| output wires outside the array and devices, outp and outn | 124.16, 126.56 | 124.17, 126.56 | 100 |

## Cause

Magic counts the coupling between each transistor's gate and its own source/drain contacts as
wiring, and bq_sc2's switches are larger than bq_sc1's: each of C3's and C6's input plates has a
72 um PMOS transmission gate (C4's is 36 um), a shorting switch of 16/32 um (8/16 um) and its own
pair of vcm switches of 8/16 um (only C4 has one in bq_int1, of 4/8 um). Scaled by gate edge length
from the device-alone figures of doc/failures/bq_int1_gate_fringe.md, the devices give each of the
four plates about 4.2 fF, vcm about 2.7 fF with p2 1.5 fF short of p2b, and all nets but the
supplies about 29 fF, so those four budgets cannot hold for these sizes. The p1/p1b imbalance on
a3p is the 72 um PMOS against the 12 um NMOS, as in bq_int1.

The clock lines run a block 25 um wider than bq_int1, and the common-mode loop's five lines rise
outside the wider array. At 2.0 um pitch they coupled to each other over about 170 um (p1 against
p1b 16.0 fF, p2 against p1b 15.1, p2 against p2b 18.9, against 12.3, 11.4 and 14.6 in bq_int1).

Each output runs the south channel between vss shields, across the axis to C6's gates on the other
half and out to the east edge. That gives it 26 fF more to vss than bq_int1 once the six fewer
bottom plates are counted, 10 fF more to the other output and 5 fF to the neighbouring plate
buses.

## Fix

The loop's clock lines now rise at 3.4 um pitch, which takes 3.8 fF off p1b and 3.9 fF off p2 and
brings the area to 79955 um2 against 80,000; a wider pitch would miss the area budget. The device
sizes are the schematic's and are left alone. The outputs' route follows from C6's gates sitting in
the switch row, and was not redrawn.
