# Integrator layouts

Each integrator is drawn by two Magic scripts from the kit's device generators
(sky130::sky130_fd_pr__*_draw in sky130A.tcl). layout/bq_ota.tcl draws the OTA and its
common-mode loop as one cell, bq_ota, which both integrators place. layout/bq_int1.tcl and
layout/bq_int2.tcl each draw a capacitor array, its switches and the clock lines around it and place
bq_ota above the array. The scripts place every device and every wire at coordinates that they
give; layout/draw.tcl holds their drawing procedures (a rectangle, a via stack, a wire between two
points, a device from the generator with its source, drain and gate bars, and its mirror image).

`make layout` runs the scripts in batch from build/layout and writes build/layout/bq_int1.gds and
build/layout/bq_int2.gds. `make drc`, `make lvs` and `make pex` call `signoff run --only` on
signoff/bq_int1.toml and signoff/bq_int2.toml, and `make extracted` writes Magic's extraction of
each (build/extracted/bq_int1.spice, bq_int2.spice) and the merged netlists that the filter
testbenches simulate. `make wiring` prints the wiring budgets below from Magic's extraction
(layout/wiring.tcl). `make doc/bq_int1_layout.png` and `make doc/bq_int2_layout.png` render the
plots in doc/.

## Floorplan

bq_int1 is mirror-symmetric about x = 0: the p half (vgp, outn, C1p, C4p, inp, fbp) lies left of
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

bq_int2 has the same regions in the same order, with these differences:

| region | bq_int2 |
|---|---|
| clock lines | as bq_int1, 1 um lower for the longer south channel |
| switch row | every switch of bq_sc2; C6's top-plate gates sit beside the output columns, since C6 samples the block's own output |
| south channel | vcm, vcmi, vgp, outn, outp, C3's and C6's plates, inp; outp and outn cross the axis on two neighbouring buses between vss shields, to C6's gates on the other half, and leave at the east edge |
| capacitor array | 14 columns of 6 units in a ring of dummy units |
| OTA cell | the bq_ota cell, unchanged |

