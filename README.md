# Bluquad

Bluquad is a fully differential switched-capacitor biquad for SKY130 (sky130A, 1.8 V devices). It
is a second-order Butterworth low-pass with a 1 MHz corner, clocked at 16 MHz, and sits between the
mixer and the ADC in one I or Q baseband channel of a low-IF receiver. Full scale is 0.8 V
peak-to-peak differential, and the passband gain is unity. Every bottom-plate sampling switch is a
split switch: a wide and a narrow NMOS in parallel, the wide one opened first so that its channel
charge drains through the narrow one, which alone injects the residual error a gap later.

## Block diagram

```
            +------------------------+        +------------------------+
 inp, inn ->| int1: OTA1, CA 4.8 pF  |------->| int2: OTA2, CB 3.6 pF  |---+--> outp, outn
            | C1 1.0 pF from input   |  C3    | C6 2.0 pF damping      |   |
            | C4 1.0 pF from output  |        | (own output)           |   |
            +------------------------+        +------------------------+   |
                        ^          C4, crossed                              |
                        +---------------------------------------------------+

 bq_bias:   beta multiplier and Vgs/R reference -> vbp vbpc vbnc vbn vbclk, vcm, vcmi
 bq_clkgen: clk, rst_n, gap1 gap0 -> p1 p1b p1w p1n p2 p2b p2e rst rstb
```

Both integrators sample in phase 1 (clk high) and transfer in phase 2 (clk low). Each is its
switched-capacitor network (spice/bq_sc1.spice, spice/bq_sc2.spice), one folded-cascode OTA
(bq_ota) and a switched-capacitor common-mode loop (bq_cmfb). All capacitors are built from one
0.2 pF cap_mim_m3_1 unit, so every ratio is a count of units: CA 24, C1 5, C4 5, CB 18, C3 10,
C6 10. The ideal response is -0.03 dB at 187.5 kHz and -3.23 dB at 1 MHz relative to it.

The OTA inputs sit at vcmi (0.05 vdda), low enough for the pfet_01v8 input pair's tail to stay
saturated at ss_cold, and the outputs at vcm (0.47 vdda). Each OTA draws 1.36 mA at tt and carries
0.5 pF across its outputs, which lowers the broadband noise that the switched capacitors sample.
Its PMOS current sources (600/2 um) and cascodes (960/1.5 um) run at a low current density. The
cascodes' gate bias vbpc is an lvt replica at the cascodes' own density above a res_high_po that
carries the beta multiplier's current, so the sources keep I times R across them, which follows
their saturation voltage over process and temperature. vbnc comes from a replica on a vdda divider
that leaves the NMOS cascodes and sinks equal margins. Every output device stays saturated over
vcm +/- 0.25 V at both supply ends at every corner and crossed corner, by at least 59 mV.

The bottom-plate switches (bq_swsplit) are a 4 um and a 1.5 um nfet_01v8 on p1w and p1n. The
top-plate transmission gates are lvt devices whose pmos is six times as wide as the nmos, which
keeps their resistance flat near vcm at 1.62 V and -40 C. In phase 2 the input-side plates of each
pair are shorted together, and those of C4, C3 and C6 are also tied to vcm, which holds the summing
nodes' common mode. The gap between p1w and p1n falling is set by gap1 gap0 from 0.66 ns (00) to
1.73 ns (11) at tt, 0.99 to 2.65 ns at ss_cold. Every testbench runs at code 11, the shortest
transfer phase.

The first integrator is drawn by layout/bq_ota.tcl (the OTA and its common-mode loop, one cell that
the second integrator can place too) and layout/bq_int1.tcl (the capacitor array, switches and
clock lines around it), described in layout/README.md. Every filter testbench simulates its
extracted netlist. The second integrator, the bias and the clock generator are still schematics
with estimated wire loads.

## Pins and timing

| pin | direction | function |
|---|---|---|
| vdda, vddd | supply | 1.62 V to 1.98 V, analog and clock supplies, same voltage |
| vss | supply | ground |
| inp, inn | in | differential input, common mode 0.9 V +/- 0.1 V |
| outp, outn | out | differential output, common mode vcm (0.47 vdda) |
| clk | in | 16 MHz, 50% duty; high is phase 1 |
| rst_n | in | low resets both integrators, released at the next clk rising edge |
| gap1, gap0 | in | static gap code for the narrow switch, 00 shortest, 11 longest |

