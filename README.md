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

The bottom-plate switches (bq_swsplit) are a 2 um and a 0.75 um nfet_01v8 on p1w and p1n, small
because part of the wide device's channel charge leaves through the top-plate gate at 1.62 V and
-40 C (doc/failures/hd3_low_supply_cold.md). The
top-plate transmission gates are lvt devices whose pmos is six times as wide as the nmos, which
keeps their resistance flat near vcm at 1.62 V and -40 C. In phase 2 the input-side plates of each
pair are shorted together, and those of C4, C3 and C6 are also tied to vcm, which holds the summing
nodes' common mode. The gap between p1w and p1n falling is set by gap1 gap0 from 0.88 ns (00) to
1.49 ns (11) at tt, 1.22 to 2.18 ns at ss_cold (the make model record, Model). Every testbench runs at code 11, the shortest
transfer phase.

Every block is drawn by a short Magic script of its own, described in layout/README.md:
layout/bq_ota.tcl (the OTA and its common-mode loop, one cell that both integrators place),
layout/bq_int1.tcl and layout/bq_int2.tcl (each capacitor array with its switches and clock lines,
from the shared procedures in layout/draw.tcl), layout/bq_bias.tcl and layout/bq_clkgen.tcl. Every
filter testbench simulates the four blocks' extracted netlists; only the filter's top-level wiring
is still an estimate (spice/bq_filter.spice).

## Pins and timing

| pin | direction | function |
|---|---|---|
| vdda, vddd | supply | 1.62 V to 1.98 V, analog and clock supplies, same voltage |
| vss | supply | ground |
| inp, inn | in | differential input, common mode 0.9 V +/- 0.1 V |
| outp, outn | out | differential output, common mode vcm (0.47 vdda) |
| clk | in | 16 MHz, 50% duty; high is phase 1 |
| rst_n | in | low resets both integrators, released at the next clk rising edge; after power-up it must be held low until at least 10 us after vdda and vddd are within range |
| gap1, gap0 | in | static gap code for the narrow switch, 00 shortest, 11 longest |

The output is valid during phase 1 and is read at its end. An ADC sampler may connect no earlier
than 1 ns after the clk rising edge and must open by the clk falling edge. At ss_cold, p2e falls
1.24 ns after the clk rising edge (t_rise_p2off_ns of the clocks testbench), and p2 and p2b
later still, so at slow corners the sampler connects before the second integrator's phase-2
switches have opened. The documented figures include that, because every filter testbench drives
its 1 pF sampler at exactly those limits.

The OTAs' bias lines settle several microseconds after the bias current, so rst_n must be held low
for at least 10 us after power-up. Released earlier, or never asserted, the filter can latch at slow
corners and -40 C with both outputs near ground, and only another reset recovers it (Power-up).

While rst_n is low, vcm sits low (0.60 V against 0.77 V at ss_cold), and after rst_n rises, with
the bias settled, the output common mode takes about 3 us to come within a few mV of its settled
value at ss_cold: 2 us after reset it is still 34 mV under vcm at ss, -40 C, 1.62 V with low
resistors and capacitors, against 14 mV once settled. The differential output is settled by then (copies of the settle
testbench with every block extracted, run outside CI on commit 7a8a8f1; the cause of the low vcm in
reset was not traced).

## Results

