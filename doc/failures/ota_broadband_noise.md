# OTA broadband noise left no margin at ff_hot

With the noise estimate counting the charge each capacitor holds (noise_estimate_count.md), the
first cut of bq_ota gave 120.5 uV at tt, 91.8 uV at ss_cold and 141.1 uV at ff_hot, against the
140 uV that the dynamic-range row needs. The OTAs made about two thirds of the variance at ff_hot,
the switches' kT/C the rest.

## Where the noise came from

`noise ... 1` at tt split each sampled quantity by device and by band (1 kHz to 1 MHz, 1 to
100 MHz, 100 MHz to 10 GHz). The charge left on C3 and C6 at the end of phase 2 (98 uV at int2's
output) lies 2%, 50% and 48% in the three bands, and its variance comes from these devices of OTA2:

| devices | share |
|---|---|
| folding sinks (MSP, MSPC, MSN, MSNC) | 58% |
| input pair | 16% |
| NMOS cascodes | 8% |
| PMOS sources | 6% |
| PMOS cascodes | 6% |

The other terms look alike (C1 and C4 charge 52% sinks, C3 in phase 1 52% sinks). At tt the
sinks carry 0.49 mA at gm/Id 11 (5.4 mS) against the input pair's 0.27 mA at gm/Id 13 (3.5 mS), so
the excess-noise factor is about 5 and the sinks alone make more than three times the pair's
noise. 1/f noise is 2% to 4% of each sampled variance.

## Experiments

The sinks' gm/Id is set by the replica in bq_bias (MB6), so a longer or narrower sink at the same
gate voltage only changes its current. Lowering the output branch current to shrink the sinks
was estimated at about 16% of the OTA variance, and it halves the slew current in one direction.
Sampled OTA noise goes as kT over the load, nearly independent of gm, so the load was tried: 1 pF
from each OTA output to ground, with nothing else changed, lowered the C1 and C4 charge from 52.7
to 43.7 uV and the C3 and C6 charge from 97.6 to 84.2 uV at tt (schematic, held-phase .noise).

## Fix

Every bq_ota device is 1.5 times wider at the same bias, so every current and gm is 1.5 times the
first cut at the same gm/Id and headroom. Two 0.25 pF MIM capacitors sit across the outputs, turned
so that each output carries one bottom plate. They add 1 pF a side for the differential mode, about
half of the phase-2 load, and leave the common-mode loop alone. The settling time constant stays.

| figure | first cut | fix |
|---|---|---|
| noise estimate, tt / ss_cold / ff_hot (uV) | 120.5 / 91.8 / 141.1 | 104.8 / 80.3 / 122.8 |
| HD3 at ss_cold (dBc) | -60.08 | -61.53 |
| settling error int2, ss_cold / ff_hot (%) | 0.0075 / 0.0052 | 0.0032 / 0.0105 |
| power at tt (mW) | 3.85 | 5.49 |

All figures are schematic, from `signoff sim signoff/bluquad.toml BENCH`.