The output is valid during phase 1 and is read at its end. An ADC sampler may connect no earlier
than 1 ns after the clk rising edge (the second integrator's switches are open 0.65 ns after it at
ss_cold, the worst corner) and must open by the clk falling edge. Every filter testbench drives its
1 pF sampler at exactly those limits.

## Results

The figures below come from the `signoff run` of both configurations that .ci/run made on a clean
clone of commit 1c11ccf on 2026-12-25. bluquad.toml ended in SIGNOFF PASS, every row met, and
bq_int1.toml in SIGNOFF OPEN, with bq_int1:spec:settle_int1 the only pending sign-off row (its
testbench also runs the bias, the clock generator and the second integrator, which are not
drawn). signoff/pending also lists the project's own misses: three of the plan's wiring budgets
of the drawn integrator (layout/README.md) and the model fit's time-constant check at ff_hot
(Model). tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high resistors and capacitors,
ff_hot 1.98 V and 85 C with low ones. The filter testbenches (tones, hd3, settle, offset, power)
simulate the first integrator extracted from its layout, with its fingers merged
(layout/README.md), and the rest of the filter as schematics; signoff's status column reads "met
on the schematic" for them because the rest of the filter is not drawn. The loop and noise
testbenches build both integrators from schematics, with the first integrator's extracted
capacitance on its summing nodes, outputs and cmc added as lumped capacitors (the part across CA
stays across it, the rest goes to ground). The noise figures are estimates. The model's figures
come from the model, fitted on transistors, against the transistors' own hd3 run with the first
integrator extracted.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| passband gain at 187.5 kHz (dB) | -0.5 to 0.5 | -0.043 | -0.029 | -0.047 | met, int1 extracted |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.8 to -2.4 | -3.226 | -3.231 | -3.228 | met, int1 extracted |
| settling error, first integrator (%) | at most 0.1 | 0.0006 | 0 | 0.0006 | met, int1 extracted |
| settling error, second integrator (%) | at most 0.1 | 0 | 0.0032 | 0.0021 | met, int1 extracted |
| HD3 at full scale (dBc) | at most -60 | -91.8 | -70.3 | -91.2 | met, int1 extracted |
| output fundamental in the HD3 run (Vppd) | at least 0.8 | 0.820 | 0.821 | 0.820 | met, int1 extracted |
| output offset, sigma of 30 mismatch samples (mV) | at most 4 | 1.59 | | | met, int1 extracted |
| integrated output noise, 10 kHz to 1 MHz, estimate (uV rms) | at most 200 | 103.2 | 80.1 | 120.5 | met |
| power (mW) | at most 10 | 5.53 | | | met, int1 extracted |
| OTA1 phase margin, phase 1 / phase 2 (deg) | at least 60 | 78.0 / 74.6 | 80.3 / 81.2 | 74.8 / 71.5 | met |
| OTA2 phase margin, phase 1 / phase 2 (deg) | at least 60 | 84.2 / 85.4 | 95.0 / 90.2 | 81.1 / 83.4 | met |
| common-mode loop margin, OTA1 / OTA2, worst phase (deg) | at least 45 | 98.8 / 97.6 | 98.9 / 98.2 | 101.0 / 99.5 | met |
| start-up of the bias and the clock reference, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 | met |
| model HD3 against transistors (dB) | at most 3 | 0.64 | | | met |
| in-band SNDR at -1 dBFS, model (dB), stretch | at least 60 | 67.9 | | | met |
| dynamic range, estimate (dB), stretch | at least 66 | 68.8 | 71.0 | 67.4 | met |
| split switch's cubic charge error on C1 at code 11 (fC/V3) | at most 3 | 2.12 | | | met |
| OTA output devices' saturation margin over vcm +/- 0.25 V, 1.62 / 1.98 V (mV) | at least 30 | 90.8 / 105.4 | 67.0 / 80.2 | 59.5 / 106.1 | met |
| first integrator alone, settling error (%), bq_int1.toml | at most 0.1 | 0.0006 | 0 | 0.0006 | met, open in signoff/pending because the bias and clock generator are not drawn |
| first integrator area (um2), stretch | reported | 71003 | | | at most 80,000 in the plan |

