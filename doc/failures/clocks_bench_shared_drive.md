# The clocks testbench's shared drive

The switch fit, which runs one bq_clkgen with its own bias cell and 100 ohm clock resistor as in
the filter, read the code-11 gap as 1.69 ns at tt and 2.61 ns at ss_cold. The clocks testbench read
1.33 and 2.23 ns for the same cell and loads.

## Cause

The clocks testbench drove its four generators, one per gap code, from one 100 ohm clock resistor
and one bias cell's vbclk. The clock edge at the generators' inputs was four times as loaded, and
vbclk carried four generators' kickback, so every edge came at a different time than in the filter.

## Fix

Each generator now has its own clock and reset resistor and its own bias cell (subcircuit clkdrive
in benches/clocks.sp), and the edges are read at the code-11 generator's clock input. The gap step
at ff_hot rose from 0.17 to 0.24 ns, and phase 2 at ss_cold fell from 26.62 to 26.23 ns. The p1 lag
at ff, 85 C, 1.98 V with high passives (make crossings) fell to 0.494 ns against 0.5 ns, so stage
d2 of bq_clkgen is now 0.55 um long in place of 0.5 um: 0.519 ns there, 0.565 ns at ff_hot, and
phase 2 at ss_cold 26.18 ns.
