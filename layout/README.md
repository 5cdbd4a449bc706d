# bq_int1 layout

layout/bq_int1.tcl draws the first integrator in Magic from the PDK's own device generators
(sky130::sky130_fd_pr__*_draw in sky130A.tcl). Every transistor, or interdigitated group of
transistors, is one generator cell with its guard ring, and the script wires it in metal2 to metal4
itself. `make layout` runs the script in batch from build/layout and writes build/layout/bq_int1.gds
with its .mag cells. `make drc`, `make lvs` and `make pex` call `signoff run signoff/bq_int1.toml
--only` on that GDS, and `make pex` also writes build/extracted/bq_int1.spice. The filter's
testbenches simulate the extracted netlist through the layout key of bq_int1 in
signoff/bluquad.toml. `make doc/bq_int1_layout.png` renders doc/bq_int1_layout.png with KLayout's
Python module (layout/plot.py).

## Floorplan

The OTA row (cell bq_int1_ota) sits above the row of the common-mode loop and the
switched-capacitor network (bq_int1_sc), and the capacitor array is placed right of both. Each row
has its own channel of metal4 tracks below it. A device's source, drain and gate bars are metal2, a
metal3 riser takes each to its net's track, and nets whose tracks do not overlap share a track
row. The clocks take track rows of their own below the signals, and a vss shield lies between every
two track rows (doc/failures/bq_int1_channel_coupling.md). Nets that both rows use are joined by
metal3 between the rows' right ends and the array, which keeps the summing nodes vgp and vgn short. Ports are labelled on metal4 at the left end of their
tracks, in the top cell.

| group | arrangement |
|---|---|
| input pair MINP, MINN | one diffusion of 60 fingers, drains alternating fn, fp by column, so the fingers run A BB AA .. BB A and both halves share the centre |
| sinks MSP, MSPC, MSN, MSNC | one diffusion of 54 fingers, drains alternating fp, fn, two fingers in every six on cmc, mirror-symmetric |
| loads MPSP, MPSN | one diffusion of 60 fingers, drains alternating pp, pn |
| output load CLP, CLN | two 11 um MIM squares after the pair, each output on one top plate and one bottom plate |
| tail, cascodes | one generator cell each (MPCP and MPCN have their own n-wells on pp and pn) |
| split switches | the wide device as two single fingers, beside the narrow one, at the array end of the row |

The array holds the 68 units of CA, C1 and C4 in 12 columns of 6 rows. Each column is one capacitor
(plus one dummy at the top of the C1 and C4 columns), and the column order CAp CAn C1p C4n CAp CAn
CAn CAp C4p C1n CAn CAp is mirror-symmetric, so every p unit has its n unit at the same distance
from the centre and CA, C1 and C4 share one centroid. The top plates of a column are joined in
metal4 over the units, the bottom plates through the kit's bottom-plate contacts, and both leave
below the active rows and drop in metal2 under the dummy row. A ring of dummy units surrounds the
array, each unit's plates shorted together and the ring tied to vss.

## Changing sizes

The capacitor unit (cap_w, cap_l), the unit counts and every device's total W, L and drawn finger
count are variables at the top of the script. They must equal the schematics (spice/bq_sc1.spice,
xschem/gen/bq_ota.txt, xschem/gen/bq_cmfb.txt, xschem/bq_swsplit.sch), which LVS checks. CA must
fill four full columns, and C1 and C4 one column each; the script stops otherwise. After a change,
tests/faults/crossed_c1_switches.patch must still apply to the script.

## Results

These come from `make layout`, `make drc`, `make lvs` and `make pex` at the sizes of the wider OTA
and the wider top-plate pmos gates.

| check | result | run time |
|---|---|---|
| make layout | 63 transistor cells, 43 nets, 17 and 45 track and shield rows | 2 s |
| drc (KLayout deck and Magic's full rules) | no errors | 12 s |
| lvs (Magic extraction, netgen) | match | 7 s |
| pex, capacitance only | 6581 fF of wiring | 6 s |
| area | 162550 um2 | |

The wiring figure contains 9.5 fF per capacitor unit that Magic extracts between a MIM unit's
plates on top of the device itself (a lone unit drawn by the generator gives the same 9.49 fF). The
extracted CA, C1 and C4 are therefore each about 4.6% larger than drawn, and their ratios are kept.
The floorplan is a single strip about four times as long as it is high, so the summing nodes carry
about 0.43 pF and each output about 0.7 pF of extracted capacitance, including the 0.23 pF of
plate-to-plate extraction across CA. A squarer floorplan with the OTA beside the array would
shorten both.

## Simulation netlist

Magic extracts every finger as a transistor of its own, 449 for this cell, which made the filter
testbenches about four times slower than on the schematic. layout/merge_fingers.tcl merges the
parallel fingers of one size (same gate, body, source/drain pair, model, width and length) into one
transistor with nf fingers and summed junctions, and keeps every capacitor. `make extracted` writes
build/extracted/bq_int1_merged.spice, which the `extracted` key of bq_int1 names in both sign-off
configurations, so signoff checks it against the schematic and simulates it. An offset sample takes
28 s of CPU on it at tt, as on the schematic.