The figures below come from the `signoff run` of all five configurations that .ci/run made on a
clean clone of commit 652f326 on 2026-12-26 (303 tcltest cases passed, 0 failed). Each of
bluquad.toml, bq_int1.toml, bq_int2.toml, bq_bias.toml and bq_clkgen.toml ended in SIGNOFF PASS
with every row met. signoff/pending lists only the project's own misses: wiring budgets of the
drawn integrators and the bias's matching as drawn (layout/README.md), and the CI run time (Run
time). tt is 1.8 V and 27 C, ss_cold 1.62 V and -40 C with high resistors and capacitors, ff_hot
1.98 V and 85 C with low ones. The filter testbenches (tones, hd3, settle, offset, power, powerup)
simulate all four blocks extracted from their layouts, with capacitance only and the fingers of
the integrators and the clock generator merged (layout/README.md), and the startup testbench the
bias extracted. The loop and noise testbenches hold both integrators as schematics with their
extracted capacitance added as lumped capacitors (the part across each integrating capacitor stays
across it, the rest goes to ground). The noise figures are estimates. The model's figures come from
the model, fitted on transistors, against the transistors' own hd3 run with the four blocks
extracted.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| passband gain at 187.5 kHz (dB) | -0.5 to 0.5 | -0.047 | -0.039 | -0.052 | met, extracted |
| gain at 1 MHz relative to 187.5 kHz (dB) | -3.8 to -2.4 | -3.229 | -3.273 | -3.230 | met, extracted |
| settling error, first integrator (%) | at most 0.1 | 0 | 0.0006 | 0.0006 | met, extracted |
| settling error, second integrator (%) | at most 0.1 | 0 | 0.0108 | 0.0021 | met, extracted |
| HD3 at full scale (dBc) | at most -60 | -92.19 | -76.31 | -90.91 | met, extracted |
| output fundamental in the HD3 run (Vppd) | at least 0.8 | 0.820 | 0.820 | 0.819 | met, extracted |
| output offset, sigma of 30 mismatch samples (mV) | at most 4 | 1.87 | | | met, extracted |
| integrated output noise, 10 kHz to 1 MHz, estimate (uV rms) | at most 200 | 102.5 | 79.6 | 119.6 | met |
| power (mW) | at most 10 | 5.58 | | | met, extracted |
| OTA1 phase margin, phase 1 / phase 2 (deg) | at least 60 | 78.5 / 74.5 | 75.8 / 81.1 | 75.5 / 71.5 | met |
| OTA2 phase margin, phase 1 / phase 2 (deg) | at least 60 | 87.2 / 85.3 | 95.4 / 89.7 | 84.3 / 83.5 | met |
| common-mode loop margin, OTA1 / OTA2, worst phase (deg) | at least 45 | 99.7 / 97.9 | 99.8 / 98.5 | 101.9 / 99.8 | met |
| start-up of the bias current and the clock reference current, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 | met, extracted |
| passband gain at 187.5 kHz after power-up, rst_n held 10 us after the ramp (dB) | -0.5 to 0.5 | -0.047 | -0.036 | -0.052 | met, extracted |
| model HD3 against transistors (dB) | at most 3 | 1.15 | | | met |
| in-band SNDR at -1 dBFS, model (dB), stretch | at least 60 | 67.9 | | | met |
| dynamic range, estimate (dB), stretch | at least 66 | 68.8 | 71.0 | 67.5 | met |
| split switch's cubic charge error on C1 at code 11 (fC/V3) | at most 1.5 | 1.17 | | | met, schematic switch |
| OTA output devices' saturation margin over vcm +/- 0.25 V, 1.62 / 1.98 V (mV) | at least 30 | 89.2 / 103.7 | 64.5 / 77.5 | 57.7 / 104.1 | met |
| loop and noise testbenches' held operating point, loop / noise (mV) | at most 10 | 2.26 / 1.63 | 0.95 / 1.26 | 9.82 / 9.82 | met |

The start-up rows' 0 us is the time for the bias current and the clock reference's current, not
for the OTAs' bias lines, which set the reset that rst_n needs after power-up (Pins and timing).

The block configurations, each on its drawn block (bq_int1.toml and bq_int2.toml list all four,
since their settle testbench runs the whole filter):