The project's other rows from the design review hold at every corner: the clock generator's gap
order (smallest step 0.244 ns at ff_hot), non-overlap (0.526 ns at ff_hot), p1 and p2 lags
(0.550 and 0.544 ns at ff_hot), phase lengths (phase 2 lasts 26.54 ns at ss_cold with code 11,
phase 1 27.27 ns), the reset timing, and the loop and noise testbenches' held operating points
(within 10 mV of the clocked transient, every OTA device at least 69.6 mV inside saturation). The
clocks testbench runs one generator per gap code, each with its own clock resistor and bias cell
as in the filter, and loads each line with the gates of both integrators and the first
integrator's extracted clock wiring twice, the second copy standing for the second integrator
until it is drawn. Phase 2 keeps 41 ps above the 26.5 ns that the plan asks for at ss_cold
(doc/failures/bq_clkgen_phase2_margin.md).

Against the CI run of the previous circuit (commit d03fd01), the mended output stack and the
redrawn integrator moved HD3 at ss_cold from -63.3 to -70.3 dBc and at tt from -90.6 to
-91.8 dBc, the settling errors from 0.0024-0.0116% to at most 0.0032%, the noise estimate at tt
from 101.9 to 103.2 uV and at ff_hot from 118.7 to 120.5 uV, the offset sigma from 1.96 to
1.59 mV, and the differential phase margins down by at most 2.1 degrees (OTA1 in phase 2 at
ff_hot: 73.6 to 71.5 deg); which of the changes moved each figure was not separated. The output
devices' saturation margin at ff, 85 C, 1.62 V with low resistors and capacitors rose from
-119 mV to 59.5 mV.

### Drawing the first integrator

HD3 at ss_cold, the corner where it is worst, for the same circuit with the first integrator
extracted and as schematic, runs of `signoff sim signoff/bluquad.toml hd3 --corner ss_cold`:

| first integrator | HD3 (dBc) | run |
|---|---|---|
| extracted (Magic, capacitance only, fingers merged) | -70.33 | the CI run above |
| schematic (--schematic) | -70.08 | commit 1c11ccf, outside CI |
| extracted, without the 99 capacitors (23.7 fF) between a clock line and any net but a clock or supply | -70.68 | commit 1c11ccf, a copy of the extraction and of bluquad.toml in build/, outside CI |

The drawn integrator reads 0.25 dB better than its schematic, within the plan's 3 dB. The strip
that it replaces read -63.3 dBc extracted against -71.3 on its schematic
(doc/failures/bq_int1_hd3_ss_cold.md), and the design review traced that loss to its 228 fF
between the clock lines and the capacitor plates and bias lines (N2). The mirror-image drawing has
23.7 fF there, and taking all of it out moves HD3 by 0.35 dB, so what drawing still changes at
ss_cold is a few tenths of a dB of either sign, which was not traced further. The p1 lines'
imbalance on C1's bottom plates (1.98 fF against a budget of 1 fF) comes from the input gates'
own overlap with their contacts (layout/README.md), and is part of the 23.7 fF whose removal
moved HD3 by 0.35 dB. HD3 at ss_cold is set by the circuit rather than the drawing: the schematic
alone reads -70.08 dBc, where the top-plate gates work near their threshold at 1.62 V and -40 C
(doc/failures/tg_dead_zone_ss_cold.md).

### Time step of the hd3 testbench

The hd3 testbench samples the output 0.2 ns before each clk falling edge, while it is held, and
runs with reltol=1e-4 and a 0.5 ns maximum step. Runs of `signoff sim signoff/bluquad.toml hd3
--at tmax=0.25n` at each corner on commit 1c11ccf, outside CI, first integrator extracted:

| maximum step | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 0.5 ns, the testbench (the CI run above) | -91.79 | -70.33 | -91.24 |
| 0.25 ns | -91.78 | -70.35 | -91.35 |

Halving the step moves the figure by at most 0.11 dB. On an earlier circuit (commits d793310 and
7f37d07) the tt figure at the default tolerance fell from -98.5 to -90.7 dBc as the step went from
1 to 0.0625 ns, a numerical floor, while at reltol=1e-4 it moved by less than 0.2 dB between 0.5
and 0.25 ns and with reltol=1e-5; that is why the testbench runs at reltol=1e-4.

### Mismatch

