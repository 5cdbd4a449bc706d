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
nodes' common mode. The gap between p1w and p1n falling is set by gap1 gap0 from 0.62 ns (00) to
1.69 ns (11) at tt, 0.94 to 2.61 ns at ss_cold. Every testbench runs at code 11, the shortest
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
clone of commit d03fd01 on 2026-12-25. Both ended in SIGNOFF OPEN, and every figure equals that of
`make test` in the working tree on commit e8f7e55 (the circuits and testbenches are the same). tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high resistors and
capacitors, ff_hot 1.98 V and 85 C with low ones. The filter testbenches (tones, hd3, settle,
offset, power) simulate the first integrator extracted from its layout, with its fingers merged
(layout/README.md), and the rest of the filter as schematics. The loop and noise testbenches build
both integrators from schematics, with the first integrator's extracted capacitance on its summing
nodes, outputs and cmc added as lumped capacitors (the part across CA stays across it, the rest
goes to ground). The noise figures are estimates. The model's figures come from the model, fitted
on transistors, against the transistors' own hd3 run with the first integrator extracted.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| passband gain at 187.5 kHz (dB) | -0.5 to 0.5 | -0.046 | -0.022 | -0.050 | met, int1 extracted |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.8 to -2.4 | -3.238 | -3.246 | -3.240 | met, int1 extracted |
| settling error, first integrator (%) | at most 0.1 | 0.0024 | 0.0030 | 0.0060 | met, int1 extracted |
| settling error, second integrator (%) | at most 0.1 | 0.0011 | 0.0043 | 0.0116 | met, int1 extracted |
| HD3 at full scale (dBc) | at most -60 | -90.6 | -63.3 | -85.0 | met, int1 extracted |
| output fundamental in the HD3 run (Vppd) | at least 0.8 | 0.820 | 0.821 | 0.819 | met |
| output offset, sigma of 30 mismatch samples (mV) | at most 4 | 1.96 | | | met, int1 extracted |
| integrated output noise, 10 kHz to 1 MHz, estimate (uV rms) | at most 200 | 101.9 | 79.2 | 118.7 | met |
| power (mW) | at most 10 | 5.54 | | | met |
| OTA1 phase margin, phase 1 / phase 2 (deg) | at least 60 | 79.2 / 75.9 | 81.5 / 81.5 | 76.9 / 73.6 | met |
| OTA2 phase margin, phase 1 / phase 2 (deg) | at least 60 | 84.9 / 86.4 | 95.8 / 90.6 | 82.4 / 85.1 | met |
| common-mode loop margin, OTA1 / OTA2, worst phase (deg) | at least 45 | 95.5 / 94.8 | 96.7 / 96.3 | 96.7 / 95.8 | met |
| start-up of the bias and the clock reference, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 | met |
| model HD3 against transistors (dB) | at most 3 | 3.65 | | | missed after three attempts, in signoff/pending |
| in-band SNDR at -1 dBFS, model (dB), stretch | at least 60 | 67.7 | | | met |
| dynamic range, estimate (dB), stretch | at least 66 | 68.9 | 71.1 | 67.5 | met |
| split switch's cubic charge error on C1 at code 11 (fC/V3) | at most 3 | 2.16 | | | met |
| first integrator alone, settling error (%), bq_int1.toml | at most 0.1 | 0.0024 | 0.0030 | 0.0060 | met, open in signoff/pending because the rest of the filter is not drawn |
| first integrator area (um2), stretch | reported | 162554 | | | |

The project's own rows from the design review hold at every corner: the clock generator's gap order
(smallest step 0.244 ns at ff_hot), non-overlap (0.641 ns at ff_hot), p1 and p2 lags
(0.565 and 0.434 ns at ff_hot), phase lengths (26.18 ns for phase 2 at ss_cold with code 11),
the reset timing, the OTA output saturation margin over vcm +/- 0.25 V (39 mV at ff_hot), and
the loop and noise testbenches' held operating points. The clocks testbench runs one generator per
gap code, each with its own clock resistor and bias cell as in the filter, and loads each line
with the gates of both integrators, the extracted wiring of the first and the estimated wiring of
the filter. An earlier version drove all four generators from one clock resistor and one vbclk,
which read the code-11 gap at tt as 1.33 ns in place of 1.69 ns.

