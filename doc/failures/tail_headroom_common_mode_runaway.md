# Common mode runs away at ss_cold through the OTA tail

Once the feedback plates were tied to vcm in phase 2, tt settled with the output common mode 6 mV
from vcm, but ss_cold got worse: output common mode 219 mV below vcm, cmc 177 mV below vbn, the
1 MHz and 187.5 kHz tones gone (passband -50 dB) and a 1.8% settling error.

With the plates referenced to vcm, the summing nodes settle at vcmi plus (vcm minus the output
common mode). A small output common-mode error therefore raises the summing nodes, which sit on
the PMOS input pair's gates. At ss_cold the tail had only 0.27 V across it at vcmi, so a rise of a
few tens of millivolts pushed it toward triode, the sinks then needed less gate drive, cmc fell and
the output common mode fell further. Where the tail is saturated this loop gain is well below one,
at ss_cold it was above one.

The input pair went from 100/0.5 um to 200/0.35 um (70 um2, 91 mV less source-to-gate voltage at
ss_cold) and vcmi from 0.074 to 0.05 vdda. The tail now has 0.39 V at ss_cold. The settle
testbench then gave an output common mode within 24 mV of vcm and cmc within 1 mV of vbn at ss_cold.
