# Switch fit read the top plate's injection as a signal charge

The first cut of the switch injection fit (model/fit_switch.tcl) read each capacitor's voltage in
the non-overlap time after p1 falls, once every phase-1 switch is open. At tt and code 11 the C1
side's charge error then ran from 3.5 fC at u = -0.25 V to 6.2 fC at +0.25 V, an S-shaped curve
whose odd part was 1.35 fC at the ends. The hand estimate for the narrow switch alone is about
1.3 fC (1.5/0.15 um, 1.9 fF of gate at about 1.2 V of overdrive, half of the 2.2 fC channel charge
plus 0.2 fC of overlap feedthrough), and it should not depend on u, because the bottom plate sits
at vcmi.

Cause: the bottom node floats from the moment the narrow switch opens, so its charge is fixed, but
its voltage still follows the top plate through the capacitor. When the top-plate transmission gate
opens 0.7 ns later, its own channel charge moves the top plate by -38 mV at u = -0.25 V and
+100 mV at +0.25 V (the 72 um pmos dominates at the high end). The bottom node's parasitic
capacitance (about 20 fF of wiring and junctions against 1 pF) leaves 2% of that jump across the
capacitor. In phase 2 the top plates are shorted together and, except for C1, tied to vcm, so the
top-plate charge only moves the summing nodes' common mode. The differential charge that reaches
the integrator is set by the bottom nodes alone.

Experiments, at tt with code 11 and a 0.1 ns step:

| reading | C1 side q at u = -0.25, 0, +0.25 V (fC) | odd part at 0.25 V (fC) |
|---|---|---|
| after p1 falls | 3.49, 4.97, 6.19 | 1.35 |
| as p1n reaches 5% of vdd, the gate still on | 4.13, 4.12, 4.12 | 0.006 |

Fix: the fit reads the voltage across each capacitor as p1n falls through 5% of vdd, when the
narrow switch is off and the top-plate gate still holds the plate, so the reading is the bottom
node's charge. The deck stops with an error if p1b is above a quarter of vdd or p1 below three
quarters at that instant. A 5% limit was tried first and stopped the single switch at ff_hot,
whose eight 5.5 um gates slow p1n until p1b has reached 0.39 V (20% of 1.98 V). At that point
the lvt pmos still has 0.76 V of source-gate voltage at the highest input, so the plate is held.
The reading after p1 falls is still printed (vc_*) for comparison.

The remaining 4.1 fC is common to both sides. Solving the C1 (1 pF) and C3 (2 pF) constants for a
shift of vcmi and a charge of its own gives 2.1 mV and 2.0 fC. The 2.1 mV is the wide switches'
charge arriving on vcmi while the narrow switches still connect every plate to it: eight 4/0.15 um
devices hold about 48 fC, and half of it on the 12 pF of plates makes 2 mV. The narrow switch's
2.0 fC is above the half-charge estimate because vcmi is a weak bias node with 30 fF of wiring, so
more of the channel charge leaves towards the 1 pF plate.
