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
than 1 ns after the clk rising edge (the second integrator's switches are open 0.56 ns after it at
ss_cold, the worst corner) and must open by the clk falling edge. Every filter testbench drives its
1 pF sampler at exactly those limits.

## Results

RESULTS_TABLE

## Commands

| command | what it does |
|---|---|
| `make typ` | netlists the schematics and runs every testbench at the typical corner |
| `make test` | runs the tcltest files, `signoff lock` and `signoff run signoff/bluquad.toml` |
| `make corners` | every testbench at tt, ss_cold and ff_hot |
| `make mc` | the offset testbench over 30 fixed-seed mismatch samples |
| `make netlist` | writes build/xschem/*.spice from the schematics |

`make layout`, `drc`, `lvs`, `pex`, `compare`, `model` and `datasheet` are not built yet and fail
with a message. signoff/pending lists them.

## Tools

The project needs ngspice 45, xschem, tclsh 8.6 with tcllib, GNU make, the sky130A PDK under
$PDK_ROOT, and `signoff`, the sign-off command installed on the project's machines (`signoff help`).
`signoff run` prints a verdict as its last line, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in signoff/pending. .ci/run installs the Debian
packages it uses, checks the other tools, prints signoff/pending and calls `make test`.

## Files

| folder | contents |
|---|---|
| xschem/ | leaf schematics; bq_bias, bq_ota, bq_cmfb and bq_clkgen are typed out by the generators in xschem/gen/ from the device and gate lists there |
| spice/ | switched-capacitor networks, integrators and the filter, hand-written |
| benches/ | ngspice testbenches and their shared fixtures |
| meas/ | Tcl measurement scripts (DFT, settling, start-up, phase margin, noise estimate) |
| tests/ | tcltest files, run by tests/all.tcl, and their inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failure notes |
