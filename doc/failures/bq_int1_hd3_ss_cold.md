# HD3 at ss_cold with the first integrator extracted

The first extraction (layout of commit 2e497ec, narrow top-plate pmos, first OTA) gave -56.87 dBc at
ss_cold against -60.05 dBc on the schematic without wire loads. Those runs read the output in the
middle of the ADC sampler's opening edge, which the failure note on HD3 at ss_cold shows to be
unreliable by up to 20 dB, so their difference is not used. Two edited copies of that extracted
netlist were also run at the same instant:

| edit of the extracted netlist | hd3_dbc |
|---|---|
| none | -56.87 |
| outp and outn without their 424 fF to vss | -57.53 |
| vgp and vgn without their 64 parasitic capacitors, the CA plate coupling kept | -54.11 |

With the wider OTA, the wider top-plate pmos gates, the held-output sample and the merged
extraction, the hd3 testbench at ss_cold reads:

| netlist of bq_int1 | 0.5 ns step (dBc) | 0.25 ns step (dBc) |
|---|---|---|
| schematic, no wire loads | -71.26 | |
| extracted | -63.29 | -62.99 |

The row is met with 3.3 dB of margin, and the figure is converged in time step, but the drawn
integrator costs about 8 dB at ss_cold against the schematic, and the -70 dBc design target is missed
there. At tt and ff_hot the extracted filter reads -95.7 and -83.1 dBc. The load that causes the
loss has not been found. The strip floorplan puts 0.43 pF on each summing node and 0.7 pF on each
output, and the p and n nets are not drawn as mirror images, so their parasitics differ. Both are
candidates, since the distortion at ss_cold comes from common-mode currents that a difference
between the two sides turns into a differential error.

Runs: `signoff sim signoff/bluquad.toml hd3 --corner ss_cold` with and without `--schematic`, and
with `--at tmax=0.25n`, on the merged extraction of the layout at commit a890fd5.

## Redrawn

The strip was replaced by the mirror-image floorplan (layout/README.md): 82 fF on each summing node
outside CA, p and n nets within 1.7 fF of each other, and 23.7 fF between the clock lines and other
nets against the strip's 228 fF. With the mended output stack, `signoff sim
signoff/bluquad.toml hd3 --corner ss_cold` on commit 1c11ccf reads -70.33 dBc extracted (the CI
run), -70.08 dBc with `--schematic` and -70.35 dBc extracted at `--at tmax=0.25n`. The drawn
integrator no longer costs HD3 at ss_cold. The cause of the strip's loss is in the design review
(N2): its clock lines' coupling to the capacitor plates and bias lines.