| configuration | row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| bq_int1 | settling error, first integrator (%) | at most 0.1 | 0 | 0.0006 | 0.0006 |
| bq_int1 | area (um2), stretch | reported | 71003 | | |
| bq_int2 | settling error, second integrator (%) | at most 0.1 | 0 | 0.0108 | 0.0021 |
| bq_int2 | area (um2), stretch | reported | 79955 | | |
| bq_bias | start-up of the bias current and the clock reference current, 1 us and 100 us ramps, -40 C and 85 C (us) | at most 5 | 0 | 0 | 0 |
| bq_bias | area (um2), stretch | reported | 26027 | | |
| bq_clkgen | smallest gap step between codes (ns) | at least 0.1 | 0.185 | 0.293 | 0.125 |
| bq_clkgen | non-overlap (ns) | at least 0.5 | 0.847 | 1.334 | 0.615 |
| bq_clkgen | p1 lag (ns) | at least 0.5 | 0.786 | 1.284 | 0.579 |
| bq_clkgen | p2 lag (ns) | at least 0.3 | 0.542 | 0.806 | 0.417 |
| bq_clkgen | phase 1 / phase 2, every code (ns) | at least 26 | 28.20 / 28.24 | 26.56 / 26.65 | 28.90 / 29.06 |
| bq_clkgen | phase 2 at ss_cold with code 11 (ns) | at least 26.5 | | 26.65 | |
| bq_clkgen | area (um2), stretch | reported | 7766 | | |

The settle testbenches read each output 0.5 ns before p2e's falling edge crosses half the
supply. They used to read it on that crossing, where the second integrator's output already moves
at up to 100 mV/ns, which gave 0.0849% at ss_cold in the clean-clone CI run of an earlier commit
that was not kept and 1.012% at the crossing ss_cold_rc_low (doc/failures/settle_int2_rc_low.md).
By hand, the second integrator's fitted 2.49 ns time constant at ss_cold leaves about e^-10 of the
step, 0.005%, after the 24 ns of phase 2 that follow its start delay; the 0.0108% read here is of
that order, with part of the phase spent slewing. The planted faults all
fail as they must in this run: the mis-biased cascode fails ota_saturation, the narrow switch
drawn as wide as the wide one fails split_cubic, and the crossed C1 switches fail lvs.

### Drawing the blocks

HD3 at ss_cold, the corner where it is worst, for the same circuits with all four blocks extracted
and all four as schematics (without wire loads), runs of the hd3 testbench at ss_cold:

| blocks | HD3 (dBc) | run |
|---|---|---|
| all four extracted (Magic, capacitance only, fingers merged in the integrators and the clock generator) | -76.31 | the CI run above |
| all four as schematics | -76.65 | `signoff sim` of a copy of bluquad.toml without layout keys, on commit 7a8a8f1, outside CI |

The drawn filter reads 0.34 dB worse than its schematics, within the plan's 3 dB. Each
integrator's own comparison, one integrator as schematic with the other three blocks extracted, is
in layout/README.md: the drawn first integrator reads 0.64 dB better than its schematic and the
drawn second integrator 1.31 dB worse.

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

`make mc` runs the offset testbench over 100 fixed seeds at tt, outside CI, and records the result
in doc/runs/mc.csv; the offset row's 30 samples in CI are in Results. On commit 8eef75b, with every
block extracted, it gave a sigma of 1.73 mV, with samples from -3.55 to 4.53 mV, in about 75
minutes, two samples at a time (JOBS=2) beside other runs (1.62 mV on commit 4c1da99 with only the first integrator
extracted). By hand,
each 300/0.35 um input device has a threshold sigma of about 0.58 mV (5.9 mV um over the square
root of 105 um2), so the pair alone gives 0.8 mV at OTA1's input and 1.6 mV at the output, which
sees twice OTA1's offset. That is nearly all of the figure.

### Crossed corners

`make crossings` runs each block's shortest testbench and hd3 at the crossings of the
specification's ranges (benches/crossings.toml, and benches/crossings_clkgen.toml for the clock
generator): startup for bq_bias, clocks for bq_clkgen, ota_window for bq_ota at 1.62 and 1.98 V,
loop for the integrators and their common-mode loops, settle and hd3 for the whole filter with
every block extracted. It records the figures in doc/runs/crossings.csv and
doc/runs/crossings_clkgen.csv. Run on commit 8eef75b:

