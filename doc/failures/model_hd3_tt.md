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
   place of the switch testbench's figures for them. The switch testbench's stiff source gives C6
   a cubic error of +3.8e-4 V/V3 with the kick added, the held integrators -4.35e-4: when the
   OTA output moves while the bottom-plate switches open, the charge they leave differs. The model
   then reads -95.0 dBc near -9 degrees, the transistors' sign, and hd3_err_db is 4.4 dB (figures
   from the model run on the parameters of build/signoff/model_a1 and build/signoff/outfit3). After the bias's start-up fix and the switch fit's
   supply ramp, `make model` on commit e8f7e55 reads -94.3 against -90.6 dBc at tt, 3.7 dB, and
   -88.0 against -85.0 dBc at ff_hot, 3.0 dB (doc/runs/model.csv). This is the model kept.

## What is left

The remaining gap is about the OTA gain curve's share. Without the sampler both the model and the
transistors are near -100 dBc, but the model's harmonic sits at 173 degrees (the OTA's compression)
and the transistors' at 82 degrees (the switches). Taking the curvature of 1/A out of the model
gives -99.2 dBc at 54 degrees without the sampler and -89.6 dBc at 8 degrees with it, within 2.3
and 1.0 dB of the transistors. That was a diagnosis only; the model keeps the fitted gain curve,
because nothing yet shows why the transistors would not see it. The gain curve is fitted with the
clock stopped, the summing nodes servoed and each cmc held at a computed level, which may not be
the state of the running filter. The row stays in signoff/pending with its best figure.
