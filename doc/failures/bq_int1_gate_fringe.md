# Clock coupling inside the input transmission gates

On commit e65c0de `make wiring` reads 3.26 fF between the clock lines and a1p (3.33 fF on a1n)
against 3 fF, and 1.98 fF more p1b than p1 on a1p against 1 fF. Every other plate, bias and
reference net meets both.

## Cause

Most of it is not wiring. Magic extracts the coupling between each transistor's gate and its
source/drain contacts as part of the wiring, and the input gate's PMOS is six times as wide as its
NMOS, to keep its resistance flat near vcm at 1.62 V and -40 C. Each device drawn alone by the
kit's generator, with its bars as in the layout and extracted the same way, gives:

| device | clock | coupling to a1p (fF) |
|---|---|---|
| Mt1pb, 72/0.35 um in 6 fingers | p1b | 2.14 |
| Mt1p, 12/0.15 um | p1 | 0.18 |
| Ms1b, 16/0.35 um in 5 fingers | p2b | 0.50 |
| Ms1, 8/0.15 um | p2 | 0.13 |

These sum to 2.95 fF, and p1b exceeds p1 by 1.96 fF, so the drawn wiring adds 0.31 fF to a1p (0.36
fF to a1n) and 0.02 fF to the p1/p1b imbalance. The coupling grows with the total length of the
gate's finger edges, that is with W, not with how the device is folded.

## Fix

None in the layout: the sizes are the schematic's, and the budgets hold for what the layout adds.
Most of the routing part is p2b (0.27 fF on a1p), from the stack of shorting switches on the axis;
it was not traced further.
