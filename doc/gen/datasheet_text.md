# Bluquad datasheet

{{generated}}

Bluquad is a fully differential switched-capacitor biquad for SKY130 (sky130A, 1.8 V devices). It
is a second-order Butterworth low-pass with a 1 MHz corner, clocked at 16 MHz, and is placed between
the mixer and the ADC in one I or Q baseband channel of a low-IF receiver. Full scale is 0.8 V
peak-to-peak differential, and the passband gain is unity. Every bottom-plate sampling switch is a
split switch, a wide and a narrow NMOS in parallel. The wide one opens first, so that its channel
charge drains through the narrow one, which alone injects the residual error a gap later.

The filter is built from four drawn blocks (two integrators, the bias and the clock generator),
each drawn by its own Magic script. Only the filter's top-level wiring is still an estimate.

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

Both integrators sample in phase 1 (clk high) and transfer in phase 2 (clk low). Each contains its
switched-capacitor network, one folded-cascode OTA (bq_ota) and a switched-capacitor common-mode
loop (bq_cmfb). Every capacitor is built from one 0.2 pF cap_mim_m3_1 unit, so every ratio is a
count of units.

| capacitor | units | value (pF) | role |
|---|---|---|---|
| CA | 24 | 4.8 | first integrator |
| C1 | 5 | 1.0 | samples the input |
| C4 | 5 | 1.0 | samples the output into the first integrator |
| CB | 18 | 3.6 | second integrator |
| C3 | 10 | 2.0 | samples the first integrator's output |
| C6 | 10 | 2.0 | damping, samples the output |

The ideal response is -0.03 dB at 187.5 kHz and -3.23 dB at 1 MHz relative to it. The OTA inputs
sit at vcmi (0.05 vdda) and the outputs at vcm (0.47 vdda). Each OTA carries 0.5 pF across its
outputs, which lowers the broadband noise that the switched capacitors sample. Its PMOS current
sources and cascodes run at a low current density, and their gate biases follow the sources'
saturation voltage, so every output device stays saturated over vcm +/- 0.25 V at 1.62 V and at
1.98 V at every corner (row ota_saturation).

## Pins

| pin | direction | function |
|---|---|---|
| vdda, vddd | supply | 1.62 V to 1.98 V, analog and clock supplies, same voltage |
| vss | supply | ground |
| inp, inn | in | differential input, common mode 0.9 V +/- 0.1 V |
| outp, outn | out | differential output, common mode vcm (0.47 vdda) |
| clk | in | 16 MHz, 50% duty, high is phase 1 |
| rst_n | in | low resets both integrators, released at the next clk rising edge; after power-up it must be held low until at least 10 us after vdda and vddd are within range |
| gap1, gap0 | in | static gap code for the narrow switch, 00 shortest, 11 longest |

## Clock phases and timing

bq_clkgen makes every phase from clk. p1n comes from a current-starved inverter biased by vbclk,
and the gap code switches load capacitors onto its starved node. p1w comes from a plain copy of
that stage, so only p1n moves with the code.

| phase | drives | order at the end of its phase |
|---|---|---|
| p1w | wide bottom-plate devices | falls first |
| p1n | narrow bottom-plate devices | falls a gap later, set by gap1 gap0 |
| p1, p1b | top-plate transmission gates | fall at least 0.5 ns after p1n |
| p2e | virtual-ground switches | falls first |
| p2, p2b | top-plate and shorting transmission gates | fall at least 0.3 ns after p2e |

The gap runs from {{model_value clk_g00_gap_ns tt}} ns (code 00) to {{model_value clk_g11_gap_ns tt}} ns
(code 11) at tt, {{model_value clk_g00_gap_ns ss_cold}} ns to {{model_value clk_g11_gap_ns ss_cold}} ns
at ss_cold and {{model_value clk_g00_gap_ns ff_hot}} ns to {{model_value clk_g11_gap_ns ff_hot}} ns at
ff_hot, as read by the model run. Every filter testbench runs at code 11, the shortest transfer
phase. The clock generator's own configuration (Block configurations) gives the smallest gap step
({{value clk_gap_order ff_hot}} ns at ff_hot), the non-overlap ({{value clk_nonoverlap ff_hot}} ns
at ff_hot) and the shortest phase 2 ({{value clk_phase2 ss_cold}} ns at ss_cold).

