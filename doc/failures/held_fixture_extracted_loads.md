# Extracted loads in the held fixture

The loop and noise testbenches build int1 from schematics, so the drawn integrator's extracted
capacitance is added to the nets the fixture reaches. The first version put each net's whole
extracted total to ground: 420 and 446 fF on the summing nodes and 703 and 701 fF on the outputs.
About 235 fF of each summing node's total lies between it and the opposite output, across CA
(mostly the 9.5 fF that Magic extracts between the plates of each of the 24 units). To ground it
loaded the OTA output, which lowers the sampled noise, so the estimate read 99.8, 78.2 and 116.0 uV
at tt, ss_cold and ff_hot.

With that part across CA and the rest to ground, the estimate is 101.6, 79.1 and 118.4 uV. Putting
the 41 fF extracted between the two outputs across them as well made the loop testbench's clocked
transient stop at tt (timestep too small at 0.669 us, on int2's common-mode probe), while noise,
with the same fixture, ran. That 41 fF now goes to ground, half on each output, and both testbenches
run at every corner.