| crossing | process, temperature, supply, resistors and capacitors | startup (us) | phase 2, code 11 (ns) | OTA saturation margin (mV) | loop: worst phase margin, differential / common mode (deg); held level (mV) | settling int1 / int2 (%) | HD3 full scale (dBc) |
|---|---|---|---|---|---|---|---|
| ss_cold_hv | ss, -40 C, 1.98 V, high | 0 | 27.95 | 64.5 | 75.3 / 96.0; 2.9 | 0 / 0.0011 | -90.00 |
| ff_hot_lv | ff, 85 C, 1.62 V, low | 0 | 28.49 | 57.7 | 72.7 / 104.8; 9.2 | 0.0030 / 0.0169 | -77.48 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, low | 0 | 27.43 | 70.1 | 67.7 / 102.5; 5.3 | 0 / 0 | -73.25 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, high | 0 | 28.39 | 88.4 | 75.9 / 96.2; 8.8 | 0 / 0 | -99.02 |

Every clock row is met at every crossing; the tightest are the smallest gap step (0.123 ns at
ff_hot_lv against 0.1), the p2 lag (0.417 ns at ff_hot_rc_high against 0.3), the non-overlap
(0.615 ns against 0.5) and the p1 lag (0.559 ns against 0.5), both at ff_hot_rc_high. Every
settling figure is under 0.02%. An earlier record read the second integrator's settling as 1.012%
at ss_cold_rc_low: the settle testbench then read the output where p2e's falling edge crosses half
the supply, where it already moves at up to 100 mV/ns, so the figure followed the simulator's time
points. The testbenches now read it 0.5 ns before that crossing (doc/failures/settle_int2_rc_low.md).
CI judges the settle row at tt, ss_cold and ff_hot only.

### Power-up

The powerup testbench (benches/powerup.sp) starts the whole filter, every block extracted, from
zero supply. vdda and vddd ramp from 0 V in 1 us with the clock, the gap code and a 0.4 Vppd
187.5 kHz tone already applied, rst_n is held low for 10 us after the ramp, and the 128 samples
from 4 us after the release are fitted with the tone. CI holds its gain to the passband limits at
tt, ss_cold and ff_hot (row powerup_passband). `make powerup` runs it at the four crossings, and
at ss_cold with rst_n released 1, 6 and 8 us after the ramp. Run on commit ffe47d7, outside CI
(doc/runs/powerup.csv):

| case | gain at 187.5 kHz (dB) | output common mode minus vcm (mV) | bias lines within 1% after the ramp (us) | largest bias deviation at the release (%) |
|---|---|---|---|---|
| ss_cold_hv, rst_n held 10 us | -0.041 | -4.7 | 5.85 | 0.05 |
| ff_hot_lv, rst_n held 10 us | -0.057 | -6.3 | 3.69 | 0.25 |
| ss_cold_rc_low, rst_n held 10 us | -0.035 | -8.6 | 5.20 | 0.07 |
| ff_hot_rc_high, rst_n held 10 us | -0.048 | -13.9 | 4.57 | 0.12 |
| ss_cold, rst_n held 1 us | -59.66 | -684.2 | not settled | 272 |
| ss_cold, rst_n held 6 us | -59.10 | -682.5 | not settled | 4.3 |
| ss_cold, rst_n held 8 us | -0.036 | -6.1 | 7.02 | 0.21 |

Released 1 or 6 us after the ramp, the filter latches at ss_cold with both outputs near ground and
stays so to the end of the run. Released after 8 us it works. With rst_n held 10 us the bias lines
come within 1% of their final values 7.0 us after the ramp at ss_cold (CI run in Results), so the
documented 10 us is 3 us more than they take there. Only the 1 us ramp was run. The cause is in
doc/failures/powerup_latch.md.

### HD3 at low supply and cold

