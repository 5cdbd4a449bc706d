# Channel coupling in the drawn first integrator

The first layouts of bq_int1 were clean in DRC and LVS, but the extracted netlist moved two figures
that the schematic holds still. Each layout below is a commit of layout/bq_int1.tcl, and each figure
comes from `signoff sim signoff/bluquad.toml settle` or `tones` at tt with bq_int1 extracted.

| layout | outcm1_mv | err1_pct | gain_187k_db | gain_1m_db |
|---|---|---|---|---|
| one row, one track a net at 1.2 um pitch | 38.0 | 0.0084 | 0.114 | -3.301 |
| two rows, tracks shared where they do not overlap | -160.9 | 0.0030 | 0.104 | -3.249 |
| clocks in track rows of their own | 13.7 | 0.0042 | 0.219 | -3.341 |
| vss shield between every two track rows | 15.6 | 0.0030 | 0.076 | -3.251 |

The schematic gave 0.083 dB and -3.241 dB (README results).

Cause of the common-mode shift: in the packed channel the track of the CMFB node sm (the bottom
plate of CSN) ran beside the p1 and p2b tracks, 7.7 fF and 8.4 fF against about 1 fF for sp, sq
and sn. Both clocks rise at the start of phase 1 while sm floats, so every cycle pumps charge into
cmc, and the loop settles with int1's output common mode 161 mV below vcm, most of the output
window. Putting the clock tracks in rows below all the signal tracks brought every clock coupling
to a CMFB node under 1.7 fF and the shift to 14 mV.

Cause of the gain step: with the clocks moved, the tracks of a1p and b1p became neighbours over a
long stretch and added 18.5 fF to C1p alone (67.4 fF between its plates against 48.9 fF for C1n).
A 1.8% larger C1 on one side raised the passband gain by about 0.1 dB. Other neighbours coupled the
plates of different capacitors (b1n to outp and outn, 24 fF each). Fix: a vss shield track lies
between every two track rows of both channels, joined to the vss track at the left end. The p and n
halves now see equal coupling (a1p to b1p 48.9 fF, a1n to b1n 48.7 fF), and both tones figures are
within 0.01 dB of the schematic's. The shields cost 23000 um2 of channel.

The remaining 48.9 fF between the plates of every five-unit capacitor is Magic's extraction of the
metal4 over the bottom plate, 9.5 fF a unit (a lone generator unit extracts the same), in
addition to the MIM device itself. It scales CA, C1 and C4 alike and leaves their ratios alone.
