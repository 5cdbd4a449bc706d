# HD3 at 1.62 V and -40 C: the wide switch's charge through the top-plate gate

At ss, -40 C and 1.62 V with low resistors and capacitors (the crossing ss_cold_rc_low), hd3 read
-66.07 dBc with the first integrator extracted, against the design target of -70 dBc, and a tone at
half full scale gave only 3.6 dB less at ss_cold. A distortion that falls so little with level is
not a cubic in the signal.

## Measurement

A copy of the hd3 testbench saved every sampling capacitor's plates, the clock phases and the
common-mode lines, and a script took the voltage across each capacitor at a set time in each of 256
clock periods, fitted it linearly against the node that the capacitor samples and read the third
harmonic of what was left. All runs below are that copy at ss_cold_rc_low, full scale
(0.824 Vppd), with the integrators as schematics unless said otherwise.

| capacitor | 0.3 ns before p1w falls | 0.2 ns after p1w falls | end of the gap | after p1n falls |
|---|---|---|---|---|
| C1 (input) | -81.2 | -63.0 | -67.4 | -66.6 |
| C3 (first output) | -82.5 | -70.9 | -71.4 | -70.9 |

Every capacitor tracks its node cleanly until the wide bottom-plate switch opens. The residual
jumps by 15 to 20 dB as p1w falls and decays only slowly during the 1.36 ns gap (the code 11 gap at
this crossing, where the bias current that times it is highest). At half scale C1 carries -70.9 dBc
after p1n against -66.6 at full scale, 4.3 dB apart, which is the level dependence seen at the
output. The input gates' own lag (-76 dBc before p1w) and the narrow switch's injection (the step
at p1n, under 1 dB) are smaller terms.

## Cause

When the wide switch opens, the part of its channel charge that goes to the bottom plate finds two
ways out: the narrow switch to vcmi, and the capacitor in series with the top-plate gate to the
node it samples. At the fast p1w edge the capacitor is nearly a short, so the share that leaves
through the top-plate gate is set by that gate's resistance, which at 1.62 V and -40 C changes with
the signal (the gates' dead zone near mid-supply). That share is stored across the capacitor and
is returned through the narrow switch with a time constant of about 2 ns, longer than the gap, so
a signal-dependent part is still there when p1n falls. A hand estimate of that time constant, the
narrow switch and the top-plate gate in series with C1 (about 0.67 and 0.4 kohm with 0.9 pF), gives
about 1 ns; the measured decay is about twice as slow, and the difference was not traced. Its size is set by the wide switch's
channel charge.

## Attempts

Each is one change to bq_swsplit, the rest as committed. The first three ran with the clock
generator and bias as schematics with estimated loads (base -65.77 dBc), the last three with the
drawn clock generator and bias (base -65.30 dBc).

| attempt | wide / narrow (um) | hd3 (dBc) |
|---|---|---|
| narrow switch wider, to drain faster | 4 / 3 | -62.98 |
| narrow switch wider | 4 / 6 | -58.69 |
| narrow switch narrower | 4 / 0.75 | -67.37 |
| wide switch halved | 2 / 1.5 | -71.20 |
| wide switch halved, drawn clock generator | 2 / 1.5 | -70.52 |
| wide switch a quarter, drawn clock generator | 1 / 1.5 | -74.77 |
| both halved, drawn clock generator | 2 / 0.75 | -73.37 |
| wide 3, narrow 0.75, drawn clock generator | 3 / 0.75 | -70.08 |

A wider narrow switch is worse: it drains the stored share faster but passes more of the wide
switch's charge through the top-plate path first, and its own charge grows. A smaller wide switch
injects less, and the figure follows its width. A wide switch narrower than the narrow one would
reverse the order that the split switch relies on, so both devices were halved, keeping their 2.7
ratio.

## Fix

bq_swsplit is a 2 um wide (two 1 um fingers) and a 0.75 um narrow nfet_01v8, drawn so in both
integrators; bq_swsingle, the comparison switch, is 2.75 um. The results at every corner and
crossing, full and half scale, are in the README (Crossed corners) from the make crossings run
that records them in doc/runs/crossings.csv.