The output is valid during phase 1 and is read at its end. An ADC sampler may connect no earlier
than 1 ns after the clk rising edge and must open by the clk falling edge. At ss_cold, p2e falls
1.24 ns after the clk rising edge (the clocks testbench), and p2 and p2b later still, so at slow
corners the sampler connects before the second integrator's phase-2 switches have opened. Every
filter testbench drives its sampler at exactly those limits, so the figures here include that.

The OTAs' bias lines settle several microseconds after the bias current, so rst_n must be held low
for at least 10 us after power-up. Released earlier, or never asserted, the filter can latch at slow
corners and -40 C with both outputs near ground, and only another reset recovers it (Power-up).

While rst is high, both OTA inputs are tied to vcmi, both outputs to vcm and the common-mode
control nodes to vbn, with the clocks running. rst falls at the start of a phase 1. vcm sits low
while rst is high, and after rst falls, with the bias settled, the output common mode takes about
3 us to come within a few mV of its settled value at ss_cold: 2 us after reset it is still 34 mV
under vcm at 1.62 V and -40 C with low resistors and capacitors, against 14 mV once settled (a copy
of the settle testbench with every block extracted, run outside CI on commit 7a8a8f1). The
differential output is settled by then.

## Split bottom-plate switch

Each bottom-plate switch (bq_swsplit) is a 2 um and a 0.75 um nfet_01v8 at the minimum length, on
p1w and p1n, a split ratio of 2.7. The pair was halved from 4 and 1.5 um with the ratio kept,
because at 1.62 V and -40 C part of the wide device's channel charge leaves through the top-plate
gate, whose resistance follows the signal. Shen ("Analysis and Measurement of Charge Injection in
Switched-Capacitor Circuits", chapter 2) found the wide device best at two to three times the
narrow one at 0.6 um with 3 V clocks: the fastest settling at twice and the least error at
400 kHz at three times, in a sampling switch whose injected charge depended on the signal. Here
the switch sits on the bottom plate, which is held at vcmi, so the narrow device's own channel
charge hardly depends on the signal. What does is the part of the wide device's charge that is
still on the plate when the narrow device opens, because it drains through the narrow device and
the top-plate gate in series during the gap. The sweep below, at 1.8 V and 150 nm, shows that at the drawn sum of 2.75 um every split
ratio gives a cubic term within 1.0 to 1.8 fC/V3 at codes 01 to 11, in an order that changes from
code to code, so the ratios are not separated beyond the fit's resolution of about 15%.

p1n comes from a current-starved stage biased by vbclk, and the gap code switches load capacitors
onto its starved node, so the gap grows from tt to ss_cold with the devices' speed. Code 11 is the
longest gap, and it is limited by the transfer phase: at ss_cold phase 2 lasts
{{value clk_phase2_cold ss_cold}} ns at code 11, against the 26 ns that the settling rows need.

The sweep below gives the sampling charge error q of the C1 side against u, the side's input
deviation from its common mode, for each split ratio and gap code at tt, and the cubic term of the
differential charge error, qp(u) - qn(-u). The cubic term sets the switch's share of HD3, and the
common part of q only moves the summing nodes' common mode.

{{gap_table}}

{{notes doc/runs/gap_sweep.csv}}

The smallest cubic term in the sweep is that of {{gap_best}}. The chosen split, 2.0/0.75 at code 11,
gives {{gap_cubic 2.0/0.75 11}} fC/V3 against {{gap_cubic single 11}} fC/V3 for one switch of the
summed width (2.75 um). The narrowest device in the sweep, 0.42 um, is the narrowest that can be drawn.

{{image doc/gap_sweep.png injected charge against input deviation for each split ratio and gap code}}

### Single switch of the summed width

`make compare` reruns the settle and hd3 testbenches at tt with one switch of the summed width,
2.75 um on p1n, in place of every bq_swsplit. In both extracted integrators the 2 um device's gate
is moved from p1w to p1n, beside the 0.75 um device.

{{compare_table}}

{{notes doc/runs/compare.csv}}

HD3 with the single switch minus HD3 with the split switch is {{compare_delta hd3_dbc}} dB. Where the
third harmonic comes from on the present circuit was not traced. By the switch testbench alone,
C1's cubic term would give about -105 dBc with the split switch and about -99 dBc with one switch,
both below the filter's figure, so at tt the bottom-plate switch does not set HD3. The comparison
runs at tt alone, and the hd3 row is decided at ss_cold, where it was not run.

{{image doc/compare.png settling error, HD3 and output level for the split and the single switch}}

## Performance

The table gives every row of {{run bluquad}}, at each corner. tt is 1.8 V and 27 C, ss_cold
1.62 V and -40 C with high resistors and capacitors, ff_hot 1.98 V and 85 C with low ones. The
view column says what the testbench simulates. "Four blocks extracted" is both integrators and
the clock generator extracted from their layouts with each transistor's fingers merged, and the
bias as Magic extracts it. The loop and noise testbenches hold each phase with the clock stopped
and build both integrators from schematics, with each integrator's extracted capacitance added as
lumped capacitors. Where a row holds two figures at one corner, they are the two phases
(common-mode loop) or the two temperature ends (start-up), in that order.

{{rows}}

The settle testbenches read each output 0.5 ns before p2e's falling edge crosses half the supply,
before the edge begins to move charge, in the normal and the stretched run alike. The settling
figures are resolved to about 0.001% of the step, and 0 means below that.

The start-up row's 0 us is the time for the bias current and the clock reference's current, not
for the OTAs' bias lines, which set the reset that rst_n needs after power-up (Clock phases and
timing).

