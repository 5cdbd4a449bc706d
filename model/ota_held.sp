* both integrators as in bq_filter with bench-only holds, for the ota fit
.param tedge=1n
.csparam vsupply = {vdd}
.include spice/bq_sc1.spice
.include spice/bq_sc2.spice
.include benches/adc_sampler.spice

vsupa supa 0 {vdd}
vsupd supd 0 {vdd}
rsupa supa vdda 1
rsupd supd vddd 1
vrst rsts 0 {vdd}
rrst rsts rst_n 100
vgap gaps 0 {vdd}
rgap1 gaps gap1 1k
rgap0 gaps gap0 1k

* clock and sampler: held in phase 2 with mode at 0; with mode at 1 held in phase 1 until
* tedge, where clk falls with a 200 ps edge and phase 2 lasts to the end of the run
vmode mode 0 0
vedge edge 0 pwl(0 0 {tedge} 0 {tedge+200p} 1)
vredge redge 0 pwl(0 0 {tedge+2.25n} 0 {tedge+2.45n} 1)
bclk clks 0 v = {vdd}*v(mode)*(1 - v(edge))
bps ps 0 v = {vdd}*v(mode)*(1 - v(edge))
bpsb psb 0 v = {vdd} - v(ps)
bpr pr 0 v = {vdd}*(1 - v(mode)*(1 - v(redge)))
rclk clks clk 100

* input at 0.9 V common mode, 250 ohm with 2 pF a side; vsigp and vsign are altered
vsigp sigp 0 0.9
vsign sign 0 0.9
rsigp sigp inp 250
rsign sign inn 250
cinp inp 0 2p
cinn inn 0 2p

xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias
xclk vddd 0 clk rst_n gap1 gap0 vbclk p1 p1b p1w p1n p2 p2b p2e rst rstb bq_clkgen

* first integrator, C4 fed crossed from the output; 0 V probes between network and ota inputs
xsc1 vdda 0 inp inn outn outp vgp1 vgn1 mid_p mid_n vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a1p a4p bq_sc1
vdp1 vgp1 og1p 0
vdn1 vgn1 og1n 0
idp1 0 og1p 0
idn1 0 og1n 0
xota1 vdda 0 og1p og1n mid_p mid_n cmc1 vbp vbpc vbnc vbn bq_ota
xcmfb1 vdda 0 mid_p mid_n cmc1 vcm vbn p1 p1b p2 p2b rst bq_cmfb

* the drawn first integrator's extracted capacitance as benches/held_fixture.spice lumps it
cxcap vgp1 mid_n 242f
cxcan vgn1 mid_p 242f
cxvgp1 vgp1 0 82f
cxvgn1 vgn1 0 82f
cxoutp1 mid_p 0 326f
cxoutn1 mid_n 0 328f
cxcmc1 cmc1 0 108f

* second integrator
xsc2 vdda 0 mid_p mid_n vgp2 vgn2 outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a3p a6p bq_sc2
vdp2 vgp2 og2p 0
vdn2 vgn2 og2n 0
idp2 0 og2p 0
idn2 0 og2n 0
xota2 vdda 0 og2p og2n outp outn cmc2 vbp vbpc vbnc vbn bq_ota
xcmfb2 vdda 0 outp outn cmc2 vcm vbn p1 p1b p2 p2b rst bq_cmfb

* the drawn second integrator's extracted capacitance as benches/held_fixture.spice lumps it
cxcbp vgp2 outn 178f
cxcbn vgn2 outp 178f
cxvgp2 vgp2 0 88f
cxvgn2 vgn2 0 88f
cxoutp2 outp 0 370f
cxoutn2 outn 0 372f
cxcmc2 cmc2 0 108f

* estimated wire loads as in bq_filter
cwp1 p1 0 40f
cwp1b p1b 0 40f
cwp1w p1w 0 40f
cwp1n p1n 0 40f
cwp2 p2 0 40f
cwp2b p2b 0 40f
cwp2e p2e 0 40f
cwrst rst 0 20f
cwrstb rstb 0 20f
cwvbp vbp 0 20f
cwvbpc vbpc 0 20f
cwvbnc vbnc 0 20f
cwvbn vbn 0 20f
cwvcm vcm 0 30f
cwvcmi vcmi 0 30f
cwmidp mid_p 0 20f
cwmidn mid_n 0 20f
cwoutp outp 0 50f
cwoutn outn 0 50f

vadcref adcref 0 0.9
xadc outp outn ps psb pr adcref supa 0 bq_adcload

* bench-only 1 Gohm holds, because with the clock stopped both loops are open at DC. Each
* summing node pair is servoed so that the differential output meets its target (vt1, vt2).
* Each cmc is held at vbn plus the output common mode's distance from vcm, the level at which
* bq_cmfb's refresh capacitors settle.
* Over a 60 ns transient the holds move well under a femtocoulomb.
vt1 t1 0 0
vt2 t2 0 0
bvgp1 lvgp1 0 v = v(vcmi) - 0.5*(v(mid_p) - v(mid_n) - v(t1))
bvgn1 lvgn1 0 v = v(vcmi) + 0.5*(v(mid_p) - v(mid_n) - v(t1))
bcmc1 lcmc1 0 v = v(vbn) + 0.5*(v(mid_p) + v(mid_n)) - v(vcm)
bvgp2 lvgp2 0 v = v(vcmi) - 0.5*(v(outp) - v(outn) - v(t2))
bvgn2 lvgn2 0 v = v(vcmi) + 0.5*(v(outp) - v(outn) - v(t2))
bcmc2 lcmc2 0 v = v(vbn) + 0.5*(v(outp) + v(outn)) - v(vcm)
va1p la1p 0 0.9
rvgp1 vgp1 lvgp1 1g noisy=0
rvgn1 vgn1 lvgn1 1g noisy=0
rcmc1 cmc1 lcmc1 1g noisy=0
rvgp2 vgp2 lvgp2 1g noisy=0
rvgn2 vgn2 lvgn2 1g noisy=0
rcmc2 cmc2 lcmc2 1g noisy=0
ra1p a1p la1p 1g noisy=0

* With the clock stopped the reset flip-flop keeps either state. 1 kohm pulls each latch node
* that must be high to vddd, and carries no current once reset is released.
rlatch1 xclk.m vddd 1k noisy=0
rlatch2 xclk.q vddd 1k noisy=0

* bench-only AC grounds on the outputs and summing nodes for the capacitance runs, open
* (1e15 ohm) otherwise
.subckt ota_acground node
rground node plate 1e15
cground plate 0 1
.ends ota_acground
xgmid_p mid_p ota_acground
xgmid_n mid_n ota_acground
xgoutp outp ota_acground
xgoutn outn ota_acground
xgvgp1 vgp1 ota_acground
xgvgn1 vgn1 ota_acground
xgvgp2 vgp2 ota_acground
xgvgn2 vgn2 ota_acground
imp1 0 mid_p 0
imn1 0 mid_n 0
imp2 0 outp 0
imn2 0 outn 0

* one MIM unit alone, for the corner's unit capacitance
vunit unit 0 0.5
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 W=10 L=10
