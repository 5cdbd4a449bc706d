# Clock testbench under-loaded p2 and p1n

The clocks testbench loads each phase line with an estimated capacitor instead of the filter's
switches. After the vcm plate ties and the wider shorting gates went in, p2 carried 88 fF of gates
and p1n 15 fF (a charge integral over each line's full swing at tt, with bq_int1, bq_int2 and both
bq_cmfb), plus the filter's 40 fF of wire estimate on each: 128 fF and 55 fF against the bench's
100 fF and 50 fF. The rows on gap, non-overlap and phase length were judged with edges faster than
the filter's.

Cause: the estimates were set before the gates grew and were not measured again. Fix: the bench now
loads p2 with 0.15 pF and p1n with 0.07 pF, and states the measured gate loads beside them; the
other lines' estimates were already above the measured loads. At tt every clk_* row is still met
(non-overlap 0.733 ns, phase 2 27.9 ns), from `signoff sim signoff/bluquad.toml clocks --corner tt`.
At ss_cold with code 11 phase 2 fell from 26.16 ns to 26.05 ns against its 26 ns minimum, from the
same command with --corner ss_cold: still met, with 47 ps to spare, so the p2 driver is the first
place to look if the gates grow again.
