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

The fix is in commit ea23280. The PMOS sources (MPSP, MPSN) are 600/2 um and the PMOS cascodes
(MPCP, MPCN) 960/1.5 um, twice as wide at the same current, with the same 10 um fingers. Their
saturation voltages fall from 0.22 and 0.19 V to 0.16 and 0.14 V at tt. The tail shares vbp with
the sources, so MT (1440/2 um) and the vbp replica MB10 (19.2/2 um) are twice as wide too, and the
tail keeps its 0.75 mA.

vbpc now comes from MB12, a 30/1.5 um lvt replica at the cascodes' current density with its body at
its source, as in the cascodes. Its source sits below RP, a 23.8 um res_high_po that carries the
beta multiplier's current through MB11, so the sources' drain-source voltage is I times R (0.25 V at
tt, 1.8 V). The beta multiplier's current goes as 1/(mobility R squared), so I R goes as
1/(mobility R), as the sources' saturation voltage does. On the old operating points the ratio of
the sources' saturation voltage to the current times RB was 2.53 at tt, 2.48 at ss_cold and 2.53 at
ff_hot_lv.

vbnc comes from MB8, a 1.44/1.5 um replica at the NMOS cascodes' current density (about 3 uA from MB7),
whose source sits on a divider of vdda (RN1 and RN2, 24 uA at 1.8 V). The sinks' and NMOS cascodes'
saturation voltages are within 30 mV of each other at every corner, so the folding node that gives
them equal margins is half of the lowest output plus half that difference, 0.27 V at 1.62 V
whatever the process and temperature, and it rises with vdda as vcm does. An I R bias like vbpc's,
tried on the schematic before the commit, gave the sinks 39 to 55 mV at every corner and the NMOS
cascodes up to 430 mV, and lost about 6 dB of gain at the window's edge at tt, 1.98 V and at ss_cold,
because the sinks' output resistance sets the gain.

## Margins

Margins of the PMOS source, PMOS cascode, NMOS cascode and NMOS sink over vcm +/- 0.25 V, in mV,
and the lowest gain in the window, from the ota_window testbench on the schematic (before: the
circuit of 96a4b99 with the testbench of 2df8a69; after: commit 2df8a69, whose circuit is that of
ea23280). The crossings come from benches/crossings.toml with the same supplies, so ss_cold_hv is
ss_cold at 1.98 V and ff_hot_lv is ff_hot at 1.62 V.

| case | before | gain before (dB) | after | gain after (dB) |
|---|---|---|---|---|
| tt, 1.62 V | 138 / 53 / 88 / 138 | 63.5 | 89 / 209 / 116 / 111 | 65.1 |
| tt, 1.98 V | 147 / 221 / 246 / 144 | 71.0 | 103 / 374 / 232 / 158 | 70.4 |
| ss_cold, 1.62 V | 95 / 217 / 195 / 123 | 70.4 | 66 / 320 / 159 / 159 | 69.0 |
| ss_cold, 1.98 V (ss_cold_hv) | 101 / 389 / 356 / 128 | 72.7 | 79 / 487 / 277 / 206 | 72.2 |
| ff_hot, 1.62 V (ff_hot_lv) | 151 / -119 / -31 / 147 | 45.9 | 116 / 83 / 67 / 58 | 55.1 |
| ff_hot, 1.98 V | 189 / 39 / 122 / 163 | 63.9 | 134 / 242 / 181 / 105 | 65.6 |
| ss_cold_rc_low, 1.62 V | 120 / 129 / 118 / 158 | 68.2 | 71 / 269 / 134 / 142 | 67.6 |
| ss_cold_rc_low, 1.98 V | 126 / 297 / 276 / 164 | 72.8 | 86 / 434 / 251 / 188 | 71.5 |
| ff_hot_rc_high, 1.62 V | 151 / 2 / 85 / 109 | 59.9 | 105 / 165 / 106 / 89 | 62.4 |
| ff_hot_rc_high, 1.98 V | 164 / 171 / 245 / 114 | 68.8 | 120 / 330 / 223 / 136 | 69.1 |

The smallest margin is now 58 mV (the sinks at ff_hot_lv), and the project row ota_saturation asks
for 30 mV at both supply ends. The before column also shows ff, 85 C, 1.62 V with high resistors
at 2 mV, which the crossings had not run. The gain at the window's edge still falls at ff_hot_lv,
because there every device keeps only 58 to 116 mV, but 1/A changes by 1.1e-3 across the window
against 4.5e-3 before.

## Filter testbenches

The drawn first integrator still has the old OTA, so these runs simulate both integrators as
schematics (`--schematic`). New figures are from commit 2df8a69, old ones from 96a4b99 on the same
testbench. The loop and noise testbenches always run schematics, and their old figures equal those
of the last CI run. The noise figures are estimates.

