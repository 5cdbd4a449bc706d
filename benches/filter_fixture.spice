* supplies through 1 ohm
vsupa supa 0 {vdd}
vsupd supd 0 {vdd}
rsupa supa vdda 1
rsupd supd vddd 1

* clock and reset through 100 ohm, the clock source (clks) is the deck's own
rclk clks clk 100
vrst rsts 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rsts rst_n 100

* static gap code through 1k
vgap1 gap1s 0 {gap1*vdd}
vgap0 gap0s 0 {gap0*vdd}
rgap1 gap1s gap1 1k
rgap0 gap0s gap0 1k

* signal source, 250 ohm a side with 2 pF shunt
rsigp sigp inp 250
rsign sign inn 250
cinp inp 0 2p
cinn inn 0 2p

xdut vdda vddd 0 inp inn outp outn clk rst_n gap1 gap0 bq_filter
cwoutp outp 0 50f
cwoutn outn 0 50f

* output sampler as an ADC would present it: 1 pF of MIM a side behind a transmission gate
* it tracks on ps and psb and is reset to 0.9 V on pr, all three driven by the deck
vadcref adcref 0 0.9
xmsp outp ps csp 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmspb outp psb csp supa sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmsn outn ps csn 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmsnb outn psb csn supa sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrp csp pr adcref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrn csn pr adcref 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcsp1 csp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp2 csp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp3 csp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp4 csp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsp5 csp 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn1 csn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn2 csn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn3 csn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn4 csn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xcsn5 csn 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