The array is wider than the OTA cell, so the loop's clock lines rise outside the dummy ring at
3.4 um pitch, the widest that keeps the block under 80,000 um2 (at 2.0 um they put about 4 fF more
on each of p1b and p2).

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
| CB, C3, C6 (bq_int2) | counted from the axis CB C3 C6 CB C6 C3 CB on both halves; each capacitor's columns average to the middle column, so all three share one centroid on each half. C3 and C6 spare their sixth unit as a dummy at the top of the column |
| shorting switches Ms1, Ms1b, Ms4, Ms4b (bq_int2: of C3 and C6) | stacked on the axis, each its own mirror image (in 5 fingers, bq_int1's NMOS in one); source/drain risers innermost, then the guard-ring risers, then the gate risers, with a vss riser between the stack and the reset switches |

## Changing sizes

The capacitor unit (cap_w, cap_l), the unit counts, and every device's total W, L and finger width
or count are variables at the top of the scripts. They must equal the schematics
(spice/bq_sc1.spice, spice/bq_sc2.spice, xschem/gen/bq_ota.txt, xschem/gen/bq_cmfb.txt, xschem/bq_swsplit.sch), which
LVS checks. Each CA or CB column holds 6 units, and C1 and C4 one column each, C3 and C6 two; the
script stops otherwise.
An OTA device's W must be a whole number of fingers of its finger width, and fingers wider than
29 um leave diffusion more than 15 um from a tap. tests/faults/crossed_c1_switches.patch must still
apply to layout/bq_int1.tcl after a change.

## Wiring against the budgets

### bq_int1

From `make wiring` on commit 7a8a8f1 (the final drawing: the wider OTA output stack, the vbp
replica one finger of the output sources since commit e178370, and the halved split switch),
Magic's extraction with capacitance only. The budgets are the architecture's (Budgets). A pair's limit is 2% of the
smaller of the two, or 2 fF where that is larger.

| quantity | p | n | budget | status |
|---|---|---|---|---|
| summing node outside CA (fF) | vgp 82.2 | vgn 82.2 | 100 | met |
| across CA (fF) | vgp 242.2 | vgn 242.2 | | |
| output, total (fF) | outp 568.3 | outn 570.0 | 300 | missed |
| output, outside CA (fF) | outp 326.2 | outn 327.8 | | |
| output, wires outside the array and the devices (fF) | outp 74.7 | outn 76.4 | 100 | met |

| mirrored pair | p (fF) | n (fF) | p - n (fF) | limit (fF) | status |
|---|---|---|---|---|---|
| vgp, vgn | 324.3 | 324.4 | -0.07 | 6.49 | met |
| outp, outn | 568.3 | 570.0 | -1.67 | 11.37 | met |
| C1 top plates b1p, b1n | 80.4 | 80.4 | 0.00 | 2.00 | met |
| C1 bottom plates a1p, a1n | 106.3 | 106.4 | -0.11 | 2.13 | met |
| C4 top plates b4p, b4n | 82.6 | 82.6 | 0.00 | 2.00 | met |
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
| vcmi, vcm | 0.58, 1.35 | 3 each | met |
| b1p, b1n, b4p, b4n | 0.34, 0.34, 0.27, 0.27 | 3 each | met |
| vgp, vgn, outp, outn | 0.19, 0.19, 0.17, 0.17 | 3 each | met |
| cmc, vbn; vbp, vbpc, vbnc | 0.18, 0.18; 0.00 | 3 each | met |
| sn, sp, sm, sq | 0.15 each | 3 each | met |
| every net but a supply | 23.5 | 30 | met |
| p1 against p1b, worst net (a1p) | -1.98 | 1 | missed |
| p2 against p2b, worst net (a4n) | -0.85 | 1 | met |

| clock line | wiring (fF) | budget (fF) |
|---|---|---|
| p2 | 54.0 | 60, met |
| p1 | 49.2 | 65, met |
| p1b | 63.5 | 65, met |
| p2b | 67.2 | |
| p1w | 34.2 | |
| p1n | 27.5 | |
| p2e | 15.2 | |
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

### bq_int2

From `make wiring` on commit 7a8a8f1, Magic's extraction with capacitance only, in the same form.

| quantity | p | n | budget | status |
|---|---|---|---|---|
| summing node outside CB (fF) | vgp 87.8 | vgn 87.9 | 100 | met |
| across CB (fF) | vgp 177.7 | vgn 177.6 | | |
| output, total (fF) | outp 547.2 | outn 549.7 | 300 | missed |
| output, outside CB (fF) | outp 369.6 | outn 372.0 | | |
| output, wires outside the array and the devices (fF) | outp 124.2 | outn 126.6 | 100 | missed |

| mirrored pair | p (fF) | n (fF) | p - n (fF) | limit (fF) | status |
|---|---|---|---|---|---|
| vgp, vgn | 265.5 | 265.5 | 0.05 | 5.31 | met |
| outp, outn | 547.2 | 549.7 | -2.49 | 10.94 | met |
| C3 top plates b3p, b3n | 141.1 | 141.1 | -0.04 | 2.82 | met |
| C3 bottom plates a3p, a3n | 197.8 | 197.8 | 0.01 | 3.96 | met |
| C6 top plates b6p, b6n | 140.3 | 140.4 | -0.04 | 2.81 | met |
| C6 bottom plates a6p, a6n | 200.3 | 200.5 | -0.20 | 4.01 | met |
| fn, fp | 156.4 | 155.7 | 0.67 | 3.11 | met |
| pn, pp | 443.1 | 443.0 | 0.10 | 8.86 | met |
| sn, sp | 8.1 | 8.2 | -0.10 | 2.00 | met |
| sm, sq | 10.7 | 11.4 | -0.67 | 2.00 | met |

CB's plates are vgp, vgn, outp and outn. The clock lines against every other net but a supply:

| quantity | fF | budget | status |
|---|---|---|---|
| a3p, a3n | 5.17, 4.99 | 3 each | missed |
| a6p, a6n | 5.01, 5.06 | 3 each | missed |
| vcmi, vcm | 0.67, 3.09 | 3 each | vcm missed |
| b3p, b3n, b6p, b6n | 0.34, 0.34, 0.29, 0.29 | 3 each | met |
| vgp, vgn, outp, outn | 0.19, 0.19, 2.42, 2.42 | 3 each | met |
| cmc, vbn; vbp, vbpc, vbnc | 0.18, 0.18; 0.00 | 3 each | met |
| sn, sp, sm, sq | 0.15 each | 3 each | met |
| every net but a supply | 36.0 | 30 | missed |
| p1 against p1b, worst net (a3p) | -2.04 | 1 | missed |
| p2 against p2b, worst net (vcm) | -1.38 | 1 | missed |

| clock line | wiring (fF) | budget (fF) |
|---|---|---|
| p2 | 64.6 | 60, missed |
| p1 | 51.8 | 65, met |
| p1b | 71.3 | 65, missed |
| p2b | 78.2 | |
| p1w | 36.0 | |
| p1n | 29.4 | |
| p2e | 15.3 | |
| rst | 41.5 | |
| rstb | 11.1 | |

Most of what bq_int2 misses comes with its devices, which are larger than bq_int1's. Each of C3's
and C6's input plates has a 12/72 um transmission gate, a shorting switch of 16/32 um (8/16 um in
bq_int1) and its own pair of vcm switches (8/16 um). Scaled by gate edge length from bq_int1's
device-alone extractions (doc/failures/bq_int1_gate_fringe.md), their gate-to-contact coupling
gives each of a3p, a3n, a6p and a6n about 4.2 fF (p1 0.18, p1b 2.14, p2 0.39, p2b 1.50), so the
layout adds about 1 fF a plate, most of it on p2. The same scaling
gives the p1/p1b imbalance -1.96 fF of the -2.04, and the four pairs of vcm switches put about
2.7 fF on vcm with p2 1.5 fF short of p2b. The devices alone bring about 29 fF of the 36.0 fF to
other nets, and the layout about 7 fF.

