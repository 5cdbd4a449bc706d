# OTA output window at fast, hot and 1.62 V

The crossings run put the ota_window testbench at ff, 85 C and 1.62 V with low resistors and
capacitors (corner ff_hot_lv of benches/crossings.toml). The OTA's output devices leave saturation
before the outputs reach vcm +/- 0.25 V: sat_margin_mv reads -119 mV and the gain falls to 45.9 dB at
the window's edge (65.6 dB at its centre). The settle testbench there gives 0.031% for the first
integrator and 0.262% for the second, against 0.1% (`make crossings` with the wider OTA and the
extracted first integrator; the first OTA gave 0.064% and 0.219%). At the other three crossings and at the three
sign-off corners every device keeps at least 39 mV.

## Cause

At 1.62 V vcm is 0.77 V, so the high output (1.02 V) leaves 0.60 V for the PMOS current source and
cascode. At ff_hot_lv the beta multiplier's current is 14.0 uA against about 10 uA at tt (its current
goes as 1/R squared and the resistors are low), the OTA draws 1.23 mA against 0.91 mA, and at 85 C
the two devices' saturation voltages add up to about 0.57 V. The cascode bias is a strongly inverted
lvt diode (1.3/1.2 um at 10 uA), whose overdrive follows the bias current and temperature much more
than the moderately inverted cascode's, so the cascode source node sits lowest exactly where the
source device needs the least.

## Experiments

Each is one ota_window run per corner on a copy of the circuit. The margins are for the PMOS
source, the PMOS cascode, the NMOS cascode on the low side and the whole window, in mV, at 1.62 V.

| change | ss_cold | tt (1.8 V) | ff_hot_lv |
|---|---|---|---|
| none | 95 / 217 / 195 / 95 | 143 / 136 / 167 / 136 | 151 / -119 / -31 / -119 |
| beta multiplier resistor 9.1 um long (7.6), OTA at 0.95 mA at ff_hot_lv | 84 / 256 / 227 / 84 | 129 / 193 / 218 / 120 | 155 / -47 / 41 / -47 |
| PMOS cascodes 0.8 um long (1.5) | 149 / 195 / 195 / 123 | 215 / 112 / 167 / 112 | 218 / -139 / -31 / -139 |
| cascode bias diode 1.8 um wide (1.3) | 42 / 272 / 195 / 42 | 68 / 213 / 167 / 68 | 83 / -30 / -31 / -31 |
| cascode bias diode 2.6 um wide | -7 / 324 / 194 / -7 | -2 / 287 / 167 / -2 | 3 / 62 / -31 / -31 |

Moving the cascode bias only trades one PMOS device's margin for the other's. The sum of the two is
312 mV at ss_cold and 279 mV at tt but 32 mV at ff_hot_lv, so no cascode bias alone passes all
corners. The low side (NMOS cascode and sink, 116 mV together at ff_hot_lv) has room.

## Fix

Not made yet. At ff_hot_lv the cascode source node sits at 1.15 V, so the source device has 0.47 V
and needs 0.32 V, and the cascode has 0.13 V and needs 0.25 V. Even a cascode bias that tracked
perfectly would leave 16 mV for each device, so the PMOS output devices need a lower current density
(about half) as well. A cascode bias that tracks is a wide lvt diode, at the cascode's own current
density, in series with a res_high_po resistor carrying the beta multiplier's current. The source
device then gets I times R across it, which goes as 1/(mobility times R), as its saturation voltage
does. The 1.5 times wider OTA of the noise work has the same current density and the same margins.
The case is listed in signoff/pending.
