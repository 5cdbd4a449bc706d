# Second integrator's settling at ss, -40 C, 1.62 V with low resistors and capacitors

The make crossings run on commit 656e06d, with every block drawn and extracted, read a settling error
of 1.012% for the second integrator at the crossing ss_cold_rc_low, against the 0.1% of the settle
row (which CI judges at tt, ss_cold and ff_hot, where it reads at most 0.0086%). The first
integrator reads 0.0012% there, and the second integrator 0.025% or less at the other three
crossings. The earlier crossings record (commit c2ab734, the second integrator, the bias and the
clock generator as schematics with estimated loads) read 0.0097%.

## What is known

Both integrators' output common modes are still 30 to 34 mV under vcm 60 ns before the step at this
crossing (outcm1_mv and outcm2_mv of the settle testbench), where they are within a few mV at the
three corners. The common modes after reset settle slowly at every corner (measured for the settle
fixture's time before the step, doc/design_review.rst, P2).

Two runs of the settle testbench at ss_cold_rc_low, both integrators as schematics with the drawn
bias and clock generator, separate the halved split switch from the rest:

| split switch | int1 (%) | int2 (%) |
|---|---|---|
| 2 / 0.75 um, as committed | 0.0042 | 0.849 |
| 4 / 1.5 um, as before | 0.0018 | 0.698 |

So the miss comes with the drawn bias and clock generator, and the halved switch adds a little to
it. Which of the two moves the common mode at this crossing, and how the common-mode error turns
into a differential settling error, was not traced.

## Status

Open, in signoff/pending as settle_int2_rc_low with its figure. No fix has been tried.