Drawing the first integrator costs HD3 at ss_cold: the schematic read -71.3 dBc on commit fcfb6e7
(doc/failures/bq_int1_hd3_ss_cold.md). At tt it reads -94.4 dBc with the schematic against -90.6
extracted (below). The settling figures are resolved to about 0.001% of the step. They rose from below 0.001% to
0.0024% at tt (first integrator) with the longer p1-lag stage of bq_clkgen; that was not
investigated further, as it is 40 times below the limit.

### Time step of the hd3 testbench

The hd3 testbench samples the output 0.2 ns before each clk falling edge, while it is held, and
runs with reltol=1e-4. At the default tolerance the tt figure was a numerical floor. Runs of
`signoff sim signoff/bluquad.toml hd3 --at tmax=...` outside CI, first integrator extracted, on
commit d793310 (default tolerance) and with the tolerance set in a copy of the testbench (the
reltol=1e-4 ss_cold and ff_hot rows are the testbench itself, on commit 7f37d07):

| maximum step, tolerance | tt (dBc) | ss_cold (dBc) | ff_hot (dBc) |
|---|---|---|---|
| 1 ns, default | -98.5 | -63.2 | -86.1 |
| 0.5 ns, default | -95.7 | -63.3 | -83.1 |
| 0.25 ns, default | -91.5 | -63.0 | -84.5 |
| 0.125 ns, default | -90.7 | | |
| 0.0625 ns, default | -90.9 | | |
| 0.5 ns, reltol=1e-4 (the testbench) | -90.6 | -63.3 | -85.0 |
| 0.25 ns, reltol=1e-4 | -90.7 | | -84.9 |
| 0.5 ns, reltol=1e-5 | -90.7 | | |
| 0.25 ns, reltol=1e-5 | -90.7 | | |

With reltol=1e-4 the figure moves by less than 0.2 dB when the step is halved, at every corner
where that was run.

### Mismatch

