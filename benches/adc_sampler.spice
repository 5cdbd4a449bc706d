* output sampler as an ADC would present it: 1 pF of MIM a side behind a transmission gate,
* tracking while ps is high and psb low, reset to adcref while pr is high; shared by the
* transient and the held-phase fixtures so that both load the filter alike
.subckt bq_adcload outp outn ps psb pr adcref vdd vss
* 6/0.15 and 12/0.35 lvt: wide enough that the gate stays well on near 0.9 V at ss_cold, as
* the filter's own top-plate gates
xmsp outp ps csp vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmspb outp psb csp vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsn outn ps csn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsnb outn psb csn vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
* 2/0.15: the reset has all of phase 2 to discharge 1 pF
xmrp csp pr adcref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn csn pr adcref vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* five 10 x 10 um MIM units a side, 1 pF
xcsp1 csp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp2 csp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp3 csp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp4 csp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp5 csp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn1 csn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn2 csn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn3 csn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn4 csn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn5 csn vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10
.ends bq_adcload