### Power-up

The powerup testbench starts the whole filter, every block extracted, from zero supply. vdda and
vddd ramp from 0 V in 1 us with the clock, the gap code and a 0.4 Vppd 187.5 kHz tone already
applied, rst_n is held low for 10 us after the ramp, and the 128 samples from 4 us after the
release are fitted with the tone. Its gain is held to the passband limits at every corner (the
row on the gain after power-up above). `make powerup` runs it at the four crossings of the
specification's ranges, and at ss_cold with rst_n released 1, 6 and 8 us after the ramp. Where the
bias lines had not settled by the release, their settling time reads the whole hold.

{{powerup_table}}

{{notes doc/runs/powerup.csv}}

Released 1 or 6 us after the ramp, the filter latches at ss_cold with both outputs near ground and
stays so to the end of the run. Released after 8 us it works, and the bias lines come within 1% of
their final values 7.0 us after the ramp there, so the documented 10 us is 3 us more than they
take. Only the 1 us ramp was run.

## Block configurations

Every drawn block has a configuration of its own, signoff/BLOCK.toml, with its rows on that block
and its area. `make test` runs them one after another beside the filter's configuration.

| configuration | testbench | rows |
|---|---|---|
| bq_int1 | settle, with only the first integrator's transfer phase stretched | settling error, area |
| bq_int2 | settle, with only the second integrator's transfer phase stretched | settling error, area |
| bq_bias | startup | start-up, area |
| bq_clkgen | clocks, one generator for each gap code, each with its own bias cell | every clock row, area |

The filter's configuration keeps its own start-up row beside that of bq_bias.

### First integrator

The figures come from {{run bq_int1}}.

{{block_rows bq_int1}}

### Second integrator

The figures come from {{run bq_int2}}.

{{block_rows bq_int2}}

### Bias

The figures come from {{run bq_bias}}.

{{block_rows bq_bias}}

### Clock generator

The figures come from {{run bq_clkgen}}. clk_phase2 holds every gap code at every corner, and
clk_phase2_cold holds code 11 at ss_cold, where phase 2 is shortest, with margin over the
settling rows' 26 ns.

{{block_rows bq_clkgen}}

## Model

