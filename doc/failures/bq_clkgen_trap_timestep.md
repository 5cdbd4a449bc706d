# Clock bench aborts at a clk edge under trapezoidal integration

The first run of benches/clocks.sp stopped at 98.75 ns, the second falling edge of clk, with
"Timestep too small ... trouble with node vs11#branch". The node named was the code 11 generator's
supply, and the first falling edge had passed without trouble.

The cause is most likely numerical. Each generator is fed through 1 ohm with no decoupling, so its supply node has
only junction capacitance, and trapezoidal integration rings on that node when the output drivers
switch at a source breakpoint. The circuit itself behaves normally up to that point.

The bench now sets `option method=gear` before the transient, and every corner runs to the end.
