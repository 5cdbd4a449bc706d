# Model HD3 at tt against the transistors

The model bench compares the model's HD3 with a transistor run of the hd3 stimulus at tt (first
integrator extracted). The transistor figure is converged: -90.61 dBc at 0.5 ns with reltol=1e-4,
-90.73 and -90.72 dBc at 0.5 and 0.25 ns with reltol=1e-5, and -90.67 and -90.94 dBc at 0.125 and
0.0625 ns with the default tolerance. The hd3 testbench now sets reltol=1e-4 for this reason; at
the default tolerance it read -95.7 dBc at 0.5 ns, a numerical floor.

Where the distortion comes from was found on transistors at tt, each a full hd3 run:

| change to the hd3 testbench | HD3 (dBc) |
|---|---|
| none (int1 extracted) | -90.6 |
| int1 as schematic | -94.4 |
| no output sampler | -101.5 |
| output sampler reset to vcm in place of 0.9 V | -90.9 |
| output sampler opening 3 ns before the clk falling edge | -102.2 |

So at tt the third harmonic is made by the output sampler opening with the clk falling edge, about
2.3 ns before p1n falls. It kicks the second integrator's output, and the part that the OTA has not
yet recovered is held on C4 and C6. The phase of bin 9 against the cube of bin 3 shows the
transistors' harmonic near 8 degrees, an expansion of the output.

## Attempts

1. The capacitors' charge error from the switch testbench (model/fit_switch.tcl), whose sources for
   C4, C3 and C6 are 100 ohm with 1 pF, plus the OTA gain curve and settling. The model read
   -96.6 dBc near 158 degrees, hd3_err_db 6.0 dB (build/signoff/model_a1).
2. The same, plus the output's disturbance at the p1n falling edge, from the held integrators
   (model/ota_held.sp) taken through the clk falling edge with the output sampler. The model read
   -91.8 dBc, 1.2 dB from the transistors, but near 155 degrees, the opposite sign, so the agreement
   was not the same mechanism. Taken through a whole phase 1 (the sampler connecting from its
   reset level, then opening), -93.7 dBc, 3.1 dB, again near 158 degrees.
3. C3, C4 and C6 read across their plates as p1n falls in that whole-phase-1 held testbench, in
   place of the switch testbench's figures for them. The model then read -95.0 dBc near -9 degrees,
   the transistors' sign, and hd3_err_db was 4.4 dB. `make model` on commit e8f7e55 read -94.3
   against -90.6 dBc at tt (3.65 dB), -77.0 against -63.3 dBc at ss_cold (13.7 dB) and -88.0
   against -85.0 dBc at ff_hot (3.0 dB).
4. The gain curves and what the drawn integrator does to each capacitor's error, taken from the
   running filter; every error a table on the levels of its block fit. This is the model kept:
   the model bench on commit 1a0e43a reads -90.14 against -90.62 dBc at tt (0.47 dB, harmonic at
   24 against 8 degrees), -60.25 against -63.27 dBc at ss_cold (3.02 dB, 136 against 140 degrees)
   and -86.05 against -84.96 dBc at ff_hot (1.10 dB, -156 against -154 degrees)
   (doc/runs/model.csv).

## The fourth attempt

model/ramp.sp runs the filter as the hd3 testbench does, first integrator extracted, with
+0.48 V differential at the input until the common modes have settled from reset and then one
400 kHz cosine cycle, so that every level is passed rising and falling. model/fit_ramp.tcl reads
each period at the end of phase 2 (each summing node against its output), where p1n falls (what
C1, C3, C4 and C6 hold) and 0.2 ns before the clk falling edge (the output as the testbench reads
it). It costs about 2.4 CPU-minutes at tt and the output fit's 17 levels another 0.5; the DC
sweep of the held OTA fit is gone.