bq_int2's p1b carries four 72 um PMOS gates (two of 72 and two of 36 um in bq_int1), whose coupling
to their own contacts adds about 4.3 fF, and its clock lines run the wider block. p2 gains 2.9 fF
on the plates' contacts from the doubled shorting switch and the second pair of vcm switches, and
3.9 fF to vss over the longer lines and larger gates. p1b is 6.3 fF and p2 4.6 fF over budget.

The outputs carry, besides what lies across CB, 67.9 fF of CB's 18 bottom plates to the substrate,
161 fF in MPCP and MCP and 16.6 fF in C6's transmission gates (their source-to-drain and gate
coupling, 14.2 fF to a6p and 2.3 fF to p1 and p1b). The wires add the remaining 124 and 127 fF,
about 50 fF more than bq_int1's, because each output crosses the south channel between vss shields
to C6's gates on the other half and out to the east edge: 26 fF more to vss than bq_int1 despite 6
fewer bottom plates, 10 fF more between outp and outn, and 5 fF from the neighbouring plate buses.
The failure note doc/failures/bq_int2_wiring.md has the figures.

### Separating wires from devices

An output's wires outside the array and the devices are its extracted total, less what lies across
the integrating capacitor and a fixed device share that Magic gives for each part drawn alone by
the kit's generator: 3.77 fF from each integrating unit's bottom plate to the substrate (a lone
10 by 10 um unit, extracted alone on a commit that was not kept), 161 fF in the output cascodes MPCP and MCP
(doc/failures/bq_int1_output_wiring.md), and in bq_int2 16.6 fF in C6's transmission gates, which
equals the block's own extraction between outp and a6p, p1 and p1b (16.56 fF). layout/wiring.tcl
holds these shares.

### MIM units

Magic extracts about 9.5 fF between the plates of every MIM unit besides the device itself (a lone
unit drawn by the generator gives 9.49 fF), so every capacitor is about 4.7% larger than
drawn and the ratios hold.

## Results

