# Common-mode output not held by a 1 Gohm path on cmc

With cmc held at its clocked level through 1 Gohm, the held outputs of both integrators settled
near 0.33 V instead of the clocked copy's 0.885 V, and an OTA device left saturation. cmc itself
was only 1.4 mV from its level.

With the clock stopped the common-mode loop is open at DC (cmc sees only capacitors), so the
output common mode follows cmc with a gain of about 400. The 1 Gohm path leaves cmc where gmin and
switch leakage put it, and 1.4 mV is about 1.4 pA in that path.

The loop and noise benches now bisect each cmc hold level, within 20 mV of its clocked level,
until the output common mode meets the clocked copy's (16 operating points, about 14 s at tt). The
hold-deviation check still applies to cmc. A secant search was tried first and did not converge,
because the output saturates a few millivolts either side of the right level.
