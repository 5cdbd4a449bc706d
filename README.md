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
saturated at ss_cold, and the outputs at vcm (0.47 vdda). Each OTA draws 1.37 mA at tt and carries
0.5 pF across its outputs, which lowers the broadband noise that the switched capacitors sample.
The bottom-plate switches (bq_swsplit) are a 4 um and a 1.5 um nfet_01v8 on p1w and p1n. The
top-plate transmission gates are lvt devices whose pmos is six times as wide as the nmos, which
keeps their resistance flat near vcm at 1.62 V and -40 C. In phase 2 the input-side plates of each
pair are shorted together, and those of C4, C3 and C6 are also tied to vcm, which holds the summing
nodes' common mode. The gap between p1w and p1n falling is set by gap1 gap0 from 0.51 ns (00) to
1.33 ns (11) at tt, 0.72 to 2.23 ns at ss_cold. Every testbench runs at code 11, the shortest
transfer phase.

The first integrator is drawn (layout/bq_int1.tcl, described in layout/README.md), and every
filter testbench simulates its extracted netlist. The second integrator, the bias and the clock
generator are still schematics with estimated wire loads.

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
clone of commit e40ca1d on 2026-12-25. Both ended in SIGNOFF OPEN. tt is 1.8 V and 27 C, ss_cold
1.62 V and -40 C with high resistors and capacitors, ff_hot 1.98 V and 85 C with low ones. The
filter testbenches (tones, hd3, settle, offset, power) simulate the first integrator extracted from
its layout, with its fingers merged (layout/README.md), and the rest of the filter as schematics.
The loop and noise testbenches build both integrators from schematics, with the first
integrator's extracted capacitance on its summing nodes, outputs and cmc added as lumped capacitors
(the part across CA stays across it, the rest goes to ground). The noise
figures are estimates.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| passband gain at 187.5 kHz (dB) | -0.5 to 0.5 | -0.047 | -0.022 | -0.050 | met, int1 extracted |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.8 to -2.4 | -3.238 | -3.246 | -3.240 | met, int1 extracted |
| settling error, first integrator (%) | at most 0.1 | below 0.001 | 0.0012 | 0.0054 | met, int1 extracted |
| settling error, second integrator (%) | at most 0.1 | 0.0011 | 0.0011 | 0.0137 | met, int1 extracted |
| HD3 at full scale (dBc) | at most -60 | -95.7 | -63.3 | -83.1 | met, int1 extracted |
| output fundamental in the HD3 run (Vppd) | at least 0.8 | 0.820 | 0.821 | 0.819 | met |
| output offset, sigma of 30 mismatch samples (mV) | at most 4 | 1.95 | | | met, int1 extracted |
| integrated output noise, 10 kHz to 1 MHz, estimate (uV rms) | at most 200 | 101.9 | 79.2 | 118.7 | met |
| power (mW) | at most 10 | 5.54 | | | met |
| OTA1 phase margin, phase 1 / phase 2 (deg) | at least 60 | 79.2 / 75.9 | 81.4 / 81.5 | 76.9 / 73.6 | met |
| OTA2 phase margin, phase 1 / phase 2 (deg) | at least 60 | 84.9 / 86.4 | 95.7 / 90.6 | 82.4 / 85.1 | met |
| common-mode loop margin, OTA1 / OTA2, worst phase (deg) | at least 45 | 95.5 / 94.7 | 96.7 / 96.3 | 96.7 / 95.8 | met |
| bias start-up, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 | met |
| first integrator alone, settling error (%), bq_int1.toml | at most 0.1 | below 0.001 | 0.0012 | 0.0054 | met, open in signoff/pending because the rest of the filter is not drawn |
| first integrator area (um2), stretch | reported | 162554 | | | |
| model HD3 against transistors (dB) | at most 3 | | | | model not built, pending |
| in-band SNDR at -1 dBFS, model (dB), stretch | at least 60 | | | | model not built |
| dynamic range, estimate (dB), stretch | at least 66 | 68.9 | 71.1 | 67.5 | met |

The project's own rows from the design review hold at every corner: the clock generator's gap order
(smallest step 0.17 ns), non-overlap (0.642 ns at ff_hot), p1 and p2 lags (0.552 and 0.434 ns at
ff_hot), phase lengths (26.62 ns for phase 2 at ss_cold with code 11), the reset timing, the OTA
output saturation margin over vcm +/- 0.25 V (39 mV at ff_hot), and the loop and noise testbenches'
held operating points (within 9.4 mV of the clocked levels, OTA devices saturated by at least 98 mV).
The clocks testbench loads each line with the gates of both integrators, the extracted wiring of the
first and the estimated wiring of the filter.

Drawing the first integrator cost about 8 dB of HD3 at ss_cold: the same testbench reads -71.3 dBc
with the schematic. The cause is not found yet (doc/failures/bq_int1_hd3_ss_cold.md). The settling
figures are resolved to about 0.001% of the step.

### Time step of the hd3 testbench

The hd3 testbench samples the output 0.2 ns before each clk falling edge, while it is held. An
earlier version sampled in the middle of that edge, where the ADC sampler opens, and its figure moved
by up to 20 dB with the time step (doc/failures/hd3_ss_cold.md). On the final circuit, with the
first integrator extracted, `signoff sim signoff/bluquad.toml hd3 --at tmax=...` on commit fcfb6e7
outside CI gives the following (the 0.5 ns row is the CI run):

