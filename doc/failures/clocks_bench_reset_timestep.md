# Clock bench aborts at the reset edge

After the bias gained its tracking cascode references, the clocks testbench stopped at ss_cold at
110 ns, the breakpoint where rst_n starts to rise, with "Timestep too small ... trouble with node
vs11#branch" under gear integration. Moving the rst_n edge by 0.3 ns moved the abort with it, and
tt and ff_hot ran to the end. The circuit does nothing unusual there: rst_n is a 0.2 ns edge through
100 ohm, and the same generator had run through that edge with the earlier bias.

As with the abort under trapezoidal integration, the node is the generator's supply, fed through
1 ohm with only junction capacitance, so the cause is most likely numerical. The testbench now sets
reltol=1e-4, as the hd3 testbench does, and every corner runs to the end. It costs about 10% more
CPU time.
