# Output common mode drifts with the first integrator extracted at ss_cold_rc_low

`make crossings` on commit 65d68a7 met every row, but the settle testbench at ss, -40 C, 1.62 V with
low resistors and capacitors read 0.0227% and 0.0633% for the two integrators, against 0.0012% and
0.0032% for the same circuit as schematic. Both outputs' common mode sat about 52 mV below vcm
(19 mV on the schematic). Within each phase it jumped by 30 to 57 mV at the phase change and then
ran down by about 1.2 mV/ns to the next one, where the schematic settled within 10 ns.

## Cause

The drawing puts the OTA's tail and PMOS sources in fingers of 24 um, where the schematic had
10 um, while vbp comes from the bias cell's replica MB10 in two fingers of 9.6 um. The kit's models
scale with finger width, so the mirror from the replica into the output sources and tail no longer
had the ratio of their widths, and the first integrator's common-mode loop, which corrects through
the 0.3 pF of CC against about 3 pF of sink gates on cmc, could not follow within a phase. LVS
compares total width and length, so it passes either way.

Each case below is the settle testbench's first 3.05 us at ss_cold_rc_low with the first integrator
as a netlist of its own (int1's output common mode against vcm in mV, 5 ns into a phase 2 and at
its end).

| first integrator | 5 ns in | end |
|---|---|---|
| extracted, as drawn | 24.9 | -16.5 |
| schematic | -17.8 | -25.2 |
| extracted, every wiring capacitor removed | 54.0 | 4.1 |
| extracted without wiring, the schematic's finger counts | -17.9 | -25.4 |
| the same, MPSP and MPSN in 25 fingers as drawn | -21.3 | -41.2 |
| the same, MPCP and MPCN in 48 fingers as drawn | -17.9 | -25.4 |
| the same, MT in 60 fingers as drawn | -21.6 | -44.6 |
| extracted, as drawn, with MB10 one finger of 24 um fed 12.5 uA | 1.2 | 1.9 |

## Fix

MB10 is one finger of 24 um, the output sources' and tail's own finger, and the OTA schematic's
finger counts now follow the drawing, so the schematic and the extraction simulate the same
devices. With MB9 feeding the replica 12.5 uA, which keeps the drawn currents, cmc had to sit 2 to
29 mV above vbn to balance the sinks (ota_window's cmc_err_mv over the four crossings at both supply
ends), and the second integrator's settling at ff, 85 C, 1.62 V rose to 0.0349%. MB9 at 4.8 um
(12 uA, sources 0.30 mA, tail 0.72 mA) centres that balance: cmc_err_mv runs from -8.1 to 13.4 mV
over every corner, crossing and supply end, and ota_window keeps at least 59 mV.

The settle testbench on commit bbfbcd0, first integrator extracted:

| case | output common mode int1 / int2 (mV) | settling int1 / int2 (%) |
|---|---|---|
| tt | -2.0 / -2.9 | 0.0006 / 0 |
| ss_cold | -11.4 / -11.0 | 0 / 0.0032 |
| ff_hot | 2.1 / -1.6 | 0.0006 / 0.0021 |
| ss_cold_rc_low | -32.9 / -35.0 | 0.0018 / 0.0097 |
| ff_hot_lv | 5.0 / 5.7 | 0.0042 / 0.0190 |

At ss_cold_rc_low the common mode is still approaching its final value when the testbench reads it,
3.1 us from the start and 2.1 us after reset: a 9 us run gives -34 mV at 3 us and -11 to -13 mV
from 4 us on, with cmc 8.4 mV below vbn.
