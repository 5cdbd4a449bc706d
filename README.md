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

All figures below come from transistor-level simulation of the schematics (no layout is extracted
yet), in the `signoff run signoff/bluquad.toml` that .ci/run made on a clean clone of commit
f4aa4d2 on 2026-12-25, which ended in SIGNOFF OPEN. Each corner's figure is given; tt is 1.8 V and
27 C, ss_cold 1.62 V and -40 C with high resistors and capacitors, ff_hot 1.98 V and 85 C with low
ones. The noise figures are estimates.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| passband gain at 187.5 kHz (dB) | -0.5 to 0.5 | 0.083 | 0.001 | 0.096 | met |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.8 to -2.4 | -3.241 | -3.246 | -3.238 | met, schematic only |
| settling error, first integrator (%) | at most 0.1 | 0.0018 | below 0.001 | 0.0036 | met |
| settling error, second integrator (%) | at most 0.1 | 0.0010 | 0.0075 | 0.0052 | met |
| HD3 at full scale (dBc) | at most -60 | -92.4 | -60.08 | -80.9 | met, schematic only |
| output fundamental in the HD3 run (Vppd) | at least 0.8 | 0.832 | 0.825 | 0.833 | met |
| output offset, sigma of 30 mismatch samples (mV) | at most 4 | 2.27 | | | met |
| integrated output noise, 10 kHz to 1 MHz, estimate (uV rms) | at most 200 | 422 | 376 | 490 | missed, pending |
| power (mW) | at most 10 | 3.85 | | | met |
| OTA1 phase margin, phase 1 / phase 2 (deg) | at least 60 | 86.7 / 76.8 | 79.2 / 85.8 | 83.0 / 73.9 | met |
| OTA2 phase margin, phase 1 / phase 2 (deg) | at least 60 | 90.0 / 88.6 | 105.9 / 93.4 | 87.1 / 87.4 | met |
| common-mode loop margin, OTA1 / OTA2, worst phase (deg) | at least 45 | 92.8 / 91.7 | 94.1 / 92.9 | 93.6 / 92.5 | met |
| bias start-up, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 | met |
| model HD3 against transistors (dB) | at most 3 | | | | model not built, pending |
| in-band SNDR at -1 dBFS, model (dB), stretch | at least 60 | | | | model not built |
| dynamic range, estimate (dB), stretch | at least 66 | 56.5 | 57.5 | 55.2 | missed |

The project's own rows from the design review hold at every corner: the clock generator's gap order
(smallest step 0.21 ns), non-overlap (0.573 ns at ff_hot), p1 and p2 lags (0.61 and 0.46 ns),
phase lengths (26.05 ns for phase 2 at ss_cold with code 11), the reset timing, the OTA output
saturation margin over vcm +/- 0.25 V (39 mV at ff_hot), and the loop and noise testbenches' held
operating points (within 12.3 mV of the clocked levels, OTA devices saturated by at least 98 mV).

The settling figures are resolved to about 0.001% of the step. HD3 depends on the time step at tt:
-75.9 dBc at a 1 ns maximum step, -92.4 dBc at 0.5 ns and -97.2 dBc at 0.25 ns, so below about
-90 dBc the figure is a numerical floor. At ss_cold, where the row is decided, it is -59.89 dBc at
1 ns and -60.08 dBc at 0.5 ns (runs of `signoff sim signoff/bluquad.toml hd3` outside CI, same
circuit). The hd3 testbench therefore runs at 0.5 ns.

In that run signoff reported 776 s for its testbenches on 8 cores; CPU time was not measured in
it. The CPU figures come from the earlier clean-clone run of commit e69096c, whose circuit was the
same and whose loop and noise testbenches had a smaller output sampler: the whole `signoff run`
took 13.4 minutes and 99 CPU-minutes, and the longest single runs were the settle testbench at
ss_cold (5.8 minutes) and the loop testbench at ss_cold (5.3 minutes). Both are within the plan's
8 minutes for one transient and 150 CPU-minutes for all CI simulations.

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
