* second integrator's switched-capacitor network
.subckt bq_sc2 vdda vss inp inn vgp vgn outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a3p a6p

* input sampling from the first integrator, C3 = 10 units of 0.2 pF a side
* the lvt pmos is six times the nmos so that the gate's resistance stays between 0.13 and
* 0.47 kohm over vcm +/- 0.2 V at 1.62 V and -40 C. With a 12/24 gate it ran from 0.13 to
* 1 kohm, and the common-mode current still flowing at the end of phase 1 and the wide
* switch's charge draining in the gap left a different error on each side, which was HD3.
XMt3p inp p1 a3p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3pb inp p1b a3p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMt3n inn p1 a3n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt3nb inn p1b a3n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XC3p_1 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_2 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_3 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_4 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_5 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_6 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_7 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_8 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_9 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3p_10 b3p a3p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_1 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_2 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_3 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_4 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_5 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_6 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_7 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_8 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_9 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC3n_10 b3n a3n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xb3p b3p vcmi p1w p1n vss bq_swsplit
Xb3n b3n vcmi p1w p1n vss bq_swsplit
* plates shorted in phase 2 so no common-mode charge moves, in series with the transfer, so
* twice the top-plate gate
XMs3 a3p p2 a3n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMs3b a3p p2b a3n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the shorted plates also go to vcm, which holds the summing nodes' common mode at vcmi,
* wide enough for the plates to reach vcm within phase 2 at ss_cold
XMq3p a3p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq3pb a3p p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMq3n a3n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq3nb a3n p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMg3p b3p p2e vgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3n b3n p2e vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* damping, C6 = 10 units sampling its own output, gate as C3's
XMt6p outp p1 a6p vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt6pb outp p1b a6p vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XMt6n outn p1 a6n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMt6nb outn p1b a6n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=72 ad=20.88 as=20.88 pd=144.58 ps=144.58
XC6p_1 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_2 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_3 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_4 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_5 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_6 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_7 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_8 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_9 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6p_10 b6p a6p sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_1 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_2 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_3 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_4 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_5 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_6 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_7 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_8 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_9 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XC6n_10 b6n a6n sky130_fd_pr__cap_mim_m3_1 W=10 L=10
Xb6p b6p vcmi p1w p1n vss bq_swsplit
Xb6n b6n vcmi p1w p1n vss bq_swsplit
XMs6 a6p p2 a6n vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMs6b a6p p2b a6n vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=32 ad=9.28 as=9.28 pd=64.58 ps=64.58
* the shorted plates also go to vcm, which holds the summing nodes' common mode at vcmi,
* wide enough for the plates to reach vcm within phase 2 at ss_cold
XMq6p a6p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq6pb a6p p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMq6n a6n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMq6nb a6n p2b vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMg6p b6p p2e vgp vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg6n b6n p2e vgn vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrating capacitor, CB = 18 units, top plate on the summing node
XCBp_1 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_2 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_3 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_4 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_5 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_6 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_7 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_8 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_9 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_10 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_11 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_12 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_13 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_14 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_15 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_16 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_17 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBp_18 vgp outn sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_1 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_2 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_3 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_4 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_5 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_6 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_7 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_8 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_9 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_10 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_11 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_12 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_13 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_14 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_15 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_16 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_17 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10
XCBn_18 vgn outp sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* reset clears the integrating capacitors
XMr1p vgp rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr1n vgn rst vcmi vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2p outp rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2pb outp rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2n outn rst vcm vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMr2nb outn rstb vcm vdda sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bq_sc2
