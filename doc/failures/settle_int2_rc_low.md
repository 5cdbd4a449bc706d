# Second integrator's settling read on the clock edge

## Symptom

With every block drawn, the settle testbench read the second integrator's settling error as
0.0849% at ss_cold in the clean-clone CI run of a commit that was not kept, and the make crossings
run of another such commit read 1.012% at the crossing ss_cold_rc_low (ss, -40 C, 1.62 V, low
resistors and capacitors), against the row's 0.1%. With the bias and the clock generator still
schematics, the same testbench had read 0.0086% and 0.0097% there. By hand the figure should be
far smaller: the make model fit gives the second integrator a 2.49 ns time constant at ss_cold, so
the 24 ns of phase 2 left after its start delay leave about e^-10, under 0.01%.

## What was measured

Runs of copies of the settle testbench on commit 7a8a8f1, every block extracted, outside CI:

- With the step 1 us later, where both output common modes had settled to within 7 mV of vcm,
  the figure got worse, not better: 0.193% at ss_cold and 0.243% at ss_cold_rc_low. So the common
  mode, which is still 34 mV under vcm at ss_cold_rc_low when the step comes (it settles to 14 mV
  under about 3 us after reset ends; vcm itself sits about 170 mV low during reset, while the
  reset switches tie the four outputs to it, which was seen but not traced further), is not the
  cause.
- The waveform of the stretched run at ss_cold: the differential output is flat to 1 uV for the
  last 280 ns of the long phase 2, at -0.308130 V. At the instant the testbench read it, where
  p2e's falling edge crosses half the supply, the output had already moved by about 20 mV, at up
  to 100 mV/ns, because p2e's edge starts to move charge about 0.3 ns before that crossing.

The testbench read both runs on that slope, so the figure was set by where the simulator's time
points fell on the edge in each run: a shift of 1 ps moves the reading by 0.1 mV, 0.1% of the
second integrator's 0.09 V step. The same reading at 0.5 ns before the crossing differs from the
settled value by 10 uV at ss_cold, 0.011%, which agrees with the hand estimate.

## Fix

benches/settle.sp, settle_int1.sp and settle_int2.sp read each output 0.5 ns before p2e's falling
edge crosses half the supply, in the normal and the stretched run alike, before the edge has
begun. That is 0.5 ns less settling time than before, so the reading is no easier to meet. The
same copies at tt, ss_cold, ff_hot and the four crossings then read at most 0.017% for the second
integrator (ff_hot_lv) and 0% at ss_cold_rc_low, and at most 0.003% for the first. The figures of
record are make crossings (doc/runs/crossings.csv) and the CI run in the README.
