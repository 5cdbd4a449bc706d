# Drawn clock generator twice as slow as its schematic

The schematic carried estimated wire loads of 0.1 fF per um of planned wiring, 0.3 fF on each
delay-chain node and 0.3 to 5 fF elsewhere. With those loads the clocks testbench read phase 2 at
27.04 ns at ss_cold with code 11, and the p1 lag, p2 lag and non-overlap at ff_hot 0.59, 0.56 and
0.58 ns (`signoff sim signoff/bq_clkgen.toml clocks`, schematic, on a commit that was not kept).

The first drawing (layout/bq_clkgen.tcl, clean in DRC and LVS) extracted 5 to 6 fF on each chain
node and 15 to 37 fF on the nets that cross a row or feed a driver: u1 36 fF (15 fF of it to p1b,
the driver's output), u2 35 fF, ckb 31 fF, p1nd 29 fF, y 14 fF. Magic counts each device's gate to
its own source and drain contacts (1 to 1.6 fF on every node) and the metal3 risers of a driver's
gate and drain fingers running side by side. With the generator extracted, every interval doubled:

| figure | ss_cold, schematic | ss_cold, extracted | ff_hot, schematic | ff_hot, extracted |
|---|---|---|---|---|
| code-11 gap (ns) | 2.03 | 2.93 | 0.94 | 1.48 |
| p1 lag (ns) | 1.19 | 2.48 | 0.59 | 1.16 |
| p2 lag (ns) | 0.80 | 1.45 | 0.56 | 0.94 |
| non-overlap (ns) | 1.12 | 2.31 | 0.58 | 1.08 |
| phase 1 (ns) | 26.96 | 23.71 | 28.89 | 27.27 |
| phase 2 (ns) | 27.04 | 23.74 | 29.22 | 27.63 |

The cause is the estimate, which left out the devices' own contact coupling and the risers. The
drawn wiring, not the gates, now sets each chain's delay, so the chains were shortened until the
ff_hot intervals returned to their margins:

| change | ss_cold phase 1 / phase 2 (ns) | ff_hot p1 lag / p2 lag / non-overlap (ns) |
|---|---|---|
| first drawing | 23.71 / 23.74 | 1.16 / 0.94 / 1.08 |
| p1-lag chain two stages (0.3 and 0.5 um long), non-overlap chains two stages at 0.3 um and one at 0.5 um, p2-lag stages 0.5 and 0.15 um, a fourth starving copy | 26.15 / 26.43 | 0.573 / 0.540 / 0.746 |
| non-overlap stages 0.2 um long, first p2-lag stage 0.3 um | 26.56 / 26.66 | 0.573 / 0.414 / 0.618 |

These runs used the clocks testbench with the code 00 and code 11 generators alone. The fourth
starving copy (one more 2/1 unit of the bias diode) takes back about 0.7 ns of the code-11 gap at
ss_cold, so each gap code now steps by about 0.14 ns at ff_hot against the 0.1 ns row.
