# Held clock generator lands in reset

The first loop runs held both bq_clkgen copies with the clock stopped and put a .nodeset on the
reset flip-flop's q. The phase 1 copy still came up with q low, so rst was high and every switch of
the integrators was in its reset position. The check on the held phases caught it.

With clk held high the flip-flop's state is kept in its master (node m), and with clk held low in
its slave (node q), so the node that needs a start value differs by phase. The .nodeset did not
help in either case once the held operating point needed dynamic gmin stepping. The .nodeset only
acts in the first iterations, and the large gmin of the first steps removes the latch's gain, so
the state is chosen again as gmin is stepped down.

The held copies now pull m (phase 1) and q (phase 2) to vddd through 1 kohm from the deck. In the
intended state the node is already at vddd and the resistor carries no current. In the other
state it overrides the NAND pull-down, so that state no longer exists.