`make mc` runs the offset testbench over 100 fixed seeds at tt, outside CI, with the first integrator
extracted, and records the result in doc/runs/mc.csv. On commit 4c1da99 it gave a sigma of
1.62 mV, with samples from -4.65 to 4.75 mV, in 18 minutes on 4 cores beside other runs. By hand,
each 300/0.35 um input device has a threshold sigma of about 0.58 mV (5.9 mV um over the square
root of 105 um2), so the pair alone gives 0.8 mV at OTA1's input and 1.6 mV at the output, which
sees twice OTA1's offset. That is nearly all of the figure.

### Crossed corners

`make crossings` runs each block's shortest testbench at the crossings of the specification's ranges
(benches/crossings.toml): startup for bq_bias, clocks for bq_clkgen, ota_window for bq_ota at 1.62
and 1.98 V, loop for the integrators and their common-mode loops, and settle for the whole filter
with the first integrator extracted, and records the figures in doc/runs/crossings.csv. Run on
commit c2ab734, whose circuits are those of bbfbcd0:

| crossing | process, temperature, supply, resistors and capacitors | startup (us) | clocks, tightest row | OTA saturation margin (mV) | loop: worst phase margin, differential / common mode (deg); held level (mV) | settling int1 / int2 (%) |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, -40 C, 1.98 V, high | 0 | p1 lag 0.629 ns | 67.0 | 75.3 / 95.6; 2.2 | 0.0006 / 0 |
| ff_hot_lv | ff, 85 C, 1.62 V, low | 0 | non-overlap 0.722 ns | 59.5 | 72.7 / 104.5; 9.2 | 0.0042 / 0.0190 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, low | 0 | phase 1 27.38 ns | 72.7 | 73.1 / 102.2; 4.8 | 0.0018 / 0.0097 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, high | 0 | p1 lag 0.502 ns | 89.8 | 75.9 / 95.9; 7.7 | 0.0006 / 0.0011 |

Every row is met at every crossing. At ff_hot_lv, where the first output stack left saturation
(-119 mV) and the second integrator settled to 0.262%, the output devices keep 59.5 mV and the
second integrator settles to 0.019% (doc/failures/ota_headroom_ff_hot_lv.md). The p1 lag at
ff_hot_rc_high is 2 ps above its 0.5 ns limit. A longer lag chain would take about twice that
from phase 2 at ss_cold, which keeps 41 ps above the 26.5 ns that the plan asks for. The record's
netlist column is written by `signoff sim` and reads schematic on every row; the settle rows
simulate the first integrator extracted (bq_int1 is not among the cells that the run names as
schematics).

A first run of the crossings with the redrawn integrator met every row but read 0.023% and 0.063%
for the settling at ss_cold_rc_low, against 0.0012% and 0.0032% for the same circuit as schematic.
The drawing put the OTA's tail and PMOS sources in 24 um fingers while their bias replica had
9.6 um fingers, and the kit's models scale with the finger width, so the mirror was off its ratio
and the first integrator's common mode drifted through every phase. The replica is now one 24 um
finger (doc/failures/vbp_replica_finger_width.md).

### Run time

