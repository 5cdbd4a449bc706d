# The clock reference stuck on its start-up kick

The switch fit at ss_cold gave gaps of 0.29 to 0.56 ns for codes 00 to 11, where the clocks
testbench gives 0.94 to 2.61 ns, after a change in bq_clkgen that should not have moved the gap at
all. vbclk sat at 1.16 V instead of 0.82 V for the whole run. The startup testbench had shown the
same thing without failing: at ss_cold and -40 C, after the 100 us ramp, the clock reference's
current (xmv6) ended at 78 uA against 9.6 uA at the operating point, but only the beta
multiplier's current was judged.

## Cause

In the stuck state the Vgs/R loop's sense device MS5 is off (vg 0.44 V against 0.64 V in the
working state), so the weak pull-up keeps sv high and the start-up device MS6 (1/1 um) keeps vq
pulled down. The mirror then runs fully on into vd, which sits at the rail, while MV2 has too little
headroom to lift vg, and nothing releases MS6. An operating point at full supply can land in either
state, which is why one clock-generator netlist gave one and the next gave the other.

## Fix

MS6 is now 0.42/8 um, a kick that starts the loop from zero but sinks less than the loop's own
current, so it can no longer hold vq down. With it the 100 us ramp at ss_cold and -40 C ends at
9.606 uA. The startup testbench now writes both operating-point currents to its reference file, and
meas/startup.tcl judges the clock reference's current as well as the beta multiplier's, taking
the later of the two start-up times. A nodeset of 0.8 V on vbclk had been tried first in the
switch fit; it fixed one variant and not another. The switch fit's supplies now rise from zero in
1 us before the clock starts, as in the startup testbench, and the fit stops with an error when the
gap does not grow by at least 0.1 ns from one code to the next.
