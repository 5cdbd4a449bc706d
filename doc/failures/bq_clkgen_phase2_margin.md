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