The CI run above took 24.2 minutes on 8 cores and 134.9 CPU-minutes (user and system time of
.ci/run), within the plan's 30 minutes and 150 CPU-minutes; on two cores it would take a little
over an hour. `make test` runs signoff/bq_int1.toml beside signoff/bluquad.toml. The longest
testbenches while sharing the machine in CI were hd3 at ss_cold (11.0 minutes), hd3 at tt
(9.8 minutes), the model testbench at tt (9.5 minutes, the transistors' hd3 run beside the fits)
and hd3 at ff_hot (8.7 minutes). A first clean-clone run of commit 8e5ea66 took 31.3 minutes and
151 CPU-minutes: its model testbench ran the transistors' hd3 after the fits (14.9 minutes) and
started last, and the block configuration's settle testbench also ran the second integrator's
stretched phase, which no row of that block reads (about 7 CPU-minutes over three corners). Both
were changed in commit 1c11ccf; every figure in the table above is the same in both runs. A
clean-clone run of commit 820b03c (this README's text and a comment in the hd3 testbench changed)
printed the same figures in both configurations in 24.3 minutes and 139.4 CPU-minutes, and the
last one, of commit 231699a (the model's time-constant check restored to 0.5 to 2 times, and the
project's misses listed in signoff/pending), the same again in 23.2 minutes and
131.1 CPU-minutes; doc/datasheet.md is written from that last run.

## Model

model/bq_model.sv is a real-number SystemVerilog model of the filter, run in Verilator
(model/main.cpp), one step a phase. In phase 1 every capacitor samples its input with its error,
and in phase 2 each integrator's charge balance is solved with its OTA's gain curve and
summing-node capacitance, after which the output settles with a start delay, slewing and a time
constant over the transfer phase. The output is read at the end of phase 1 through a table of its
own. Each error is a table on 17 levels of the voltage sampled, interpolated by cubic Hermite
segments, with a lag in the slope of what is sampled. An earlier version took the polynomial form
of Boujelben, Dallet and Marchegay ("Charge Injection Phenomena in the S2I Cell Applied to Second
Order Sigma Delta Modulator", section 3), which could not follow the step that the top-plate gates'
dead zone leaves at ss_cold. Noise is seeded white kT/C of every sampling capacitor at the end of
both phases, scaled by the noise estimate's total over its kT/C part at tt (101.9 over 70.7 uV,
the noise testbench of the CI run of e40ca1d). With that scale set to one the model's noise is
within 0.3 dB of the estimate's kT/C part (tests/model.test).

The testbench `model` (model/run_model.tcl) fits every parameter at its corner on transistors,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then runs the model and the transistors' own hd3
testbench:

| fit | testbench | parameters |
|---|---|---|
| model/fit_switch.tcl | bq_bias, the real bq_clkgen at each gap code and the eight sampling branches of both integrators, the input stepped to 17 levels | C1's charge error at code 11 as a table, clk_*_gap_ns, clk_*_t2_ns |
| model/fit_ota.tcl | both integrators held in phase 2 with the clock stopped (model/ota_held.sp), an AC run and charge steps through a real clock edge | summing-node capacitance, start delay, slew rate and time constant |
| model/fit_output.tcl | the same held integrators taken from phase 2 through one whole phase 1, with the output sampler connecting and opening as in the filter | the errors that C3, C4 and C6 hold, and the output as read, as tables over +/- 0.5 V |
| model/fit_ramp.tcl | the whole filter with the first integrator extracted (model/ramp.sp), one 400 kHz full-scale cosine cycle after the common modes settle | each OTA's 1/A against its output (summing node against output at the end of phase 2), and what the running filter adds to every table, as a correction at each level and a lag |

Each fitted figure is held against a hand estimate, and the testbench fails outside its band: the
DC gain against gm ro, the time constant against C over beta gm (0.5 to 2 times), the slew rate
against the tail current over the load, the MIM unit against 0.2 pF, and C1's switch charge
against W L Cox (Vgs - Vt) / 2 of the narrow device. The switch, OTA and output fits simulate
schematics, with the first integrator's extracted capacitance lumped in the held integrators; the
ramp fit and the transistor hd3 run simulate the first integrator extracted. At tt the whole
testbench takes about 16 CPU-minutes, 9 of them the transistors' hd3 run and 2.4 the ramp.

`make model` runs it at tt, ss_cold and ff_hot and writes doc/runs/model.csv (every fitted
parameter and figure at each corner) and doc/runs/model_response.csv (the model's frequency
response at tt). From the make model run on commit 3299fc5:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model HD3 (dBc), model | -91.15 | -70.27 | -93.43 |
| transistor HD3 (dBc), int1 extracted | -91.79 | -70.33 | -91.24 |
| hd3_err_db (dB) | 0.64 | 0.06 | 2.19 |
| in-band SNDR at -1 dBFS (dB), model | 67.9 | 66.7 | 66.6 |
| OTA1 DC gain at zero output, from the ramp (dB) | 70.6 | 70.7 | 68.4 |
| gm ro estimate (dB) | 70.7 | 70.7 | 68.5 |
| time constant int1 / int2 (ns) | 0.61 / 1.57 | 1.55 / 2.35 | 0.37 / 1.11 |
| C over beta gm estimate int1 / int2 (ns) | 1.09 / 1.68 | 1.37 / 2.14 | 0.84 / 1.27 |
| slew rate int1 / int2 (V/ns) | 0.122 / 0.125 | 0.103 / 0.076 | 0.217 / 0.198 |
| start delay int1 / int2 (ns) | 1.80 / 1.51 | 1.99 / 1.71 | 1.47 / 1.34 |
| summing-node capacitance int1 / int2 (pF) | 0.699 / 0.652 | 0.712 / 0.665 | 0.698 / 0.651 |
| C1 switch charge at code 11, fitted / estimate (fC) | 1.38 / 1.17 | 1.22 / 1.02 | 1.57 / 1.33 |
| gap at code 11 (ns) | 1.73 | 2.65 | 1.27 |
| MIM unit (pF) | 0.206 | 0.234 | 0.180 |

The row model_hd3 (at most 3 dB at tt) is met, after four recorded attempts
(doc/failures/model_hd3_tt.md): 6.0, 1.2 with the harmonic's sign wrong, and 3.65 dB for the
first three, and the fourth, which fits the gain curves and what the running filter does to each
capacitor's error from the whole filter. That attempt found, on transistors outside CI, that the
OTA's gain compression is real (the summing nodes' third harmonic in the hd3 run matches the
fitted curves), that the held integrators give C4's cubic error with the wrong sign because they
lump the extraction without its clock-to-plate coupling, that the drawn integrator nearly triples
C1's cubic error against the switch testbench, and that the output as read at the end of phase 1
has a smaller cubic term than the level reached in phase 2.

The fitted time constants lie between 0.45 and 1.13 times the C over beta gm estimate. The first
integrator's is 0.56 of it at tt and 0.45 at ff_hot, a gap near a factor of two whose cause is not
found (doc/failures/ota_fit_time_constant.md). The record above was made while the testbench's band
for this check was 0.4 to 2.5, eased from 0.5 to 2 on commit dfacf3d. The band is back at 0.5
to 2, so the model testbench passes at tt and ss_cold and stops at ff_hot on this check, and
`make model` fails there until the gap is traced.

The model's response at 1 MHz relative to 187.5 kHz reads -3.73 dB, against -3.24 dB on
transistors. The model puts the 242 fF that Magic extracts across CA's units in parallel with CA,
but not the matching part across C1's and C4's units, so its k1 and k4 are about 5% low. This was
already in the record of e8f7e55 and is not yet mended.

The planted fault tests/faults/narrow_switch_wide.patch draws the narrow device of bq_swsplit as
wide as the wide one. On a copy of commit dfacf3d, outside CI, it moved the swfit testbench's
cubic term of C1's differential charge error at code 11 to 4.05 fC/V3 (limit 3) and the model's
HD3 at tt from -92.72 to -91.73 dBc, with the first integrator as schematic and no transistor run.
The project's row split_cubic on the switch fit (swfit testbench, about 2.7 CPU-minutes at tt)
catches it.

## The split switch against one switch

`make compare` (doc/gen/compare.tcl) copies the netlists into build/compare/, puts one bq_swsingle
of the summed width (a 5.5 um nfet_01v8 on p1n) in place of every bq_swsplit, moves the extracted
first integrator's four W=4 gates from p1w to p1n, and reruns the settle and hd3 testbenches at tt
for both variants (hd3 with reltol=1e-5). On commit 3299fc5, with uncommitted records and text
only (doc/runs/compare.csv):

| switch | settling int1 / int2 (%) | HD3 (dBc) | output (Vppd) |
|---|---|---|---|
| split, 4.0/1.5 um | 0.0006 / 0 | -91.88 | 0.820 |
| single, 5.5 um | 0.0006 / 0.0011 | -89.86 | 0.820 |

The split switch gains 2.0 dB of HD3 at tt. On the circuit before this round the two differed by
0.3 dB, when the output sampler's opening made most of the third harmonic at tt; where the
harmonic comes from on the present circuit was not traced. The switch testbench alone shows the
difference that the split makes (below).

`make sweep` runs the switch testbench at tt at every gap code and four split ratios of the same
summed width (model/gap_sweep.tcl, model/gap_sweep.toml, outside CI), writes doc/runs/gap_sweep.csv
and plots it to doc/gap_sweep.png. The cubic term of C1's differential charge error, in fC/V3,
schematic switches, on commit 4c1da99:

| wide/narrow (um) | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 4.0/1.5, drawn | 4.79 | 3.27 | 2.82 | 2.12 |
| 2.75/2.75 | 4.63 | 3.46 | 2.75 | 2.27 |
| 4.5/1.0 | 5.63 | 4.29 | 3.43 | 2.58 |
| 5.0/0.5 | 6.19 | 5.40 | 4.73 | 4.10 |
| one switch, 5.5 | | | | 8.02 |

C1's share of HD3 is about d3 u^2 / (8 C) with u = 0.2 V a side: about -100 dBc for the drawn pair
at code 11 and -88 dBc for one switch. Every ratio gains from a longer gap, and a 0.5 um narrow
device is too resistive to drain the wide device's charge within the gap. Shen ("Analysis and
Measurement of Charge Injection in Switched-Capacitor Circuits", chapter 2) found the wide device
best at two to three times the narrow one at 0.6 um with 3 V clocks, in a sampling switch whose
charge depended on the signal. Here the switch is on the bottom plate at vcmi, so what depends on
the signal is how much of the wide device's charge has drained when the narrow one opens. The drawn
2.7:1 pair is lowest at code 11, with the even split 7% above it and slightly below it at codes 00
and 10, all within the fit's resolution of about 15%. The longest gap is set by the transfer
phase: with code 11 and both integrators' clock wiring, phase 2 lasts 26.54 ns at ss_cold, against
26 ns and the 0.5 ns that the plan keeps above it.

## Commands

| command | what it does |
|---|---|
| `make typ` | netlists the schematics, draws bq_int1 and runs every testbench at the typical corner |
| `make test` | runs the tcltest files and `signoff lock`, then `signoff run signoff/bq_int1.toml` beside `signoff run signoff/bluquad.toml` |
| `make corners` | every testbench at tt, ss_cold and ff_hot |
| `make mc` | the offset testbench over 100 fixed-seed mismatch samples, outside CI, recorded in doc/runs/mc.csv |
| `make crossings` | each block's shortest testbench at the four crossed corners of benches/crossings.toml, outside CI, recorded in doc/runs/crossings.csv |
| `make model` | fits and runs the model at tt, ss_cold and ff_hot, recorded in doc/runs/model.csv and doc/runs/model_response.csv |
| `make compare` | the settle and hd3 testbenches at tt with one switch of the summed width in place of every split switch, recorded in doc/runs/compare.csv and doc/compare.png |
| `make sweep` | the switch testbench at every gap code and four split ratios at tt, recorded in doc/runs/gap_sweep.csv and doc/gap_sweep.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `signoff run` and the records in doc/runs/ |
| `make layout` | draws bq_ota and bq_int1 in Magic (build/layout/bq_int1.gds) |
| `make drc`, `make lvs`, `make pex` | the first integrator's checks through `signoff run signoff/bq_int1.toml --only`; pex also writes build/extracted/bq_int1.spice |
| `make wiring` | the drawn first integrator's wiring against its budgets, from Magic's extraction (layout/wiring.tcl) |
| `make netlist`, `make model-binary` | write build/xschem/*.spice from the schematics, and build the model in Verilator |

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Verilator 5 with a C++ compiler,
tclsh 8.6 with tcllib, gnuplot, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the
sign-off command installed on the project's machines (`signoff help`). `signoff run` prints a
verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending. .ci/run installs the Debian packages it uses (tcl,
tcllib, make, g++, gnuplot-nox), checks the other tools, prints signoff/pending and calls
`make test`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics; bq_bias, bq_ota, bq_cmfb and bq_clkgen are typed out by the generators in xschem/gen/ from the device and gate lists there |
| spice/ | switched-capacitor networks, integrators and the filter, hand-written |
| layout/ | the Magic scripts that draw bq_ota and bq_int1, their drawing procedures (draw.tcl), the wiring measurement, the plot script and the notes |
| benches/ | ngspice testbenches and their shared fixtures |
| meas/ | Tcl measurement scripts (DFT, SNDR, settling, start-up, phase margin, noise estimate) |
| model/ | the SystemVerilog model, its Verilator harness, the fits, the model testbench's runner and the gap sweep |
| tests/ | tcltest files, run by tests/all.tcl, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations that CI runs (bluquad.toml, bq_int1.toml), the locked limits and the pending list; the configurations for runs outside CI are benches/crossings.toml, model/gap_sweep.toml and layout/bq_int1_magic.toml (Magic's extraction) |
| doc/ | the datasheet and its generator (doc/gen/), the records of runs outside CI (doc/runs/), design review, design failure notes and plots |