With the first integrator drawn and the split switch at 4 and 1.5 um, hd3 read -66.07 dBc at
ss_cold_rc_low, and half full scale gave only 3.6 dB less at ss_cold. Measured capacitor by
capacitor, the third harmonic appears when the wide bottom-plate switch opens: part of its channel
charge leaves through the top-plate gate, whose resistance follows the signal at 1.62 V and
-40 C, and the narrow switch returns it too slowly for the gap. Both devices were halved, to 2 and
0.75 um, after the attempts recorded in doc/failures/hd3_low_supply_cold.md. With every block
extracted, hd3 at full and half scale (full scale from make crossings on 8eef75b and the CI run in
Results, half scale from a copy of the hd3 testbench at 0.412 Vppd, `signoff sim` outside CI on
commit 7a8a8f1):

| corner or crossing | full scale (dBc) | half scale (dBc) |
|---|---|---|
| ss_cold_rc_low | -73.25 | -79.10 |
| ss_cold | -76.31 (the CI run in Results) | -80.23 |
| ff_hot_lv | -77.48 | -93.92 |
| ss_cold_hv | -90.00 | not run |
| ff_hot_rc_high | -99.02 | not run |

Every case run is under the -70 dBc design target. At ss_cold_rc_low half scale still gains only
5.9 dB, so a part of the dead zone remains. Half scale at tt, ff_hot, ss_cold_hv and
ff_hot_rc_high, where full scale reads 16 to 29 dB under the target, was not run.

### Run time

The CI run in Results took 55.4 minutes on 8 cores and 374.4 CPU-minutes (user and system time of
.ci/run), against the plan's 30 minutes and 150 CPU-minutes, so the run time stands in
signoff/pending. Nothing else ran on the machine during it. `make test` runs bluquad.toml in one
job and the four block configurations one after another in a second; the second job ended after
about 37 minutes, and the filter's run set the total. With every block extracted the filter
testbenches run much longer than with the first integrator alone extracted: hd3 took 27.9, 29.2
and 27.6 minutes at tt, ss_cold and ff_hot in this run, against 11.0 at ss_cold in the clean-clone
run of 1c11ccf. The powerup testbench took 7.6 to 9.2 minutes a corner and was among the last to
start. signoff's limit for one deck is 30 minutes unless a testbench sets its own, so the hd3 and
model testbenches of bluquad.toml may take 60 (minutes = 60), as may make compare's hd3.

