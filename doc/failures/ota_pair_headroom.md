# OTA input pair out of headroom at vcmi = 0.22 vdda

The first operating point of bq_ota put the pfet_01v8 input pair gates at 0.4 V, as planned. In the
kit's models the pair's threshold is about 1.0 V at tt and 1.11 V at ss_cold (W = 70 um, L = 0.5 um,
body at source), so at 200 uA a device needs 1.16 V source to gate at tt and 1.28 V at ss_cold. With
the gate at 0.4 V the common source sits at 1.67 V at ss_cold, above the 1.62 V supply, and no tail
device fits. pfet_01v8_lvt would fit but needs about 121 um2 a device for the offset budget.

The pair stays pfet_01v8, and vcmi is placed at 0.074 vdda instead (0.12 V at ss_cold, 0.13 V at tt,
0.15 V at ff_hot). This leaves at least 0.27 V across the tail at ss_cold. The output cascodes on the
PMOS side are pfet_01v8_lvt for the same reason: with pfet_01v8 the cascode gate bias would fall to
about 0.1 V at ss_cold.
