| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain at 1 MHz | at least -3.8, at most -2.4 | -3.2461 | dB | ss_cold | -3.2461 | -3.238 | met on the schematic |
| Output offset sigma | at most 4 | 1.9548 | mV | tt, sigma of 30 samples | 1.9548 | 1.9548 | met on the schematic |
| Common-mode margin, each phase | at least 45 | 95.489 | deg | tt | 95.489 | 102.58 | met on the schematic |
| Model HD3 against transistors | at most 3 |  | dB |  |  |  | not measured |
| Dynamic range | at least 66 | 67.54 | dB | ff_hot | 67.54 | 71.061 | met on the schematic (stretch) |