| check | bq_int1 | bq_int2 |
|---|---|---|
| `make layout` | with the OTA cell, about 3 s | about 2 s |
| drc (KLayout deck and Magic's full rules) | no errors | no errors |
| lvs (Magic extraction, netgen) | 138 devices and 23 ports match | 150 devices and 21 ports match |
| pex, capacitance only | 4780 fF of wiring | 5111 fF of wiring |
| area | 71003 um2, 205.9 by 344.9 um, 1.68:1 | 79955 um2, 231.2 by 345.9 um, 1.50:1 |

Both columns are from `signoff run signoff/bq_int1.toml` and `signoff run signoff/bq_int2.toml` in
the clean-clone CI run of commit 652f326 (the README's results), with the halved split switch
drawn in both (two 1 um devices on p1w and one 0.75 um device on p1n). In the same run the planted
fault tests/faults/crossed_c1_switches.patch, applied to a copy of the tree, failed lvs, as it
should. Both blocks meet the area budget of 80,000 um2 at no more than 2:1.

HD3 at ss_cold, drawn against schematic, from `signoff sim` of copies of bluquad.toml without one
integrator's layout keys, on commit 7a8a8f1 outside CI, with every other block extracted: -75.67
dBc with bq_int1 as schematic and -77.62 dBc with bq_int2 as schematic, against -76.31 dBc with
all four extracted in the CI run. The drawn first integrator reads 0.64 dB better than its schematic
and the drawn second integrator 1.31 dB worse, within the architecture's budget of 3 dB. The
schematics carry no wire loads since the blocks were drawn. Before the split switch was halved,
the same comparison with the other integrator as it then was gave 0.55 dB for the first (commit
e65c0de) and 0.92 dB for the second (a commit that was not kept). The first strip drawing of the
first integrator lost 7 dB there against its schematic.

The settle rows of both block configurations in the same CI run: settle_int1 reads 0%, 0.0006% and 0.0006% at tt,
ss_cold and ff_hot, and settle_int2 0%, 0.0108% and 0.0021%, against 0.1%.

## Simulation netlist

Magic extracts every finger as a transistor of its own, which made the filter testbenches about
four times slower than on the schematic. layout/merge_fingers.tcl merges the parallel fingers of
one size (same gate, body, source/drain pair, model, width and length) into one transistor with nf
fingers and summed junctions, and keeps every capacitor. `make extracted` writes
build/extracted/bq_int1_merged.spice, which the `extracted` key of bq_int1 names in both sign-off
configurations, so signoff checks it against the schematic and simulates it.

# bq_bias layout

The bias is drawn by layout/bq_bias.tcl from the same procedures (layout/draw.tcl) and the kit's
transistor, res_high_po and MIM generators. `make layout` writes build/layout/bq_bias.gds beside the
integrator, `make extracted` writes Magic's extraction to build/extracted/bq_bias.spice, and
`make drc-bias`, `make lvs-bias` and `make pex-bias` run `signoff run signoff/bq_bias.toml --only`
on it. `make doc/bq_bias_layout.png` renders doc/bq_bias_layout.png.

## Floorplan

All nine ports are labelled on the left ends of the channel's buses. From bottom to top:

| region | contents |
|---|---|
| decoupling | twelve 30 by 30 um MIM units in three rows of four, vcm's six in the left two columns and vcmi's in the right two; each column's top plates strapped in metal4, the bottom plates' contacts to a vss line below the array |
| NMOS row and divider bank | the NMOS devices from the left, then the res_high_po banks of vcmi's divider, vnr's divider, RV, RP and RB, each with its riser up to the channel |
| channel | one metal4 bus a net, with vss at the bottom and a second vss line at the top for the rows above |
| PMOS row and vcm's divider | the PMOS devices from the left, then vcm's 21 units of 1.41 um |

The capacitors' three nets rise in metal3 at the left edge, outside the NMOS row. Every other net
leaves its device or resistor unit in metal3 straight up or down to its bus, and the order of the
buses keeps a riser from the row below clear of every riser from the row above.

## Matching

| group | arrangement |
|---|---|
| MB1, MB2 | MB2 in two halves of two fingers either side of MB1, one row |
| MB4, MB3, MB5 | one diffusion of six 10 um fingers at the left of the PMOS row, each device's two fingers about its own drain column, MB3 in the middle; with two fingers a device, fingers that share a drain column cannot be interleaved further |
| MB7 | beside them in a well of its own, since its single finger is 5 um wide |
| vcm's divider RC1, RC2 | 21 equal units of 1.41 by 0.84 um, RC1's 11 on the odd places and RC2's 10 on the even ones, a dummy at each end |
| vcmi's divider RI1, RI2 | 37 equal units of 0.35 by 4.22 um, RI2's two units on places 18 and 20 about the centre, a dummy at each end |
| vnr's divider RN2, RN1 | 22 equal units of 0.35 by 2.32 um, RN1's three units on places 10, 12 and 14, a dummy at each end |
| RB, RV, RP | one, five and two units, each bank with a dummy at each end |

The transistors depart from the plan's Layout section, which asks for a dummy at each end of the
MB1 and MB2 row and for MB3, MB4, MB5 and MB7 interdigitated in one well; the departure stands in
signoff/pending (bq_bias_matching).

Each arm is joined in series by metal2 straps at alternate ends of its units, and the two arms of
one divider strap on their own metal2 rows so that they can be interleaved. Every dummy is shorted
across its contacts and tied to the free end of the unit beside it, so that it lies on a divider
net (doc/failures/bq_bias_floating_dummies.md).

## Budgets and results

vcm, vcmi and the currents are the startup testbench's operating point
(`signoff sim signoff/bq_bias.toml startup --corner tt,ss_cold,ff_hot`, with `--schematic` for the
schematic, on commit 39c8826, outside CI), and the rest is from `signoff run signoff/bq_bias.toml`
in the CI run of the README's results.

| quantity | drawn | budget | status |
|---|---|---|---|
| area | 26027 um2, 154.9 by 168.0 um | 30,000 um2 | met |
| vcm at tt, ss_cold, ff_hot (mV) | 857.14, 771.43, 942.86, as on the schematic | within 2 mV of the schematic | met |
| vcmi at tt, ss_cold, ff_hot (mV) | 97.297, 87.568, 107.03, as on the schematic | within 2 mV of the schematic | met |
| decoupling of vcm and vcmi | 10.94 pF each at tt (9.62 pF with low capacitors), plus 499 and 506 fF of wiring to vss | at least 10 pF | met |
| start-up of the bias current and the clock reference current, both ramps, -40 and 85 C | 0 us at tt, ss_cold and ff_hot | 5 us | met |

| check | result |
|---|---|
| drc (KLayout deck and Magic's full rules) | no errors |
| lvs (Magic extraction, netgen) | match, the twelve dummy resistors dropped |
| pex, capacitance only | 1464 fF of wiring (537 capacitors) |

With equal units in every arm, each divider's ratio is a ratio of unit counts, since the model's
head resistance is the same in every unit: vcm is 10/21 and vcmi 2/37 of vdda, in the schematic
and in the drawing alike. The beta multiplier's current differs between the extracted bias and
the schematic by -0.2% at tt, -1.7% at ss_cold and +1.1% at ff_hot (at -40 C: 8.211 against
8.231, 6.931 against 7.052 and 10.165 against 10.053 uA). The drawn transistors' junctions and
fingers, which Magic extracts as separate devices, are the likely cause; it was not traced further.

# bq_clkgen layout

The clock generator is drawn by layout/bq_clkgen.tcl alone, from the kit's nfet_01v8, pfet_01v8
and cap_mim_m3_1 generators and the wiring procedures of layout/draw.tcl. Every transistor is one
finger in its own guard ring (a driver of nf fingers is nf such devices side by side), and the
script places each gate and names each track. `make layout` writes build/layout/bq_clkgen.gds,
`make extracted` writes Magic's extraction (build/extracted/bq_clkgen.spice) and the merged netlist
that signoff/bq_clkgen.toml simulates, and `make drc-clkgen`, `make lvs-clkgen` and `make pex-clkgen`
call `signoff run signoff/bq_clkgen.toml --only` on it. `make doc/bq_clkgen_layout.png` renders
doc/bq_clkgen_layout.png.

## Floorplan

Four rows of gates in signal order, from top to bottom:

| row | gates |
|---|---|
| reset retiming | r1, r2, the master and slave latches, qb, qq and the rstb and rst drivers |
| clock input and phase 1's early path | ick, ickb, the non-overlap nors, a1, wst, the starving current sources, the starved stage, the gap switches, the four gap units, pn, pw and the p1w and p1n drivers |
| phase 1's late path | the p1-lag chain, u1, v2, the non-overlap chain from p1, and the p1b and p1 drivers |
| phase 2 | b1, the p2-lag chain, u2, v4, the non-overlap stage from p2b, and the p2e, p2b and p2 drivers |

In each row the NMOS strip and the PMOS strip face each other across a channel of metal4 tracks
(0.4 um wide at 0.8 um pitch), one track for each net of the row. Every source, drain and gate rises
to its track in metal3, a supply source is strapped in metal2 to the guard ring's rail, and the
devices of a series stack are joined in metal2. Neighbouring rows share their supply rail (metal1,
1.6 um), with the two rows' guard rings 1.2 um apart on it. The nets that change rows (ck, ckb, n2,
fb1, fb2, p1nd) do so on metal3 links left of the gates, where the inputs enter. The drivers sit at
the right end of their rows, and each output leaves once on the right edge, which faces the
integrators' clock lines. The four current sources of the starved stage are one row of equal 2/1
devices, and the gap units u0, u1a, u1b and base are one row of equal 2 by 2 um MIM units beside the
gap switches, their top plates rising in metal4 to the lowest track (y) of the channel.

## Against the budgets

From `signoff run signoff/bq_clkgen.toml` in the clean-clone CI run of commit 652f326 (the README's
results), with the generator extracted (Magic, capacitance only, fingers merged) and the drawn bias.
The clocks testbench loads every clock line with the gates of both integrators and both
common-mode loops, the filter's wire estimate, and each drawn integrator's extracted clock-line
wiring from `make wiring` (bq_int1: p1 49.2, p1b 63.5, p1w 34.4, p1n 27.6, p2 54.0, p2b 67.2, p2e
15.2, rst 39.1 and rstb 11.1 fF; bq_int2: 51.8, 71.3, 36.1, 29.4, 64.6, 78.2, 15.3, 41.5 and
11.1 fF; p1w and p1n as drawn before the split switch was halved, 0.2 fF more than now).

| quantity | tt | ss_cold | ff_hot | budget | status |
|---|---|---|---|---|---|
| phase 2, code 11 (ns) | 28.24 | 26.65 | 29.06 | 26.5 at ss_cold | met |
| phase 1, worst code (ns) | 28.20 | 26.56 | 28.90 | 26 | met |
| non-overlap, every code (ns) | 0.847 | 1.334 | 0.615 | 0.5 at ff_hot | met |
| p1 lag (ns) | 0.786 | 1.284 | 0.579 | 0.5 at ff_hot | met |
| p2 lag (ns) | 0.542 | 0.806 | 0.417 | 0.3 at ff_hot | met |
| gap code 00 to 11 (ns) | 0.88 to 1.50 | 1.24 to 2.20 | 0.67 to 1.09 | | |
| smallest gap step (ns) | 0.185 | 0.293 | 0.125 | 0.1 | met |
| supply current of one generator and its loads (uA) | 99.0 | 88.7 | 115.5 | 300 | met |
| area (um2) | | | | 15,000 | met, 7766 |

Each internal node carries 4 to 7 fF of extracted wiring (about 1 to 1.6 fF of it each device's gate
to its own contacts), and the nets that change rows or feed a driver 15 to 35 fF. The largest are u1
(35.3 fF, 15 fF of it to p1b), u2 (34.1), ckb (30.6), p1nd (28.5), ck (27.7), m (24.7), v4 (24.3),
n2 (23.3) and v2 (22.8); y carries 14.3 fF besides the gap units. The schematic's estimates of
0.3 to 5 fF were four to twenty times too small, and the chains were shortened once the generator
was extracted (doc/failures/bq_clkgen_drawn_wiring.md).

| check | result |
|---|---|
| `make layout` | the cell in about 2 s |
| drc (KLayout deck and Magic's full rules) | no errors |
| lvs (Magic extraction, netgen) | match |
| pex, capacitance only | 896.6 fF of wiring (502 capacitors) |
| area | 7766 um2, 90.7 by 85.6 um |
