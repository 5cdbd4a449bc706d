* first integrator's switched-capacitor network
.subckt bq_sc1 vdda vss inp inn fbp fbn vgp vgn outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a1p a4p

* input sampling, C1 = 5 units of 0.2 pF a side, twice the C4 nmos because the input moves
* while it tracks and a signal-dependent lag shows up as HD3
* the lvt pmos is six times the nmos: at 1.62 V and -40 C a 12/24 gate rises from 0.25 to 1 kohm
* between 0.7 and 0.9 V, and 12/72 stays under 0.47 kohm over the input's 0.7 to 1.1 V
XMt1p inp p1 a1p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt1pb inp p1b a1p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMt1n inn p1 a1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt1nb inn p1b a1n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XC1p_1 b1p a1p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1p_2 b1p a1p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1p_3 b1p a1p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1p_4 b1p a1p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1p_5 b1p a1p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1n_1 b1n a1n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1n_2 b1n a1n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1n_3 b1n a1n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1n_4 b1n a1n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC1n_5 b1n a1n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xb1p b1p vcmi p1w p1n vss bq_swsplit
Xb1n b1n vcmi p1w p1n vss bq_swsplit
* plates shorted in phase 2 so no common-mode charge moves, in series with the transfer, so
* twice the top-plate gate. They float, because the input common mode may differ from vcm.
XMs1 a1p p2 a1n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs1b a1p p2b a1n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMg1p b1p p2e vgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1n b1n p2e vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output feedback, C4 = 5 units, fed crossed from the filter, half the C3 and C6 gate
XMt4p fbp p1 a4p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt4pb fbp p1b a4p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58
XMt4n fbn p1 a4n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMt4nb fbn p1b a4n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=36 ad=10.44 as=10.44 pd=72.58 ps=72.58
XC4p_1 b4p a4p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4p_2 b4p a4p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4p_3 b4p a4p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4p_4 b4p a4p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4p_5 b4p a4p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4n_1 b4n a4n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4n_2 b4n a4n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4n_3 b4n a4n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4n_4 b4n a4n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC4n_5 b4n a4n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xb4p b4p vcmi p1w p1n vss bq_swsplit
Xb4n b4n vcmi p1w p1n vss bq_swsplit
XMs4 a4p p2 a4n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMs4b a4p p2b a4n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
* the shorted plates also go to vcm, which holds the summing nodes' common mode at vcmi,
* wide enough for the plates to reach vcm within phase 2 at ss_cold
XMq4p a4p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq4pb a4p p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq4n a4n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMq4nb a4n p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMg4p b4p p2e vgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg4n b4n p2e vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitor, CA = 24 units, top plate on the summing node
XCAp_1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_17 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_18 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_19 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_20 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_21 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_22 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_23 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAp_24 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_17 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_18 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_19 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_20 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_21 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_22 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_23 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCAn_24 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* reset clears the integrating capacitors
XMr1p vgp rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n vgn rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2pb outp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2nb outn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bq_sc1