| figure | corner | 96a4b99 | 2df8a69 |
|---|---|---|---|
| OTA1 phase margin, phase 1 / phase 2 (deg) | tt | 79.2 / 75.9 | 78.4 / 75.1 |
| | ss_cold | 81.5 / 81.5 | 81.4 / 81.4 |
| | ff_hot | 76.9 / 73.6 | 75.5 / 72.3 |
| OTA2 phase margin, phase 1 / phase 2 (deg) | tt | 84.9 / 86.4 | 84.1 / 85.3 |
| | ss_cold | 95.8 / 90.6 | 94.9 / 90.1 |
| | ff_hot | 82.4 / 85.1 | 81.1 / 83.3 |
| common-mode margin, OTA1 / OTA2, worst phase (deg) | tt | 95.5 / 94.8 | 98.8 / 97.7 |
| | ss_cold | 96.7 / 96.3 | 98.9 / 98.2 |
| | ff_hot | 96.7 / 95.8 | 101.2 / 99.7 |
| OTA1 unity-gain frequency, phase 1 / phase 2 (MHz) | tt | 138.4 / 131.3 | 135.5 / 127.8 |
| loop testbench, held level / saturation margin (mV) | tt | 2.9 / 138.8 | 2.4 / 98.7 |
| | ss_cold | | 2.0 / 68.7 |
| | ff_hot | | 8.7 / 89.8 |
| start-up, both ramps, -40 C and 85 C (us) | tt, ss_cold, ff_hot | 0 | 0 |
| noise, estimate (uV rms) | tt | 101.9 | 102.0 |
| | ss_cold | 79.2 | 79.5 |
| | ff_hot | 118.7 | 118.7 |
| dynamic range, estimate (dB) | tt / ss_cold / ff_hot | 68.9 / 71.1 / 67.5 | 68.9 / 71.0 / 67.5 |
| settling error int1 / int2 (%) | tt | 0.0006 / 0.0011 | 0.0006 / 0.0000 |
| | ss_cold | 0.0000 / 0.0032 | 0.0006 / 0.0032 |
| | ff_hot | 0.0024 / 0.0137 | 0.0006 / 0.0021 |
| | ff_hot_lv | 0.0282 / 0.2708 | 0.0066 / 0.0180 |
| power (mW) | tt | 5.505 | 5.545 |
| HD3 (dBc) | ss_cold | -70.45 | -70.03 |

Each move, worked by hand:

- Output capacitance. Each cascode's drain junction grew from 129 to 247 fF at tt. OTA1 in phase 1
  carries about 5.8 pF on each output (5.0 mS over 2 pi times 138 MHz), so 0.12 pF more lowers the
  unity-gain frequency by 2%, as seen (2.1% and 2.7% for OTA1, 1.0% and 2.2% for OTA2).
- Pole at the cascode source. The drain junction goes to the cascode's body, which is its source, so
  below the pole of that node the cascode returns the junction's current to the output. The pole is
  gm/C of the cascode, 3.6 mS over 2.9 pF or about 200 MHz (2.9 mS over 1.9 pF, 250 MHz, before). At
  135 MHz the junction then looks like a negative conductance of about 100 uS (48 uS before) against
  the load's 4.9 mS, 1.2 degrees of lag (0.6 before). That is close to the 0.8 degree lost at tt
  (0.1 to 1.8 degrees over the three corners). The non-dominant pole of the signal path, at the
  folding node (gm of the NMOS cascode over its capacitance, 630 MHz at tt), did not move.
- Common-mode loop. The capacitors across the outputs are no common-mode load, so the same 0.12 pF
  is a larger share there. The common-mode unity-gain frequency fell by about 8% (OTA1 12.1 to
  11.1 MHz at its lower end, at tt) and its margin rose by 2 to 5 degrees.
- Held saturation margin. At tt and ss_cold the tightest device at the held operating point is now
  the PMOS source (about 96 and 66 mV in ota_window), which vbpc holds a fixed step of I R above its
  saturation voltage.
- Noise. The PMOS sources' gm rose from 2.38 to 3.16 mS at tt at the same current (lower current
  density, so higher gm/Id). They made 6% of the OTA variance, so it rises by about 2%, and the OTAs
  make about half of the total at tt (the kT/C part is 70.7 of 101.9 uV), so the estimate moves by
  about 0.5%. The larger output load takes a little of that back.
- Settling. At tt and ss_cold both figures are at the testbench's resolution. At ff_hot and
  ff_hot_lv the error left at the end of the transfer phase fell with the change of the OTA's gain
  across the window: at ff_hot, 1.98 V, the old PMOS cascode was 39 mV from triode and 1/A changed by
  3.2e-4 across the window (now 1.3e-4). The linear time constant is about 1.3 ns there, so the
  26 ns phase leaves nothing of it (the model's fit on e8f7e55 gives 1.25 ns for int2), and the
  error is the slow part that follows the output level.
  Which slow path carries it was not isolated.
- Power. The vbnc divider draws 24 uA at 1.8 V and MB7 about 8 uA less (2.9 against 10.3 uA), so
  the bias draws about 16 uA more. The OTAs draw about 6 uA more each at tt (1.307 against 1.301 mA at 1.62 V, ota_window).
  Together about 28 uA, against 22 uA measured (3.0325 against 3.0103 mA), or 0.04 mW.
- HD3 at ss_cold. The OTA's gain curve gives about -94 dBc alone (1/A changes by 6e-5 across the
  window at ss_cold, as before). The third harmonic at ss_cold is made by the common-mode current
  through the top-plate gates at the end of phase 1 (the note on HD3 at ss_cold), and a common-mode
  loop about 8% slower leaves more of that current. The 0.4 dB is in line with that, but it was not
  isolated by a separate run.

The extracted first integrator (build/extracted) still has the old OTA, so `signoff run
signoff/bq_int1.toml --only lvs` fails on MT, MPCP, MPCN, MPSP and MPSN, and the filter testbenches
without `--schematic` give no figure until the integrator is drawn again.
