# Noise estimate counted the OTA outputs instead of the held charge

The first noise estimate took the integrated .noise (1 kHz to 10 GHz) of each integrator's
differential output in each held phase and counted it as a white sample, with ideal kT/C added for
C1, C4, C3 and C6. It gave 422 uV at tt, 376 uV at ss_cold and 490 uV at ff_hot against the 200 uV
limit.

Two things were wrong. Most of an OTA's output noise in phase 1 lies far above the clock (221 of
the 232 uV at int1's output lies above 100 MHz), and a capacitor behind its sampling switch holds
only the part that reaches it. In phase 2 the whole output noise was counted, although the only
charge that stays on CA or CB is the charge left on the switched capacitors when they open. The
kT/C terms were also counted a second time, since the switches' noise is already in .noise.

The bench now takes .noise of the differential voltage across each capacitor's two plates, through
bench-only E-source sums, at the end of the phase that matters:

| term | phase | enters | tt (uV) |
|---|---|---|---|
| C1 | 1 | int1 | 26.3 |
| C3 (int1's output and the C3 gates) | 1 | int2 | 38.4 |
| C4, C6 and the output sampler, correlated through int2's output | 1 | int1, int2, output | 45.5 |
| C1 and C4 charge over CA | 2 | int1 | 82.2 |
| C3 and C6 charge over CB | 2 | int2 | 56.7 |
| OTA 1/f noise, in band through each OTA's own gain | both | | 18.0 |

Each sampled term is one white sample a period, shaped by the filter's transfer from where its
charge enters. C4, C6 and the sampler all read int2's output, and C4 is crossed, so their shared
noise reaches the output through (z - 1)^2/D(z) and nearly cancels in band. The bench takes the
variance of each pair sum for the covariances. Counting the same three as independent would give
66 uV for that term instead of 45 uV. Flicker noise is not a white sample: each OTA's
input-referred density at its summing node in phase 2, fitted as a 1/f part plus a floor between
10 kHz and 1 MHz, enters through c3r (z - 1 + k1 + k4)/D(z) for OTA1 (twice OTA1's offset at DC)
and (z - 1)(z - 1 + c3r + c6r)/D(z) for OTA2.

After the fix the estimate is 120.5 uV at tt, 91.8 uV at ss_cold and 141.1 uV at ff_hot
(`signoff sim signoff/bluquad.toml noise`, schematic). Counting the summing node voltage in phase 2
times the switched over the integrating capacitance, instead of the capacitor voltage, gives about
124 and 106 uV for the two transfer terms, because the switches in series with C1, C4, C3 and C6
filter the summing node's noise above a few hundred MHz.
