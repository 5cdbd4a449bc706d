# Filter latched after an early release from reset at power-up

## Symptom

Every filter testbench starts from an operating point with the supplies already up, so the bias
lines are settled before rst_n rises. Started from zero supply instead, with both supplies ramped
in 1 us, the clock running from the start and rst_n released 1 us after the ramp, the whole filter
with every block extracted stayed latched at ss_cold with both outputs near ground: the 187.5 kHz
gain read -59.7 dB against the ideal -0.03 dB, and the output common mode sat 684 mV under vcm to
the end of the run. The startup testbench had passed at 0 us throughout, because it judges only
the beta multiplier's and the clock reference's currents, which are up at once.

## Cause

The OTAs' bias lines follow the bias current slowly. vbp, the gate line of both OTAs' PMOS
sources, carries about 55 pF of gate and wiring capacitance once those gates are on, and MB9 pulls
it down with about 8 uA at ss_cold (the beta multiplier's 6.9 uA times MB9's 1.2), so by hand it
slews at about 0.15 V/us as it nears its final 0.35 V. The powerup testbench reads 0.4 V/us from
2 to 3 us, while the gates are still off and carry less capacitance, and 0.14 V/us from 4 to 5 us.
With the clock running the four lines come within 1% of their final values 7.0 us after the ramp
at ss_cold: vbp at 5.3 us and vbnc, which overshoots, last.
Runs outside the project, made before the powerup testbench existed and not repeated with it,
traced what follows an early release. While rst is high the reset switches hold the outputs near
vcm, but with little PMOS current both integrators' outputs fall to ground within 1 us of the
release. Each summing node's common mode then settles near vcmi + vcm minus the output common mode,
0.65 to 0.76 V at ss_cold, which puts each OTA's tail at vdda and turns the pfet input pair off.
With the pair off, the folding sinks on vbn take more than the PMOS sources give, and the outputs
stay at ground whatever cmc does. The state is stable, and only a reset held past the bias lines'
settling breaks it.

## Fix

No circuit change. rst_n must be held low for at least 10 us after vdda and vddd are within range,
which the pin table and Pins and timing in the README and the datasheet now state. The powerup
testbench (benches/powerup.sp, row powerup_passband at every corner) holds the filter to the
passband limits after that reset, and make powerup records the four crossings with it, and the
early releases at ss_cold. In that record a release 1 us and 6 us after the ramp latches at
ss_cold, and 8 us works (doc/runs/powerup.csv).