`make mc` runs the offset testbench over 100 fixed seeds at tt, outside CI, with the first integrator
extracted, and records the result in doc/runs/mc.csv. On commit fcfb6e7 it gave a sigma of
1.99 mV, with samples from -5.34 to 5.60 mV (CI's 30 samples then: 1.95 mV). It took 10.3 minutes
on 6 cores and 57 CPU-minutes. By hand, each 300/0.35 um input device has a threshold sigma of about
0.58 mV (5.9 mV um over the square root of 105 um2), so the pair alone gives 0.8 mV at OTA1's input
and 1.6 mV at the output, which sees twice OTA1's offset. The rest comes from the folding sinks and
the switches, which were not separated.

### Crossed corners

`make crossings` runs each block's shortest testbench at the crossings of the specification's ranges
(benches/crossings.toml): startup for bq_bias, clocks for bq_clkgen, ota_window for bq_ota, loop for
the integrators and their common-mode loops, and settle for the whole filter with the first
integrator extracted, and records the figures in doc/runs/crossings.csv. Run on commit 05428b9:

| crossing | process, temperature, supply, resistors and capacitors | startup (us) | clocks, tightest row | OTA saturation margin (mV) | loop: worst phase margin, differential / common mode (deg); held level (mV) | settling int1 / int2 (%) |
|---|---|---|---|---|---|---|
| ss_cold_hv | ss, -40 C, 1.98 V, high | 0 | phase 2 27.38 ns | 100.9 | 75.5 / 93.1; 2.6 | 0.0030 / 0.0011 |
| ff_hot_lv | ff, 85 C, 1.62 V, low | 0 | phase 2 28.31 ns | -119.3, missed | 76.4 / 100.4; 9.7 | 0.0313 / 0.2622, missed |
| ss_cold_rc_low | ss, -40 C, 1.62 V, low | 0 | phase 2 27.39 ns | 118.1 | 73.7 / 96.7; 14.5 | 0.0078 / 0.0193 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, high | 0 | p1 lag 0.5186 ns | 113.8 | 76.7 / 93.7; 7.7 | 0.0054 / 0.0032 |

At ff_hot_lv the OTA's PMOS output devices leave saturation at the high end of the output window,
and the second integrator misses its settling limit. The case is listed in signoff/pending
(doc/failures/ota_headroom_ff_hot_lv.md). The p1-lag stage of bq_clkgen was lengthened so that the
lag holds at ff_hot_rc_high, where it had fallen to 0.494 ns once the clocks testbench gave each
generator its own drive.

### Run time

The CI run above took 25.3 minutes on 8 cores and 125 CPU-minutes (user and system time of
.ci/run), within the plan's 30 minutes and 150 CPU-minutes; on two cores it would take about an
hour. The longest testbenches while sharing the machine in CI were the model testbench at tt
(9.9 minutes: the fits, the model and the transistors' hd3 run), hd3 at ss_cold (8.5 minutes) and
hd3 at tt (7.7 minutes). The hd3 transient, now at reltol=1e-4, was not timed alone; the plan
allows 8 minutes for one transient.

## Model

model/bq_model.sv is a real-number SystemVerilog model of the filter, run in Verilator
(model/main.cpp), one step a phase. In phase 1 every capacitor samples its input with its charge
error, and in phase 2 each integrator's charge balance is solved with its OTA's gain curve and
summing-node capacitance, after which the output settles with a start delay, slewing and a time
constant over the transfer phase. The capacitors' errors are polynomials in the signal, in the
form of Boujelben, Dallet and Marchegay ("Charge Injection Phenomena in the S2I Cell Applied to
Second Order Sigma Delta Modulator", section 3). Noise is seeded white kT/C of every sampling
capacitor at the end of both phases, scaled by the noise estimate's total over its kT/C part at tt
(101.9 over 70.7 uV, the noise testbench of the CI run of e40ca1d). With that scale set to one the
model's noise is within 0.3 dB of the estimate's kT/C part (tests/model.test).

The testbench `model` (model/run_model.tcl) fits every parameter at its corner on transistors,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, then runs the model and the transistors' own hd3
testbench:

| fit | testbench | parameters |
|---|---|---|
| model/fit_switch.tcl | bq_bias, the real bq_clkgen at each gap code and the eight sampling branches of both integrators, the input stepped to 17 levels | C1's charge error per gap code and for bq_swsingle, clk_*_gap_ns, clk_*_t2_ns |
| model/fit_ota.tcl | both integrators held in phase 2 with the clock stopped (model/ota_held.sp), a DC sweep of the output, an AC run and charge steps through a real clock edge | 1/A against the output, summing-node capacitance, start delay, slew rate and time constant |
| model/fit_output.tcl | the same held integrators taken from phase 2 through one whole phase 1, with the output sampler connecting and opening as in the filter | the error that C3, C4 and C6 hold into phase 2, against the voltage they sample |

The switch, OTA and output-sampler fits simulate schematics, with the first integrator's
extracted capacitance lumped in the held integrators; the transistor hd3 run simulates the first
integrator extracted. The whole testbench takes about 10 CPU-minutes at tt, most of it the
transistors' hd3 run.

`make model` runs it at tt, ss_cold and ff_hot and writes doc/runs/model.csv (every fitted
parameter and figure at each corner) and doc/runs/model_response.csv (the model's frequency
response at tt). From the make model run on commit e8f7e55:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model HD3 (dBc), model | -94.3 | -77.0 | -88.0 |
| transistor HD3 (dBc), int1 extracted | -90.6 | -63.3 | -85.0 |
| hd3_err_db (dB) | 3.65 | 13.69 | 3.00 |
| in-band SNDR at -1 dBFS (dB), model | 67.7 | 69.0 | 66.4 |
| OTA DC gain at zero output, 1/c0 (dB) | 71.8 | 72.2 | 69.9 |
| 1/A curvature c2 (1/V2) | 6.35e-05 | 3.74e-05 | 1.47e-04 |
| time constant int1 / int2 (ns) | 0.80 / 1.69 | 1.68 / 2.42 | 0.53 / 1.25 |
| slew rate int1 / int2 (V/ns) | 0.106 / 0.120 | 0.095 / 0.075 | 0.169 / 0.186 |
| start delay int1 / int2 (ns) | 1.60 / 1.29 | 1.92 / 1.70 | 1.32 / 1.03 |
| summing-node capacitance int1 / int2 (pF) | 0.815 / 0.653 | 0.826 / 0.664 | 0.815 / 0.653 |
| C1 cubic charge error at code 11, 2 b3 (fC/V3) | 2.16 | -24.01 | -0.34 |
| C6 sampled error, cubic term (V/V3) | -4.35e-04 | -2.71e-03 | -2.37e-04 |
| gap at code 11 (ns) | 1.69 | 2.61 | 1.25 |
| MIM unit (pF) | 0.206 | 0.234 | 0.180 |

The switch, OTA and output fits simulate schematics; the transistor HD3 is the first integrator
extracted. SNDR uses the tt noise scale at every corner. The ss_cold C1 term is large because the
top-plate gates' dead zone near vcm leaves a step in the error that the quartic follows only
roughly.

### HD3 at tt, model against transistors

The transistors' figure is converged in time step (see below). Where it comes from was found on
transistors at tt, each a full hd3 run outside CI on commits 7f37d07 to 191acc9, whose circuits
and hd3 testbench (with reltol=1e-4) are the same, the first integrator extracted unless said:

| change | HD3 (dBc) |
|---|---|
| none | -90.6 |
| first integrator as schematic | -94.4 |
| no output sampler | -101.5 |
| output sampler reset to vcm in place of 0.9 V | -90.9 |
| output sampler opening 3 ns before the clk falling edge | -102.2 |

So at tt the third harmonic is made by the output sampler opening with the clk falling edge, about
2.3 ns before p1n falls. It kicks the second integrator's output, and what the OTA has not yet
recovered is held on C4 and C6. The switch testbench, with a stiff source in place of the OTA,
gets the sign of that error wrong, which is why C3, C4 and C6 take theirs from the held integrators.
The row model_hd3 (at most 3 dB at tt) is missed after three recorded attempts, listed in
doc/failures/model_hd3_tt.md, and stays in signoff/pending. The model kept reads 3.7 dB below
the transistors at tt and 3.0 dB below at ff_hot, with the harmonic's phase (bin 9 against the cube
of bin 3) within 19 and 6 degrees of theirs. In a diagnosis on the parameters of the third attempt,
the model without the curvature of the fitted gain curve agreed within about 1 dB, with and
without the sampler, and nothing yet shows why the transistors would not see that curvature. At ss_cold the model misses the transistors'
-63 dBc by far, because the top-plate gates' dead zone leaves a step in the errors that a quartic
follows to about 60 uV only.

The planted fault tests/faults/narrow_switch_wide.patch draws the narrow device of bq_swsplit as
wide as the wide one. On commit d6abe37, outside CI, it moved the fitted cubic term of C1's
differential charge error at code 11 from 2.0 to 4.1 fC/V3, the cubic term of C6's sampled error
from -4.35e-4 to -2.16e-4 V/V3, and the model's HD3 at tt from -94.6 to -94.1 dBc, all from the
fits on the patched cell (the model run without the transistor hd3 run, which refuses the patched
cell because the drawn integrator no longer matches its schematic). The project's row split_cubic
on the switch fit (swfit testbench, about 2.5 CPU-minutes at tt) catches it.

## The split switch against one switch

`make compare` (doc/gen/compare.tcl) copies the netlists into build/compare/, puts one bq_swsingle
of the summed width (a 5.5 um nfet_01v8 on p1n) in place of every bq_swsplit, moves the extracted
first integrator's four W=4 gates from p1w to p1n, and reruns the settle and hd3 testbenches at tt
for both variants (hd3 with reltol=1e-5). On commit e8f7e55, with uncommitted changes that commit
05428b9 holds and that touch neither circuits nor testbenches (doc/runs/compare.csv):

| switch | settling int1 / int2 (%) | HD3 (dBc) | output (Vppd) |
|---|---|---|---|
| split, 4.0/1.5 um | 0.0024 / 0.0011 | -90.73 | 0.820 |
| single, 5.5 um | 0.0006 / 0.0011 | -90.44 | 0.820 |

The two differ by 0.3 dB of HD3 at tt because the output sampler makes most of the third harmonic
there. The switch testbench alone shows the difference that the split makes (below).

`make sweep` runs the switch testbench at tt at every gap code and four split ratios of the same
summed width (model/gap_sweep.tcl, model/gap_sweep.toml, outside CI), writes doc/runs/gap_sweep.csv
and plots it to doc/gap_sweep.png. The cubic term of C1's differential charge error, in fC/V3,
schematic switches, on commit d6abe37:

| wide/narrow (um) | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 4.0/1.5, drawn | 5.01 | 3.63 | 2.91 | 2.02 |
| 2.75/2.75 | 4.00 | 3.70 | 2.98 | 2.31 |
| 4.5/1.0 | 5.44 | 3.98 | 3.36 | 2.74 |
| 5.0/0.5 | 6.21 | 5.62 | 4.48 | 4.42 |
| one switch, 5.5 | | | | 7.05 |

C1's share of HD3 is about d3 u^2 / (8 C) with u = 0.2 V a side: -100 dBc for the drawn pair at
code 11 and -89 dBc for one switch. Every ratio gains from a longer gap, a 0.5 um narrow device is
too resistive to drain the wide device's charge within the gap, and an even split leaves more of
the narrow device's own charge. Shen ("Analysis and Measurement of Charge Injection in
Switched-Capacitor Circuits", chapter 2) found the wide device best at two to three times the
narrow one at 0.6 um with 3 V clocks, in a sampling switch whose charge depended on the signal.
Here the switch is on the bottom plate at vcmi, so what depends on the signal is how much of the
wide device's charge has drained when the narrow one opens, and 2.7:1 at the longest gap is lowest, with the even split within the fit's resolution of
about 15% of it.
The longest gap is set by the transfer phase: code 11 leaves phase 2 at 26.18 ns at ss_cold against
26 ns.

## Commands

| command | what it does |
|---|---|
| `make typ` | netlists the schematics, draws bq_int1 and runs every testbench at the typical corner |
| `make test` | runs the tcltest files, `signoff lock`, `signoff run signoff/bq_int1.toml` and `signoff run signoff/bluquad.toml` |
| `make corners` | every testbench at tt, ss_cold and ff_hot |
| `make mc` | the offset testbench over 100 fixed-seed mismatch samples, outside CI, recorded in doc/runs/mc.csv |
| `make crossings` | each block's shortest testbench at the four crossed corners of benches/crossings.toml, outside CI, recorded in doc/runs/crossings.csv |
| `make model` | fits and runs the model at tt, ss_cold and ff_hot, recorded in doc/runs/model.csv and doc/runs/model_response.csv |
| `make compare` | the settle and hd3 testbenches at tt with one switch of the summed width in place of every split switch, recorded in doc/runs/compare.csv and doc/compare.png |
| `make sweep` | the switch testbench at every gap code and four split ratios at tt, recorded in doc/runs/gap_sweep.csv and doc/gap_sweep.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `signoff run` and the records in doc/runs/ |
| `make layout` | draws bq_int1 in Magic (build/layout/bq_int1.gds) |
| `make drc`, `make lvs`, `make pex` | the first integrator's checks through `signoff run signoff/bq_int1.toml --only`; pex also writes build/extracted/bq_int1.spice |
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
| layout/ | the Magic script that draws bq_int1, its plot script and its notes |
| benches/ | ngspice testbenches and their shared fixtures |
| meas/ | Tcl measurement scripts (DFT, SNDR, settling, start-up, phase margin, noise estimate) |
| model/ | the SystemVerilog model, its Verilator harness, the fits, the model testbench's runner and the gap sweep |
| tests/ | tcltest files, run by tests/all.tcl, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the two sign-off configurations that CI runs (bluquad.toml, bq_int1.toml), the locked limits and the pending list; the configurations for runs outside CI are benches/crossings.toml, model/gap_sweep.toml and layout/bq_int1_magic.toml (Magic's extraction) |
| doc/ | the datasheet and its generator (doc/gen/), the records of runs outside CI (doc/runs/), design review, design failure notes and plots |
