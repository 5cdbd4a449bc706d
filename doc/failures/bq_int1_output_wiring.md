# Capacitance on the outputs of the redrawn first integrator

On commit e65c0de `make wiring` reads 568 fF on outp and 570 fF on outn against 300 fF. The
summing nodes, with 82 fF each outside CA against 100 fF, meet theirs.

## Cause

Most of an output's extracted capacitance comes with its devices and its capacitor units, not with
its wires. Each part, from Magic's extraction of the part drawn alone by the kit's generator:

| part | fF |
|---|---|
| across CA: 24 units at 9.5 fF between their plates besides the device itself | 242 |
| CA's 24 bottom plates to the substrate, 3.8 fF each | 91 |
| MPCP, 960/1.5 um in 48 fingers: drain to gate 64, drain to source and well 76 | 140 |
| MCP, 180/1.5 um in 9 fingers: drain to gate 12, drain to source 9 | 21 |
| the rest: wires, the load and loop capacitors' own fringe | 75 |

The PMOS cascode doubled in width with the wider output stack, which added about 70 fF.

## Fix

None taken: the 300 fF cannot hold while across-CA and the devices' own capacitance are counted.
What the layout adds is about 75 fF.
