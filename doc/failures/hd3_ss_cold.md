# HD3 at ss_cold from the top-plate gates near vcm

The filter met the HD3 row at ss_cold with 0.08 dB to spare (-60.08 dBc, H5 at -73.7 dBc), while tt
and ff_hot read -92.4 and -80.9 dBc. The first integrator's output already carried -62.3 dBc, so the
distortion was made inside the loop and not at the output.

## Cause

The top-plate transmission gates of C3, C4 and C6 (12/24 um lvt) and of C1 had a resistance that
changed by a factor of six over the signal at 1.62 V and -40 C. A DC sweep of the 12/24 gate at
ss_cold gives 0.13 kohm at 0.57 V, 1.0 kohm at 0.85 V and 0.66 kohm at 0.97 V. The lvt nmos is off
above about 0.8 V and the lvt pmos, with its body at vdda, is barely on below 1 V, so the dead zone
sits just above vcm (0.77 V) and the two sides of a differential pair see very different
resistances. Two currents still flow through these gates when phase 1 ends, and each leaves a
different error on the two sides:

- A common-mode current. Each phase 1 begins with a common-mode step on both OTAs (the sampling
  plates return from phase 2 a few tens of millivolts away from the outputs, and the ADC sampler
  comes back from its 0.9 V reset), and the common-mode loops settle it with a time constant of
  7 to 8 ns at tt and at ss_cold. At the end of phase 1 at ss_cold the first integrator's
  output common mode still rose by 0.12 mV/ns, which drives about 0.3 uA into each half of C3
  (2.3 pF). Through 0.66 and 0.13 kohm this is a 0.22 mV and a 0.04 mV drop on the two plates of
  the largest sample. The differential part depends on the resistance difference between
  vcm + v/2 and vcm - v/2, which is an odd and strongly nonlinear function of the signal.
- The wide bottom-plate switch's channel charge. When p1w falls, the charge that the wide switch
  leaves on the plate drains through the narrow switch and, in series, through the top-plate gate.
  With 0.67 kohm in the narrow switch and up to 1 kohm in the gate, the time constant on the high
  side approaches the 2.9 ns gap at ss_cold, so what is left when p1n falls depends on the signal.

The input gate of C1 has the same problem in a different form. It tracks a moving input at a
0.9 V common mode, which lies at the peak of the dead zone, so its lag (about 1 ns at the peak)
changes with the signal.

The OTAs themselves were not the cause. The differential kick at each phase 1 (0.41 V to 0.24 V
on the largest sample as C3 connects) recovers with a 2.4 ns time constant, and the first
integrator's output is within 1 uV of its final value 26 ns after C3 connects. The voltage
across C3 lagged that output by 0.2 mV at the same instant, with a slow 7 ns tail that the
plain RC of gate and capacitor (0.83 kohm and 2.35 pF, 2 ns) cannot explain. The drops across
the two gates stood in the ratio 5.9, against 5.3 for their resistances in the sweep, which marks
a common-mode current through both and accounts for the tail.

## Measurements

A copy of the hd3 testbench that saves the integrators' outputs, summing nodes, plates and bias
lines was run at ss_cold with the schematic netlists, and the voltage across each sampling
capacitor was taken 0.3 ns after p1n falls, once its bottom plate floats. The residual after a
linear fit of that voltage against the node it samples shows where the third harmonic is made.

| capacitor, ss_cold | residual HD3 before (dBc) | after (dBc) |
|---|---|---|
| C1 against the input | -69.2 | -71.9 |
| C3 against int1's output | -67.7 | -78.5 |
| C4 against the filter output | -64.0 | -74.5 |
| C6 against the filter output | -63.1 | -73.8 |

Each run below changes one thing against the circuit before the fix and is the hd3 testbench at
ss_cold with a 0.5 ns maximum step, read at the instant the testbench then used (the middle of
the clk falling edge) and, from the saved waveforms, 0.3 ns before it (see Time step). The rows
marked earlier come from runs of the same testbench
made before this study and were not repeated.

