# HD3 at ss_cold with the first integrator extracted

With bq_int1 extracted from the layout at commit 2e497ec, the hd3 testbench gives -56.87 dBc at
ss_cold against the -60 dBc limit (output 0.8255 Vppd), and -86.25 dBc at tt. The same ss_cold run
on the schematic, which no longer carries the estimated wire loads of int1, gives -60.05 dBc. The
drawn integrator therefore costs 3.2 dB at the corner where the row had no margin already.

Two runs at ss_cold on edited copies of the extracted netlist (a configuration under build/ that
points bq_int1 at the edited file) looked for the load responsible:

| edit of the extracted netlist | hd3_dbc |
|---|---|
| none | -56.87 |
| outp and outn without their 424 fF to vss | -57.53 |
| vgp and vgn without their 64 parasitic capacitors, the CA plate coupling kept | -54.11 |

Neither the output load nor the summing-node load explains the loss, and removing the summing-node
parasitics makes HD3 worse, so the figure is not set by one capacitance alone. Not fixed: the row stays missed with the extracted integrator at ss_cold.
Runs: build/runs/hd3_ss_cold, hd3_ss_cold_schematic, hd3_ss_cold_expA and hd3_ss_cold_expB, made
with `signoff sim` (the last two with the edited configurations).
