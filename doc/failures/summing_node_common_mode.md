# Summing-node common mode drifts when every plate pair floats

With all four sampling pairs shorted plate to plate in phase 2 and tied to nothing, the summing nodes
of the second integrator settled at 0.35 V at ss_cold instead of vcmi (0.12 V). The output common
mode was 140 mV below vcm and cmc 99 mV below vbn. At tt and ff_hot the same offsets were 15 to 25 mV.

Nothing holds the common mode of a summing node in that scheme. Each phase 1 resets only the top
plates' parasitic capacitance to vcmi, a few tens of femtofarads, while the switches inject a few
femtocoulombs each cycle, so the balance point can lie a hundred millivolts or more away. At
ss_cold the PMOS input pair's tail has only about 0.27 V of headroom at vcmi, so the shift pushed
the tail out of saturation and the OTA lost most of its current.

The shorted plates of C4, C3 and C6 now also go to vcm in phase 2. Their inputs sit at vcm, so the
common-mode charge they carry is small, and each phase 2 pulls the summing nodes back to vcmi with a
picofarad or more. C1 stays floating because the filter's input common mode may differ from vcm by
0.1 V. The plates carry a small common-mode current into vcm, about 3.5 uA at ss_cold where the
output common mode sits 22 mV above vcm. With the divider at 50 uA this raised vcm by 33 mV in the
clocked filter, which the loop testbench's held copies, carrying no such current, did not show.
The divider now draws about 250 uA, for a shift of a few millivolts.
