# Floating dummy resistors in the drawn bias

The first extraction of layout/bq_bias.tcl gave no operating point in the startup testbench. At tt,
-40 C ngspice reported a singular matrix at an unnamed net of the extracted bias, gmin and source
stepping failed, and the transient operating point left every node at zero, so ibias_op_ua read
1.3e-17 and the testbench stopped with its error that the operating point is not the conducting
one (signoff sim of signoff/bq_bias.toml startup, extracted, all three corners).

## Cause

Each resistor bank ends in a dummy unit at each side, and each dummy was shorted across its own
two contacts by metal1 and nothing else. LVS drops such a shorted dummy and passed, but in the
extracted netlist the dummy's net has no DC path to any other node.

## Fix

Each dummy's shorting strip now also joins the free end of the unit beside it, so the dummy lies
shorted on a net of the divider. LVS still drops it, and the extracted bias settles to the
schematic's vcm and vcmi at tt, ss_cold and ff_hot (857.14, 771.43 and 942.86 mV, 97.297, 87.568
and 107.03 mV, extracted and schematic alike).
