# bq_int1 layout

The first integrator is drawn by two Magic scripts from the kit's device generators
(sky130::sky130_fd_pr__*_draw in sky130A.tcl). layout/bq_ota.tcl draws the OTA and its
common-mode loop as one cell, bq_ota, which the second integrator can place as well.
layout/bq_int1.tcl draws the capacitor array, the switches and the clock lines around it and places
bq_ota above the array. Both scripts place every device and every wire at coordinates that they
give; layout/draw.tcl holds their drawing procedures (a rectangle, a via stack, a wire between two
points, a device from the generator with its source, drain and gate bars, and its mirror image).

`make layout` runs both scripts in batch from build/layout and writes build/layout/bq_int1.gds.
`make drc`, `make lvs` and `make pex` call `signoff run signoff/bq_int1.toml --only` on it, and
`make extracted` writes Magic's extraction (build/extracted/bq_int1.spice) and the merged netlist
that the filter testbenches simulate. `make wiring` prints the wiring budgets below from Magic's
extraction (layout/wiring.tcl). `make doc/bq_int1_layout.png` renders doc/bq_int1_layout.png.

## Floorplan

The block is mirror-symmetric about x = 0: the p half (vgp, outn, C1p, C4p, inp, fbp) lies left of
the axis and the n half is its mirror image. From bottom to top:

| region | contents |
|---|---|
| clock lines | p2b p2 p1b p1 rst at 3.5 um pitch, p2e p1w p1n rstb at 1.5 um, metal4, the full width below the switches |
| switch row | every switch of bq_sc1 with its gate to the clock lines below and its source and drain to the buses above; vss and vdda lines between the row and the clock lines |
| south channel | one metal4 bus a net: vcm, vcmi, vgp, outn, C1's and C4's plates, inp, fbp |
| capacitor array | 12 columns of 6 units in a ring of dummy units |
| OTA cell | input channel, input pair, common-mode loop, sinks and NMOS cascodes, PMOS cascodes, PMOS sources and tail |

The clock lines that the common-mode loop needs (p2b, p2, p1b, p1, rst) continue up the left edge,
outside the dummy ring, to the loop's clock lines at the left end of the OTA cell; vss and vdda run
up the left edge outside them. vcm crosses the array on the axis in metal3. The vss and vdda lines
under the switch row lie between it and the clock lines, the dummy ring (vss) between the array and
the left-edge lines, and the input channel's vss shields and the loop's supply lines between the
loop's clock lines and the summing nodes and loop capacitors. The bias lines run in the OTA's
upper channels, away from every clock line.

In the OTA cell the input pair sits at the bottom on the axis, so the summing nodes run from the
CA columns' straps straight up to the pair's gates. Each row of the OTA has its own channel of
metal4 buses above or below it; a net that two rows share drops between them in metal3. Three
pairs of nets must cross the axis to reach the crossed quad or the other half's load capacitor
(vgp and vgn, fn and fp, outn and outp); each such pair runs on two neighbouring buses between
two vss shields, so that each net has one shield and the other net as neighbours.

## Matching

| group | arrangement |
|---|---|
| CA, C1, C4 | each column one capacitor, counted from the axis CA CA C1 C4 CA CA on both halves, so each capacitor's p and n units are mirror images and all three have their centroid on the axis; C1 and C4 sit in the middle of each half with CA either side. Their spare unit is a dummy at the top of the column, since their plates leave at the bottom, so their centroid lies half a row (5.8 um) below CA's |
| dummy ring | one unit all round the array, each unit's plates shorted, tied to vss |
| input pair MINP, MINN | a cross-coupled quad in two rows of 40 fingers of 7.5 um: MINP lower left and upper right, MINN lower right and upper left; both rows in one well on the tail |
| sinks, cascodes, PMOS cascodes and sources | each device on the p half with its mirror image on the n half: MSNC, MSN, MCN, MPCN, MPSN left, their P twins right |
| tail MT | two halves either side of the axis |
| output load CLN, CLP | either side of the axis in the sinks' row, CLN's top plate on outn and CLP's on outp |
| common-mode loop | one block whose halves are mirror images about their own axis: switches of sn and sm left, of sp and sq right, CSN and CCN above the left half, CSP and CCP above the right; MR at the outer end |
| transmission gates, split switches, reset | each p half device beside its plates' columns, its mirror image on the n half |
| shorting switches Ms1, Ms1b, Ms4, Ms4b | stacked on the axis, each its own mirror image (the PMOS in 5 fingers); source/drain risers innermost, then the guard-ring risers, then the gate risers, with a vss riser between the stack and the reset switches |

## Changing sizes

The capacitor unit (cap_w, cap_l), the unit counts, and every device's total W, L and finger width
or count are variables at the top of the two scripts. They must equal the schematics
(spice/bq_sc1.spice, xschem/gen/bq_ota.txt, xschem/gen/bq_cmfb.txt, xschem/bq_swsplit.sch), which
LVS checks. Each CA column holds 6 units and C1 and C4 one column each; the script stops otherwise.
An OTA device's W must be a whole number of fingers of its finger width, and fingers wider than
29 um leave diffusion more than 15 um from a tap. tests/faults/crossed_c1_switches.patch must still
apply to layout/bq_int1.tcl after a change.

## Wiring against the budgets

From `make wiring` on commit 1c11ccf (the final drawing: the wider OTA output stack, and the vbp
replica one finger of the output sources since commit e178370), Magic's extraction with
capacitance only. The budgets are the architecture's (Budgets). A pair's limit is 2% of the
smaller of the two, or 2 fF where that is larger.

