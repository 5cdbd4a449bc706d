# Phase 2 at ss_cold with 47 ps of margin

With code 11 at ss_cold, phase 2 kept 26.047 ns against 26 ns, and drawing the integrators adds wire
to every phase line. From the clk falling edge, p1w fell after 0.64 ns, p1n a 2.5 ns gap later, p1
and p1b 1.16 ns after that (the p1 lag), and p2e rose 1.07 ns later again (the non-overlap). p2 rose
last, 0.37 ns after p2e, because it came through the p2b nand and two more inverters. Phase 2 ends
0.55 ns after the clk rising edge, when p2e falls.

The p1 lag and non-overlap chains could not be shortened, because at ff_hot they are only 0.11 and
0.07 ns above their 0.5 ns limits and they grow about 1.9 times from ff_hot to ss_cold. The steps
taken, each checked with the clocks testbench at ss_cold and ff_hot:

| change | ph2_ns at ss_cold | effect at ff_hot |
|---|---|---|
| none | 26.047 | non-overlap 0.572 ns |
| p2 inverter and driver doubled | 26.233 | none |
| p2 from a nor of n2 and the p2-lag chain, so it rises three gates after the phase-2 start like p2e | 26.321 | p2 lag 0.21 ns and non-overlap 0.24 ns, both failing |
| p2-lag inverter at 1.2 um length; non-overlap chain fed from p2b, the last phase-2 gate to open, with one inverter less; phase-1 start nor, fan-out and early-path inverters doubled | 26.371 | p2 lag 0.40 ns, non-overlap 0.557 ns |
| gap units 1.9 um in place of 2.1 um | 26.716 | gap step 0.17 ns |

The last step moves code 11 to 1.32 ns at tt and 2.21 ns at ss_cold (0.49 to 1.32 ns over the four
codes at tt). The wide device's charge drains through the narrow one with a time constant of about 0.1 ns
(about 2 kohm against 50 fF of bottom-plate node), so even code 00 leaves several time constants,
and the review's hd3 runs at ss_cold read -60.35 dBc with code 00 against -60.08 dBc with code 11.

## With both integrators' wiring

Later changes moved code 11 back to 1.73 ns at tt and 2.65 ns at ss_cold, and phase 2 read 26.18 ns
there. Loading each clock line with the first integrator's extracted wiring twice, once for itself
and once for the second integrator, gave 25.956 ns with the first strip drawing's wiring, against
the 26.5 ns that leaves 0.5 ns of margin. The p1 lag and non-overlap were again at their limits at
ff_hot (0.502 and 0.742 ns), so the time could only come from gates that set how fast phase 2 starts
without setting either interval.

Each step below is the clocks testbench at ss_cold and ff_hot. The first three used a copy with only
codes 00 and 11 and the strip drawing's wiring twice; the rest used the redrawn integrator's wiring
twice (p1 49, p1b 63, p2 54, p2b 67 fF each time).

| change | ph2_ns at ss_cold | clk rise to p2e off at ss_cold (ns) | at ff_hot |
|---|---|---|---|
| none | 25.956 | 0.700 | non-overlap 0.742, p1 lag 0.502 |
| devices that start phase 2 doubled (nor2 pmos, b1 nmos, de and dq pmos, u2 pmos, dpb and v4 nmos) | 26.421 | 0.843 | non-overlap 0.589 |
| devices that end it restored (nor2 nmos 1 um, b1 pmos 8 um) | 26.185 | 0.657 | non-overlap 0.615 |
| redrawn wiring, first non-overlap inverter 0.35 um long | 26.454 | 0.592 | non-overlap 0.499, failing |
| that inverter back at 0.5 um, b1 pmos 4 um | 26.438 | 0.643 | non-overlap 0.529 |
| p2 and p2b predrivers doubled again, nor2 nmos 0.5 um | 26.651 | 0.821 | phase 1 26.86 ns at ss_cold |
| the same with nor2 nmos 1 um | 26.487 | 0.671 | non-overlap 0.526 |
| instead, the gates that end phase 1 skewed (ick pmos 4, nor1 nmos 2, a1 pmos 6 um) | 26.535 | 0.655 | non-overlap 0.530, p1 lag 0.552 |

The last row is kept. It ends phase 1 0.1 ns sooner after the clk falling edge, and every early
edge moves with it, so the gap, the p1 lag and the non-overlap are unchanged. The step that ended
phase 2 later gained more, but left the ADC sampler 0.18 ns between p2e opening and its 1 ns
connection limit, and was dropped. With the new bias the clocks testbench reads 26.541 ns at
ss_cold on commit 085c4b8.
