# Clock-edge pedestal in the OTA fit's steps

The OTA fit (model/fit_ota.tcl) reads each integrator's settling from steps that start in a held
phase 1 and run through a real clk falling edge into phase 2. Its first version took the error
against the run's own final value. At tt the first integrator's 4.8 mV step then gave a time
constant of 2.16 ns and a start factor e0 of 0.33, while its 20 mV and 80 mV steps gave 0.89 and
0.82 ns. The second integrator gave 1.69 ns at every size.

Cause: the clock edges move the first integrator's output by themselves. A run that steps neither
integrator shows 167 uV just before p2e rises and a tail of 37 uV 12 ns into the run, 15 uV at
20 ns and 7 uV at 40 ns. The fixture lumps the drawn integrator's extracted capacitance unequally on the two sides
(186 and 209 fF on the summing nodes), so part of the edges' common-mode charge lands
differentially. The tail is about 1 uV at the end of the phase for every step size, so it is 2e-4
of the 4.8 mV step and bends its log-error line.

Fix: every step run has that zero run taken from it before the fit. The first integrator then gives
0.802 ns and e0 of 7.36 and 7.39 for its 4.8 mV and 20 mV steps, and 0.799 ns for 80 mV.

The pedestal depends on the output level, so the zero run, taken at 0 V, does not cancel it at the
edge of the window. The first integrator's 20 mV step from -0.4 V (the run that gives the second
integrator its 389 mV step) gave 0.913 ns at tt. With the plate short of C1 made four times wider,
in a scratch copy at ss_cold, the same step gave 0.23 ns with e0 of 868 and failed the model check.
The first integrator is no longer judged on that run. A separate run steps it by 80 mV from -0.4 V,
which gives 0.816 ns at tt, 1.691 ns at ss_cold and 0.578 ns at ff_hot.