The gain curve from the running filter is the held sweep's. At tt 1/A at zero output is 2.547e-4
(71.9 dB) for the first integrator, against 2.557e-4 from the sweep (e8f7e55) and 71.9 dB from
gm ro at the held operating point. In the transistors' own hd3 run (a copy of the testbench with
the plates and summing nodes saved, on the circuit of 96a4b99 at tt) the summing nodes' third
harmonic at the end of phase 2 is 1.82 and 1.76 uV within 3 degrees of the output's cube, where
the fitted curves give 1.85 uV at 0 degrees. So the transistors do show the OTA's compression, and the agreement of attempt 3 without
it was a cancellation.

What the capacitors hold in the running filter is not what the block fits give. Along the
transistors' own hd3 trajectory at tt, the third harmonic of each error read across the plates
against the tables predicting it:

| capacitor | running filter (uV, deg) | held integrators alone | with the ramp's correction |
|---|---|---|---|
| C3 | 3.23 at -142 | 2.72 at -145 | 2.80 at -139 |
| C4 | 1.47 at -168 | 5.18 at 13 | 1.71 at -167 |
| C6 | 6.12 at -168 | 8.00 at -167 | 5.95 at -168 |

C4 lies in the drawn integrator, whose clock lines couple to its plates, and the held integrators
lump only the summing-node, output and cmc capacitance of the extraction, so they get C4's cubic
error with the wrong sign. The ramp also finds an offset of 1.41 fC in C1's pair, which matches
the extraction's p1n wiring to the two bottom plates (2.47 against 1.63 fF, 1.5 fC at 1.8 V), and
a cubic term in C1's table of 0.77 fC/V3 of the differential signal, against 0.27 from the switch
testbench.

The testbench reads the output while it is held at the end of phase 1, and there its cubic term
is 1.1e-4 V/V3 lower than that of the level it took in phase 2 (1.06e-4 in the hd3 run), most
likely what the OTA has not yet recovered of the output sampler's connection 1 ns into phase 1.
The third harmonic of the transistors' output is -89.4 dBc at the end of phase 2 and -90.6 dBc as
read, so the model's output is now read through a table of its own.

Each table (C1's from the switch testbench, C3, C4, C6 and the output's from the held integrators,
17 levels each) gets what the ramp adds to it: a correction at each level, interpolated as the
model interpolates, plus a lag in the slope of what is sampled (C1 tracks the input, the others
take an output that stepped in the phase 2 before). The model applies the lag as well. With the
tables alone and the gain curve from the ramp (uncommitted, on 96a4b99) the model read -93.4 dBc
at -9 degrees, 2.8 dB.

Two versions of the ramp fit failed on the way. A cubic correction in place of the table could
not follow the errors at ss_cold, where the top-plate gates' dead zone leaves a dip of 0.6 mV in
C4's error near 0.13 V (misfits of 146 uV on C1 and 215 uV on C4); the table follows it to 14 uV.
And at ff_hot the output common modes still moved by about 10 mV in the first periods of the
cycle, which left 3 uV of hysteresis in the summing node; the readings now start three periods in,
and the gain fit's lag follows the output level.

With the OTA's PMOS output devices at half the current density (a copy of the project with that
change, the first integrator as its schematic because its layout still holds the old devices) the
fits run at all three corners, and at tt the model reads -91.99 against -92.84 dBc (0.85 dB,
0 against 2 degrees).

## What is left

At tt the harmonic's magnitude agrees within 0.5 dB but its phase is 16 degrees off, about 3.5 uV
across the 12.8 uV harmonic. Without C1's lag term the model reads -90.62 dBc at 16 degrees, so
about 8 degrees come from it. The ramp finds that lag with a slope twice that of the 187.5 kHz
tone, and a lag that grows with the square of the slope would be overstated. C1's error is not
read in the transistors' hd3 run, so its table is not checked against the running filter the way
C3, C4 and C6 are. At ss_cold the model is 3.0 dB above the transistors with the phase within 4
degrees, from 13.7 dB. The ramp's dynamic terms at 400 kHz fold into its static correction
wherever they depend on the square of the slope, which a single cycle cannot tell apart from the
level.