| change | HD3 at the clk edge (dBc) | HD3 0.3 ns before it (dBc) |
|---|---|---|
| none | -60.08 | -63.69 |
| C1 gates doubled (earlier) | -60.26 | |
| gap code 00 (earlier) | -60.35 | |
| narrow switch 3 um (earlier) | -59.85 | |
| C3, C4 and C6 gates doubled, nmos and pmos (earlier) | -63.30 | |
| ADC sampler reset to 0.77 V (vcm) instead of 0.9 V, diagnostic only | -62.21 | -62.89 |
| C3, C4 and C6 pmos doubled | -64.94 | -66.82 |
| C3, C4 and C6 pmos three times | -68.28 | -68.27 |
| C3, C4 and C6 pmos three times, and C1 pmos three times | -74.26 | -72.16 |

Doubling both devices halves the resistance but keeps the dead zone above vcm and the ratio
between the two sides, so it gains only 3 dB. Widening the pmos alone moves the dead zone down
onto vcm and flattens it, which removes most of the difference between the sides.

## Fix

The lvt pmos of every top-plate gate is now six times the nmos: 12/72 um for C1, C3 and C6 and
6/36 um for C4. At ss_cold the gate stays between 0.13 and 0.47 kohm over vcm +/- 0.2 V (0.57
to 0.97 V). The nmos devices, the bottom-plate switches, the gap and the bias are unchanged.

The pmos gates on p1b grow from 154 fF to 463 fF (charge over a full swing at tt with the channels
at 0.9 V), about 0.5 pF with the 40 fF wire estimate, which is within the 0.6 pF that the clocks
testbench puts on p1b and that the p1b driver was sized for. p1 is unchanged.

## Results

Schematic netlists, `signoff sim signoff/bluquad.toml BENCH --corner CORNER`, one bench at a time.

| row | tt | ss_cold | ff_hot |
|---|---|---|---|
| HD3, held sample, testbench as committed (dBc) | -92.18 | -72.26 | -89.35 |
| output fundamental, held sample (Vppd) | 0.820 | 0.821 | 0.819 |
| HD3, sample at the clk edge as before (dBc) | -84.57 | -74.31 | -89.94 |
| output fundamental, sample at the clk edge (Vppd) | 0.829 | 0.825 | 0.830 |
| settling error, int1 / int2 (%) | 0.0006 / 0.0021 | 0.0006 / 0.0085 | 0.0048 / 0.0210 |
| passband gain at 187.5 kHz (dB) | 0.057 | 0.010 | 0.063 |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.237 | -3.234 | -3.238 |
| OTA1 phase margin, phase 1 / phase 2 (deg) | 84.8 / 77.0 | 86.7 / 85.6 | 81.6 / 74.1 |
| OTA2 phase margin, phase 1 / phase 2 (deg) | 88.0 / 88.5 | 102.6 / 93.3 | 85.6 / 87.4 |
| common-mode loop margin, OTA1 / OTA2 (deg) | 92.2 / 91.4 | 93.4 / 92.5 | 93.1 / 92.1 |
| OTA output saturation margin (mV) | 136 | 95 | 39 |
| power (mW) | 3.87 | | |

The second integrator's settling error at ff_hot rose from 0.0052% to 0.021%, most likely
because the wider pmos adds junction and channel capacitance on the outputs, and is still a fifth
of the limit. The
clocks testbench loads p1b with its fixed 0.6 pF, so its rows are unchanged (phase 2 at ss_cold
with code 11 is 26.047 ns).

## Time step

The hd3 testbench was run on the fixed circuit at three maximum steps with the default reltol
(1e-3), and at two steps with reltol=1e-4 added to a copy of the deck. All runs are schematic and
outside CI. The times are seconds of one single-threaded ngspice run on a shared machine: CPU
time for the runs at reltol=1e-4 and wall-clock time for the others, which differed from the CPU
time by at most 8% where both were measured.

