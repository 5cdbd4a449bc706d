# Transmission gates starve near 0.9 V at ss_cold

The first filter run at ss_cold gave HD3 of -41.4 dBc and a 4.2% settling error in the second
integrator, while tt and ff_hot were clean (-68 and -82 dBc). The top-plate and shorting gates were
2/4 um and 4/8 um lvt pairs.

A DC sweep of the 2/4 um gate at 1.62 V and -40 C gave 0.4 kohm at 0.1 V, 6.4 kohm at 0.8 V and
1.3 kohm at 1.5 V. Near mid-supply both devices sit close to threshold, and the signal and the
common modes of the filter (0.9 V in, vcm at 0.76 V) lie in that zone. With 1 pF to 2 pF behind it
the gate's time constant reached 6 to 12 ns, so sampling was incomplete and signal-dependent.

The top-plate gates are now 6/12 um for C1 and C4 and 12/24 um for C3 and C6, the shorting gates
8/16 um and 16/32 um, for about 2 ns with their capacitors at ss_cold. The clock drivers for p1, p1b
and p2b were widened for the extra gate load, and the phase-2 length at ss_cold with code 11 was
checked again with the clocks testbench.
