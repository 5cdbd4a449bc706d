# OTA fit: time constant against its hand estimate

The model testbench (model/run_model.tcl) holds each integrator's fitted settling time constant
against the load over beta gm at the held operating point (model/fit_ota.tcl). From the make model
run on commit 3299fc5, fitted over estimated:

| corner | int1 (ns) | ratio | int2 (ns) | ratio |
|---|---|---|---|---|
| tt | 0.61 / 1.09 | 0.56 | 1.57 / 1.68 | 0.93 |
| ss_cold | 1.55 / 1.37 | 1.13 | 2.35 / 2.14 | 1.10 |
| ff_hot | 0.37 / 0.84 | 0.45 | 1.11 / 1.27 | 0.87 |

On commit dfacf3d the check's band was widened from 0.5-2 to 0.4-2.5 so that the testbench would
pass. That eased a check instead of finding the cause, and was undone.

## Cause

The first integrator's feedback factor in phase 2 is 0.65 against the second's 0.43, so its loop
crosses unity 1.5 times higher, nearer the OTA's second pole, and its phase margin is lower (74
degrees at ff_hot against 88 for the second integrator, from the held loop testbench). Its step
response overshoots. In the fit's own ota run at ff_hot (signoff sim of the otafit step runs alone on
a commit that was not kept, schematic OTA with the first integrator's extracted lumps) the error of every step
crosses zero at 7.1 ns, 3.4 ns after p2e rises, and reaches -0.85% of the step before it decays. The
fit took the log of the error between 30% and 0.3% of the step, and the last part of that band lies
in the steep fall into the zero crossing. Local time constants over 0.5 ns windows fall from 0.78 ns
at 4.5 ns to 0.57 ns at 6.5 ns, and the fit over the whole band read 0.37 ns. The second integrator
overshoots by 0.01% only, so its fit was not affected.

The hand estimate for a loop with a second pole p2 is the envelope's decay, 2/p2, rather than 1/wu.
An overshoot of 0.85% gives a damping of about 0.83, so p2 is about 2.8 wu and the decay time
constant about 0.72/wu, 0.61 ns at ff_hot. The single-pole estimate of 0.84 ns is an upper bound.

## Fix

The fit now ends its band at five times the largest overshoot where the error crosses zero, and at
0.3% of the step otherwise, so it reads the decay before the crossing. The band of the check stays
at 0.5 to 2. With this fit the first integrator reads 0.48 ns at ff_hot, 0.58 of its 0.84 ns
estimate, and the second integrator is unchanged at 1.11 ns (the same otafit run after the change).
The step runs record each overshoot (int1_step1_overshoot and so on) beside the fitted time
constant. make model at the three corners is recorded in doc/runs/model.csv.