Minutes each testbench took in that run, summed over its corners and samples, from its run
folders' file times (`tclsh doc/gen/bench_times.tcl build/signoff bluquad bq_int1 bq_int2
bq_clkgen bq_bias` on the clone). signoff starts several simulations at once, so the runs shared
the 8 cores and these are wall minutes while sharing, not CPU time; their sum (436.5) exceeds the
run's CPU time. The model and swfit testbenches, which the project's own commands run, are not in
the table.

| configuration | testbench | runs | minutes |
|---|---|---|---|
| bluquad | hd3 | 3 | 84.6 |
| bluquad | offset | 30 | 57.5 |
| bluquad | noise | 3 | 52.2 |
| bluquad | loop | 3 | 47.8 |
| bluquad | settle | 3 | 37.8 |
| bluquad | tones | 3 | 34.0 |
| bluquad | powerup | 3 | 25.1 |
| bluquad | power | 1 | 1.5 |
| bluquad | startup | 6 | 0.2 |
| bluquad | ota_window | 6 | 0.2 |
| bq_clkgen | clocks | 3 | 34.9 |
| bq_int1 | settle | 3 | 32.6 |
| bq_int2 | settle | 3 | 27.9 |
| bq_bias | startup | 6 | 0.4 |

`make typ` with JOBS=4 on commit 95ecc68, in a fresh worktree after the CI run, outside CI, built
every netlist, layout and extraction and ran its ten testbenches at tt in 16.5 minutes and 85.2
CPU-minutes, printing each one's figures and rows as it ended, with the same tt figures as the CI
run.

The settle fixture spends 3.05 of its 3.6 us before the step. Measured with every block drawn,
the output common modes come within 1.5 mV of their value at 3.6 us at tt and ss_cold, and within
6.1 mV at ff_hot, only at 3.0 us, 2 us after reset ends, because the common-mode loops follow vcm
as it settles, so that time was kept (doc/design_review.rst, P2). At the crossing ss_cold_rc_low
they are still 34 mV under vcm at the step, 20 mV from their settled value (Pins and timing); the
settling figures there are 0% for both integrators (Crossed corners).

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
| model/fit_ramp.tcl | the whole filter with its four blocks extracted (model/ramp.sp), one 400 kHz full-scale cosine cycle after the common modes settle | each OTA's 1/A against its output (summing node against output at the end of phase 2), and what the running filter adds to every table, as a correction at each level and a lag |

Each fitted figure is held against a hand estimate, and the testbench fails outside its band: the
DC gain against gm ro, the time constant against C over beta gm (0.5 to 2 times), the slew rate
against the tail current over the load, the MIM unit against 0.2 pF, and C1's switch charge
against W L Cox (Vgs - Vt) / 2 of the narrow device. The switch, OTA and output fits simulate
schematics, with both integrators' extracted capacitance lumped in the held integrators; the
ramp fit and the transistor hd3 run simulate the four blocks extracted. At tt the whole
testbench takes about 16 CPU-minutes, 9 of them the transistors' hd3 run and 2.4 the ramp.

`make model` runs it at tt, ss_cold and ff_hot and writes doc/runs/model.csv (every fitted
parameter and figure at each corner) and doc/runs/model_response.csv (the model's frequency
response at tt). From the make model run recorded on commit 7a8a8f1 (every block drawn, the split
switch halved):

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| model HD3 (dBc), model | -89.99 | -77.34 | -92.06 |
| transistor HD3 (dBc), four blocks extracted | -91.14 | -77.62 | -90.23 |
| hd3_err_db (dB) | 1.15 | 0.29 | 1.83 |
| in-band SNDR at -1 dBFS (dB), model | 67.9 | 68.7 | 66.6 |
| OTA1 DC gain at zero output, from the ramp (dB) | 70.5 | 70.5 | 68.1 |
| gm ro estimate (dB) | 70.6 | 70.5 | 68.4 |
| time constant int1 / int2 (ns) | 0.69 / 1.69 | 1.57 / 2.49 | 0.48 / 1.21 |
| C over beta gm estimate int1 / int2 (ns) | 1.09 / 1.80 | 1.39 / 2.31 | 0.83 / 1.37 |
| slew rate int1 / int2 (V/ns) | 0.110 / 0.112 | 0.102 / 0.069 | 0.184 / 0.178 |
| start delay int1 / int2 (ns) | 1.65 / 1.56 | 2.10 / 1.84 | 1.28 / 1.38 |
| summing-node capacitance int1 / int2 (pF) | 0.695 / 0.701 | 0.707 / 0.713 | 0.695 / 0.701 |
| C1 switch charge at code 11, fitted / estimate (fC) | 0.84 / 0.59 | 0.62 / 0.51 | 0.81 / 0.67 |
| gap at code 00 / 11 (ns) | 0.88 / 1.49 | 1.22 / 2.18 | 0.67 / 1.09 |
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

The fitted time constants lie between 0.57 and 1.13 times the C over beta gm estimate, so
`make model` completes at all three corners with the check's band at 0.5 to 2. The first
integrator's phase-2 loop overshoots at tt and ff_hot (0.85% of the step at ff_hot), and the fit
used to read the fall into the error's zero crossing as a fast pole (0.37 ns, 0.45 of the
estimate at ff_hot). Its band now ends at five times the overshoot
(doc/failures/ota_fit_time_constant.md).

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

`make compare` (doc/gen/compare.tcl) copies the netlists into build/compare/ and reruns the settle
and hd3 testbenches at tt for both variants (hd3 with reltol=1e-5), with all four blocks extracted.
For the single switch it moves the 2 um device of every split switch in both extracted integrators
from p1w to p1n, beside the 0.75 um device, so that 2.75 um opens on p1n as one switch, and points
each integrator's schematic at bq_swsingle (one 2.75 um nfet_01v8) for the extraction check. On
commit 39c8826, extracted (doc/runs/compare.csv):

| switch | settling int1 / int2 (%) | HD3 (dBc) | output (Vppd) |
|---|---|---|---|
| split, 2.0/0.75 um | 0 / 0 | -92.24 | 0.820 |
| single, 2.75 um | 0 / 0 | -95.64 | 0.820 |

At tt the single switch is 3.4 dB better than the split switch, and settling does not change. With
the 4.0/1.5 um switches and the second integrator as a schematic (commit 3299fc5) the split switch
was 2.0 dB better (-91.88 against -89.86 dBc). Where the third harmonic comes from at tt was not
traced. The comparison runs at tt alone, and the hd3 row is decided at ss_cold, where it was not
run.

`make sweep` runs the switch testbench at tt at every gap code and four split ratios of the drawn
summed width, 2.75 um (model/gap_sweep.tcl, model/gap_sweep.toml, outside CI), writes
doc/runs/gap_sweep.csv and plots it to doc/gap_sweep.png. The narrowest ratio uses 0.42 um, the
narrowest device that can be drawn. The cubic term of C1's differential charge error, in fC/V3,
schematic switches, on commit 8eef75b:

| wide/narrow (um) | code 00 | code 01 | code 10 | code 11 |
|---|---|---|---|---|
| 2.0/0.75, drawn | 1.84 | 1.13 | 1.22 | 1.17 |
| 1.375/1.375 | 1.46 | 1.16 | 1.30 | 1.04 |
| 2.25/0.5 | 1.75 | 1.63 | 1.10 | 1.61 |
| 2.33/0.42 | 1.52 | 1.82 | 1.84 | 1.65 |
| one switch, 2.75 | | | | 2.22 |

The gap runs from 0.88 ns (00) to 1.49 ns (11) for the drawn pair. C1's share of HD3 is about
d3 u^2 / (8 C) with u = 0.2 V a side: about -105 dBc for the drawn pair at code 11 and -99 dBc for
one switch, both well below the filter's figure at tt above, so at tt the bottom-plate switch does
not set HD3. At code 11 the drawn pair's term is about half of the 2.12 fC/V3 that the 4.0/1.5 um
pair gave (commit 4c1da99), while one switch's fell from 8.02 to 2.22 fC/V3, more than its width
did. The project's row split_cubic (at most 3 fC/V3) was set when one switch of the summed width
gave 7 to 8, and one switch of the halved width now meets it too.

The ratios now lie within 1.0 to 1.8 fC/V3 at codes 01 to 11 and change order from code to code, so
the sweep no longer separates them beyond the fit's resolution of about 15%. Shen ("Analysis and
Measurement of Charge Injection in Switched-Capacitor Circuits", chapter 2) found the wide device
best at two to three times the narrow one at 0.6 um with 3 V clocks, in a sampling switch whose
charge depended on the signal. Here the switch is on the bottom plate at vcmi, so what depends on
the signal is how much of the wide device's charge has drained when the narrow one opens. The
longest gap is set by the transfer phase: with code 11, the generator extracted and both
integrators' extracted clock wiring, phase 2 lasts 26.65 ns at ss_cold in the CI run (Results),
against the 26.5 ns that the plan asks for.

## Commands

On a fresh machine two commands do all the set-up and the main work. Both first run
tools/setup.sh, which installs the Debian packages that the project uses (tcl, tcllib, make, g++,
gnuplot-nox) where they are missing and checks the tools that come with the machine.

| command | what it does |
|---|---|
| `make typ` | netlists the schematics, draws and extracts the blocks, and runs the main testbenches at tt side by side (`JOBS`, 4 by default), printing one line of figures as each one ends |
| `make test` | runs the tcltest files and `signoff lock`, then `signoff run signoff/bluquad.toml` in one job beside the four block configurations (bq_int1, bq_int2, bq_bias, bq_clkgen) one after another in a second |
| `make corners` | the testbenches of `make typ` at tt, ss_cold and ff_hot, one at a time |
| `make mc` | the offset testbench over 100 fixed-seed mismatch samples, outside CI, recorded in doc/runs/mc.csv |
| `make crossings` | each block's shortest testbench and hd3 at the four crossed corners of benches/crossings.toml, outside CI, recorded in doc/runs/crossings.csv |
| `make powerup` | the powerup testbench at the four crossed corners, and at ss_cold with rst_n released 1, 6 and 8 us after the supply ramp, outside CI, recorded in doc/runs/powerup.csv |
| `make model` | fits and runs the model at tt, ss_cold and ff_hot, recorded in doc/runs/model.csv and doc/runs/model_response.csv |
| `make compare` | the settle and hd3 testbenches at tt with one switch of the summed width in place of every split switch, recorded in doc/runs/compare.csv and doc/compare.png |
| `make sweep` | the switch testbench at every gap code and four split ratios at tt, recorded in doc/runs/gap_sweep.csv and doc/gap_sweep.png |
| `make datasheet` | writes doc/datasheet.md and its plots from the last `signoff run` and the records in doc/runs/ |
| `make layout` | draws every drawn block in Magic (build/layout/*.gds) |
| `make drc`, `make lvs`, `make pex` | each drawn block's checks through `signoff run signoff/BLOCK.toml --only`; pex also writes build/extracted/ |
| `make wiring` | the drawn integrators' wiring against their budgets, from Magic's extraction (layout/wiring.tcl) |
| `make netlist`, `make model-binary` | write build/xschem/*.spice from the schematics, and build the model in Verilator |

## Tools

The project needs ngspice 45, xschem, Magic, netgen, KLayout, Verilator 5 with a C++ compiler,
tclsh 8.6 with tcllib, gnuplot, GNU make, the sky130A PDK under $PDK_ROOT, and `signoff`, the
sign-off command installed on the project's machines (`signoff help`). `signoff run` prints a
verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is listed in signoff/pending. .ci/run runs tools/setup.sh, which installs the Debian
packages it uses (tcl, tcllib, make, g++, gnuplot-nox) and checks the other tools, then prints
signoff/pending and calls `make test`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics; bq_bias, bq_ota, bq_cmfb and bq_clkgen are typed out by the generators in xschem/gen/ from the device and gate lists there |
| spice/ | switched-capacitor networks, integrators and the filter, hand-written |
| layout/ | the Magic scripts that draw bq_ota, bq_int1, bq_int2, bq_bias and bq_clkgen, their shared drawing procedures (draw.tcl), the finger merge, the wiring and bias-load measurements, the plot script and the notes |
| benches/ | ngspice testbenches and their shared fixtures |
| meas/ | Tcl measurement scripts (DFT, SNDR, settling, start-up, phase margin, noise estimate) |
| model/ | the SystemVerilog model, its Verilator harness, the fits, the model testbench's runner and the gap sweep |
| tools/ | setup.sh, which installs the Debian packages that make and .ci/run use |
| tests/ | tcltest files, run by tests/all.tcl, their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the five sign-off configurations that CI runs (bluquad.toml and the block configurations bq_int1, bq_int2, bq_bias and bq_clkgen), the locked limits and the pending list; the configurations for runs outside CI are benches/crossings.toml, benches/crossings_clkgen.toml, model/gap_sweep.toml and layout/*_magic.toml (Magic's extraction) |
| doc/ | the datasheet and its generator (doc/gen/), the records of runs outside CI (doc/runs/), design review, design failure notes and plots |