The behavioural model (model/bq_model.sv, run in Verilator) takes one step a phase. In phase 1
each capacitor samples its input with its error, each a table on 17 levels of the voltage it
samples, interpolated between them: C1's charge from the switch testbench, and C3, C4 and C6 from
the two integrators held in phase 2 and taken through a whole phase 1 with the output sampler
and the real clock edges. Each table then takes what the running filter adds to it, read in a
slow full-scale cycle of the whole filter with its four blocks extracted, with a lag in the
slope of what is sampled. In phase 2 each integrator's charge balance is solved with the OTA's gain
curve, read from the same cycle, and its summing-node capacitance, and the output settles with a
start delay, slewing and a time constant. The output is read at the end of phase 1 through a table
of its own. Noise is seeded white kT/C of every sampling capacitor at the end of both phases,
scaled by the noise estimate's total over its kT/C part at tt. The parameters are fitted at each
corner on transistors. The figures below come from the model, except transistor_hd3_dbc, the
transistors' own hd3 run (four blocks extracted) that the model is held to.

Each fitted time constant lies within the model testbench's check of 0.5 to 2 times its load over
beta gm, so `make model` completes at tt, ss_cold and ff_hot. The OTA fit reads the time constant
from the step's error down to five times its overshoot, since the first integrator's phase-2 step
overshoots at tt and ff_hot and the fall into the error's zero crossing had read as a fast pole
(doc/failures/ota_fit_time_constant.md).

{{model_table}}

{{notes doc/runs/model.csv}}

{{response}}

{{notes doc/runs/model_response.csv}}

## Distortion

The hd3 testbench drives a 187.5 kHz tone at 0.824 Vppd and takes 256 output samples after a 4 us
settle, 0.2 ns before each clk falling edge, while the output is held. The spectrum below is that
of the worst corner, {{value hd3 ss_cold}} dBc at ss_cold.

{{spectrum}}

The hd3 testbench runs with reltol=1e-4. At the default tolerance the tt figure fell from -98.5
to -90.9 dBc as the maximum step went from 1 to 0.0625 ns. With reltol=1e-4 it reads -90.6 dBc at
0.5 ns and -90.7 dBc at 0.25 ns, ff_hot -85.0 and -84.9 dBc, and ss_cold -63.3 dBc at 0.5 ns
(signoff sim runs outside CI, commits adc0625 and before, on the circuit before the first
integrator was redrawn). On that circuit the third harmonic at tt was made by the output sampler
opening with the clk falling edge: without the sampler the tt figure was -101.5 dBc, and with the
sampler opening 3 ns earlier -102.2 dBc.

## Noise

The noise figure is an estimate, because ngspice has no periodic noise analysis. It is made from
.noise in each held phase across each sampling capacitor at the end of its sampling phase, and
across each integrator's switched capacitors at the end of its transfer phase, each taken as one
white sample a period and shaped by the filter. The estimate is {{value noise tt}} uV rms at tt,
{{value noise ss_cold}} at ss_cold and {{value noise ff_hot}} at ff_hot from 10 kHz to 1 MHz,
which gives a dynamic range of {{value dynamic_range ff_hot}} dB at ff_hot.

## Area and power

The filter draws {{value power tt}} mW at tt with the clock running and the full-scale tone
applied. Each block's area is the bounding box of its layout.

| block | area (um2) |
|---|---|
| bq_int1 | {{area bq_int1}} |
| bq_int2 | {{area bq_int2}} |
| bq_bias | {{area bq_bias}} |
| bq_clkgen | {{area bq_clkgen}} |

{{image doc/bq_int1_layout.png layout of the first integrator}}

{{image doc/bq_int2_layout.png layout of the second integrator}}

{{image doc/bq_bias_layout.png layout of the bias}}

{{image doc/bq_clkgen_layout.png layout of the clock generator}}

## Mismatch

`make mc` runs the offset testbench over 100 fixed mismatch seeds at tt, outside CI. The output
offset sigma is {{mismatch}}.

{{notes doc/runs/mc.csv}}

## Crossed corners

`make crossings` runs each block's shortest testbench, outside CI, where the ranges of process,
temperature, supply and passives cross.

{{crossings}}

{{notes doc/runs/crossings.csv}}