| maximum step | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 1 ns | -98.5 | -63.2 | -86.1 |
| 0.5 ns, the testbench | -95.7 | -63.3 | -83.1 |
| 0.25 ns | -91.5 | -63.0 | -84.5 |

At ss_cold, where the row is decided, the figure is converged within 0.3 dB. At tt and ff_hot it
moves by several dB from one step to the next, so those figures are numerical floors that only show
the distortion to be below about -80 dBc.

### Mismatch

`make mc` runs the offset testbench over 100 fixed seeds at tt, outside CI, with the first integrator
extracted. On commit fcfb6e7 it gave a sigma of 1.99 mV, with samples from -5.34 to 5.60 mV (CI's 30
samples: 1.95 mV). It took 10.3 minutes on 6 cores and 57 CPU-minutes. By hand, each 300/0.35 um
input device has a threshold sigma of about 0.58 mV (5.9 mV um over the square root of 105 um2),
so the pair alone gives 0.8 mV at OTA1's input and 1.6 mV at the output, which sees twice OTA1's
offset. The rest comes from the folding sinks and the switches, which were not separated.

### Crossed corners

`make crossings` runs each block's shortest testbench at the crossings of the specification's ranges
(signoff/crossings.toml): startup for bq_bias, clocks for bq_clkgen, ota_window for bq_ota, loop for
the integrators and their common-mode loops, and settle for the whole filter with the first
integrator extracted. Run on commit 50073b3, whose circuit is that of the CI run above; its loop
testbench still put all of the first integrator's extracted capacitance to ground:

| crossing | process, temperature, supply, resistors and capacitors | startup (us) | clocks, tightest row | OTA saturation margin (mV) | loop: worst phase margin, differential / common mode (deg); held level (mV) | settling int1 / int2 (%) |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, -40 C, 1.98 V, high | 0 | p1 lag 0.616 ns | 100.9 | 76.6 / 93.1; 2.2 | 0.0024 / below 0.001 |
| ff_hot_lv | ff, 85 C, 1.62 V, low | 0 | gap step 0.160 ns | -119.3, missed | 77.6 / 100.4; 9.6 | 0.031 / 0.262, missed |
| ss_cold_rc_low | ss, -40 C, 1.62 V, low | 0 | gap step 0.196 ns | 118.1 | 78.4 / 96.0; 18.5 | 0.0090 / 0.0172 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, high | 0 | p1 lag 0.5004 ns | 113.8 | 77.7 / 93.7; 7.7 | 0.0030 / 0.0032 |

At ff_hot_lv the OTA's PMOS output devices leave saturation at the high end of the output window,
and the second integrator misses its settling limit. The case is listed in signoff/pending
(doc/failures/ota_headroom_ff_hot_lv.md). At ff_hot_rc_high the p1 lag meets its 0.5 ns limit with
0.4 ps to spare, and at ss_cold_rc_low the loop testbench's held level is 18.5 mV from the clocked
one against 20 mV.

### Run time

The CI run above took 18.8 minutes on 8 cores and 92 CPU-minutes (user time of .ci/run), within
the plan's 30 minutes and 150 CPU-minutes. The longest single testbench is loop at ff_hot: 8.9
minutes while sharing the machine in CI, and 7.7 CPU-minutes when run alone on commit e40ca1d,
against the plan's 8 minutes for one transient.

## Commands

| command | what it does |
|---|---|
| `make typ` | netlists the schematics, draws bq_int1 and runs every testbench at the typical corner |
| `make test` | runs the tcltest files, `signoff lock`, `signoff run signoff/bq_int1.toml` and `signoff run signoff/bluquad.toml` |
| `make corners` | every testbench at tt, ss_cold and ff_hot |
| `make mc` | the offset testbench over 100 fixed-seed mismatch samples, outside CI |
| `make crossings` | each block's shortest testbench at the four crossed corners of signoff/crossings.toml, outside CI |
| `make layout` | draws bq_int1 in Magic (build/layout/bq_int1.gds) |
| `make drc`, `make lvs`, `make pex` | the first integrator's checks through `signoff run signoff/bq_int1.toml --only`; pex also writes build/extracted/bq_int1.spice |
| `make netlist` | writes build/xschem/*.spice from the schematics |

`make compare`, `model` and `datasheet` are not built yet and fail with a message. signoff/pending
lists them.

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, tclsh 8.6 with tcllib, GNU make,
the sky130A PDK under $PDK_ROOT, and `signoff`, the sign-off command installed on the project's machines (`signoff help`).
`signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. .ci/run installs the Debian
packages it uses, checks the other tools, prints signoff/pending and calls `make test`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics; bq_bias, bq_ota, bq_cmfb and bq_clkgen are typed out by the generators in xschem/gen/ from the device and gate lists there |
| spice/ | switched-capacitor networks, integrators and the filter, hand-written |
| layout/ | the Magic script that draws bq_int1, its plot script and its notes |
| benches/ | ngspice testbenches and their shared fixtures |
| meas/ | Tcl measurement scripts (DFT, settling, start-up, phase margin, noise estimate) |
| tests/ | tcltest files, run by tests/all.tcl, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the sign-off configurations (bluquad.toml, bq_int1.toml, crossings.toml), the locked limits and the pending list |
| doc/ | design review, design failure notes, the layout plot |