| quantity | p | n | budget | status |
|---|---|---|---|---|
| summing node outside CA (fF) | vgp 82.2 | vgn 82.2 | 100 | met |
| across CA (fF) | vgp 242.2 | vgn 242.2 | | |
| output, total (fF) | outp 568.3 | outn 570.0 | 300 | missed |
| output, outside CA (fF) | outp 326.2 | outn 327.8 | | |

| mirrored pair | p (fF) | n (fF) | p - n (fF) | limit (fF) | status |
|---|---|---|---|---|---|
| vgp, vgn | 324.3 | 324.4 | -0.07 | 6.49 | met |
| outp, outn | 568.3 | 570.0 | -1.67 | 11.37 | met |
| C1 top plates b1p, b1n | 80.8 | 80.8 | 0.00 | 2.00 | met |
| C1 bottom plates a1p, a1n | 106.3 | 106.4 | -0.11 | 2.13 | met |
| C4 top plates b4p, b4n | 83.0 | 83.0 | 0.00 | 2.00 | met |
| C4 bottom plates a4p, a4n | 116.0 | 116.1 | -0.10 | 2.32 | met |
| fn, fp | 156.4 | 155.7 | 0.67 | 3.11 | met |
| pn, pp | 443.1 | 443.0 | 0.10 | 8.86 | met |
| sn, sp | 8.1 | 8.2 | -0.10 | 2.00 | met |
| sm, sq | 10.7 | 11.4 | -0.67 | 2.00 | met |

CA's plates are vgp, vgn, outp and outn. The clock lines (p1 p1b p1w p1n p2 p2b p2e rst rstb)
against every other net but a supply:

| quantity | fF | budget | status |
|---|---|---|---|
| a1p, a1n | 3.26, 3.33 | 3 each | missed |
| a4p, a4n | 2.61, 2.69 | 3 each | met |
| vcmi, vcm | 0.71, 1.35 | 3 each | met |
| b1p, b1n, b4p, b4n | 0.36, 0.36, 0.30, 0.30 | 3 each | met |
| vgp, vgn, outp, outn | 0.19, 0.19, 0.17, 0.17 | 3 each | met |
| cmc, vbn; vbp, vbpc, vbnc | 0.18, 0.18; 0.00 | 3 each | met |
| sn, sp, sm, sq | 0.15 each | 3 each | met |
| every net but a supply | 23.7 | 30 | met |
| p1 against p1b, worst net (a1p) | -1.98 | 1 | missed |
| p2 against p2b, worst net (a4n) | -0.85 | 1 | met |

| clock line | wiring (fF) | budget (fF) |
|---|---|---|
| p2 | 54.0 | 60, met |
| p1 | 49.2 | 65, met |
| p1b | 63.5 | 65, met |
| p2b | 67.2 | |
| p1w | 34.4 | |
| p1n | 27.6 | |
| p2e | 15.1 | |
| rst | 39.1 | |
| rstb | 11.1 | |

Three budgets are missed, each by what the devices themselves bring. Magic extracts the coupling
between a transistor's gate and its own source/drain contacts as wiring. The input gates' PMOS
(72 um) puts 2.14 fF of p1b on a1p and its NMOS 0.18 fF of p1; with the shorting switches the
devices alone give a1p 2.95 fF, so the layout adds 0.31 fF and the p1/p1b imbalance is 1.96 fF of
the 1.98 (doc/failures/bq_int1_gate_fringe.md). The outputs carry 242 fF across CA, 91 fF of CA's
bottom plates to the substrate and 161 fF inside MPCP and MCP; the wires add about 75 fF
(doc/failures/bq_int1_output_wiring.md). The clock lines' history is in
doc/failures/bq_int1_clock_wiring.md.

Magic extracts about 9.5 fF between the plates of every MIM unit besides the device itself (a lone
unit drawn by the generator gives 9.49 fF), so CA, C1 and C4 are each about 4.7% larger than
drawn and their ratios hold.

## Results

| check | result |
|---|---|
| `make layout` | both cells in about 3 s |
| drc (KLayout deck and Magic's full rules) | no errors |
| lvs (Magic extraction, netgen) | match |
| pex, capacitance only | 4782 fF of wiring (376 capacitors) |
| area | 71003 um2, 205.9 by 344.9 um, 1.68:1 |

These are from the `signoff run signoff/bq_int1.toml` of the clean-clone CI run of commit 1c11ccf
(the README's results). In the same run the planted fault tests/faults/crossed_c1_switches.patch,
applied to a copy of the tree, failed lvs, as it should.

HD3 at ss_cold, from `signoff sim signoff/bluquad.toml hd3 --corner ss_cold` on commit e65c0de:
-69.48 dBc with the first integrator extracted, against -70.03 dBc with the same circuit as
schematic, 0.55 dB apart (the architecture's budget is 3 dB). The first strip drawing lost 7 dB
there against its schematic. The settle testbench at tt on the same extraction gives 0% for the
first integrator (its end and reference voltages agree to the six digits it writes, about 0.0006%
of the step) and 0.0011% for the second.

## Simulation netlist

Magic extracts every finger as a transistor of its own, which made the filter testbenches about
four times slower than on the schematic. layout/merge_fingers.tcl merges the parallel fingers of
one size (same gate, body, source/drain pair, model, width and length) into one transistor with nf
fingers and summed junctions, and keeps every capacitor. `make extracted` writes
build/extracted/bq_int1_merged.spice, which the `extracted` key of bq_int1 names in both sign-off
configurations, so signoff checks it against the schematic and simulates it.