| tmax, reltol | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) | time, tt / ss_cold / ff_hot (s) |
|---|---|---|---|---|
| 1 ns, 1e-3 | -73.36 | -73.79 | -82.28 | 147 / 159 / 158 |
| 0.5 ns, 1e-3 (the testbench as it was) | -84.57 | -74.31 | -89.94 | 184 / 180 / 221 |
| 0.25 ns, 1e-3 | -76.61 | -73.65 | -85.25 | 253 / 236 / 246 |
| 0.125 ns, 1e-3 | -78.58 | | -86.76 | 387 / - / 402 |
| 0.5 ns, 1e-4 | -78.77 | -74.08 | -80.88 | 420 / 380 / 351 |
| 0.25 ns, 1e-4 | -78.77 | | -81.03 | 418 / - / 413 |

At ss_cold the figure stayed within 0.7 dB of -74 dBc, but at tt and ff_hot it moved by up to 11 dB
from one step to the next and not in one direction. The circuit before the fix behaved the same
way at tt (-75.9, -92.4 and -97.2 dBc at 1, 0.5 and 0.25 ns), and at 0.5 ns with reltol=1e-4 it
gave -94.9 dBc at tt, which seemed to say that the fix cost 16 dB there.

The cause is the sampling instant, not the step. The testbench read the output at the middle of
the clk falling edge, which is also the middle of the ADC sampler's opening edge (ps and psb swing
from 41.25 to 41.45 ns of each period). The output carries the sampler's switching glitch at that
instant, and the value that interpolation returns there depends on where the simulator's points
fall. Reading the saved waveforms of the runs above at other instants shows a flat output before
the edge and a figure that swings from -74 to -98 dBc within 0.3 ns after its start:

| run (0.5 ns) | 0.3 ns before the edge (dBc) | at the middle of the edge (dBc) |
|---|---|---|
| ss_cold, before the fix | -63.69 | -60.07 |
| ss_cold, after | -72.16 | -74.26 |
| tt, before, reltol=1e-4 | -84.63 | -97.52 |
| tt, after, reltol=1e-4 | -87.54 | -78.91 |
| tt, before, default reltol | -84.31 | -92.64 |

Before the edge the figure is the same within 0.3 dB at either reltol and within 0.2 dB from 2 ns
to 0.1 ns before the edge (the first of the 256 samples in these readings stays at the edge,
because the saved waveforms begin there, which costs the tt readings about 5 dB against the
corrected testbench). The testbench now takes its first sample at 5.04105 us, 0.2 ns before the
clk falling edge begins, while the output is held. A bench-only PWL corner at
that instant makes the simulator compute a point there: without it linearize returned a first row
16 mV off and the figure at tt read -71.3 dBc. The ADC sampler and its timing are unchanged.

| tmax, held sample | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) | time, tt / ss_cold / ff_hot (s) |
|---|---|---|---|---|
| 1 ns | -102.89 | -72.53 | -90.32 | 153 / 157 / 150 |
| 0.5 ns (the testbench) | -92.18 | -72.26 | -89.35 | 179 / 180 / 182 |
| 0.25 ns | -96.82 | -71.64 | -85.97 | 251 / 247 / 237 |

At ss_cold, where the row is decided, each halving of the step moves the held figure by at most
0.6 dB, so the testbench's -72.3 dBc is converged, 2 dB under the -70 dBc design target. At tt
and ff_hot the figures lie below -85 dBc and still move by 1 to 11 dB when the step is halved: they
are numerical floors and say only that the distortion there is below about -85 dBc. A converged
figure at tt for the model comparison needs a finer step or a tighter reltol than the testbench
uses, which at 0.25 ns already costs about 4 CPU-minutes a run. The 0.5 ns step stays, at about
3 CPU-minutes a corner. Taken before the edge, the fix gains about 8.5 dB at ss_cold (-63.7 dBc
before, from the saved waveforms, and -72.3 dBc after). The circuit before the fix was not run
with the corrected testbench at tt or ff_hot.
