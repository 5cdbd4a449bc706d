# Gap delay grows 1.7 times at ss_cold

The first cut set the code 11 gap to 2.65 ns at tt with a balanced inverter (0.5/1 um) sensing the
starved node. At ss_cold the same gap was 3.96 ns and phase 2 kept only 25.8 ns, over the 5 ns edge
overhead. The ramp slope on the starved node was within 15% of tt, because vbclk does not fall when
cold.

The growth was in the sensing inverter. At 1.62 V and -40 C the two thresholds add up to about the
supply, so the ramp crossed a region where both devices were in weak inversion. The trip point fell
from 0.75 V to 0.49 V, and the output took 2.2 ns to cross half supply instead of 0.9 ns.

Skewing the sensing inverter (0.42/1.5 um) and removing the long-channel delay stage from its output
helped only a little. The overhead that is not part of the gap is also fixed by the ff_hot limits
(p1 lag and non-overlap of at least 0.5 ns), and it grows by about 1.9 times from ff_hot to ss_cold.
The gap capacitors were therefore reduced until ss_cold code 11 met the 5 ns overhead limit. As a
result, code 11 gives only 1.44 ns at tt, not 2.5 ns. A gap whose sensing point follows the supply
(for example a comparator against a divided vddd) would bring tt back toward 2.5 ns.
