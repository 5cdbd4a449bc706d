# OTA fit: time constant against its hand estimate

The model testbench (model/run_model.tcl) holds each integrator's fitted settling time constant
against the load over beta gm at the held operating point (model/fit_ota.tcl). From the make model
run on commit 3299fc5 (doc/runs/model.csv), fitted over estimated:

| corner | int1 (ns) | ratio | int2 (ns) | ratio |
|---|---|---|---|---|
| tt | 0.61 / 1.09 | 0.56 | 1.57 / 1.68 | 0.93 |
| ss_cold | 1.55 / 1.37 | 1.13 | 2.35 / 2.14 | 1.10 |
| ff_hot | 0.37 / 0.84 | 0.45 | 1.11 / 1.27 | 0.87 |

The first integrator settles about twice as fast as its estimate at tt and ff_hot, and as
estimated at ss_cold. A gap of two means that the fit, the estimate or the held fixture is wrong
somewhere, and it was not traced. The fit takes a start delay (1.5 to 2.0 ns) before a single
exponential, so the part of the response that it fits may not be the closed-loop pole; that is a
candidate, not a finding.

On commit dfacf3d the check's band was widened from 0.5-2 to 0.4-2.5 so that the testbench would
pass. That eased a check instead of finding the cause, and has been undone: the band is 0.5 to 2
again. The model testbench at tt (in CI) passes it; at ff_hot it stops on it, so `make model`
fails at ff_hot until the cause is found. The model row (model_hd3) is judged at tt and is not
affected.

Fix: none yet.
