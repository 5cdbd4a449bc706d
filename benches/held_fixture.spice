* filter copies with the clock held in each phase, their hold paths, and a clocked copy for the levels
.param trst=1u tconn=4n
.csparam vsupply = {vdd}
.include spice/bq_sc1.spice
.include spice/bq_sc2.spice
.include benches/adc_sampler.spice

* bq_filter with both integrators composed in place, a probe ahead of each ota input and cmc
* probes: 0 V source from the network side to the ota side, current source into the ota side
.subckt bq_heldcopy clks rsts ps psb pr vgp1 vgn1 cmc1 a1p a4p vgp2 vgn2 cmc2 a3p a6p
vsupa supa 0 {vdd}
vsupd supd 0 {vdd}
rsupa supa vdda 1
rsupd supd vddd 1
rclk clks clk 100
rrst rsts rst_n 100
vgap gaps 0 {vdd}
rgap1 gaps gap1 1k
rgap0 gaps gap0 1k

* input source at 0.9 V, 250 ohm with 2 pF a side
vsig sig 0 0.9 ac 0
rsigp sig inp 250
rsign sig inn 250
cinp inp 0 2p
cinn inn 0 2p

xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias
xclk vddd 0 clk rst_n gap1 gap0 vbclk p1 p1b p1w p1n p2 p2b p2e rst rstb bq_clkgen

* first integrator, C4 fed crossed from the output
xsc1 vdda 0 inp inn outn outp vgp1 vgn1 mid_p mid_n vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a1p a4p bq_sc1
vdp1 vgp1 og1p 0 ac 0
vdn1 vgn1 og1n 0 ac 0
idp1 0 og1p 0 ac 0
idn1 0 og1n 0 ac 0
xota1 vdda 0 og1p og1n mid_p mid_n oc1 vbp vbpc vbnc vbn bq_ota
vcp1 cmc1 oc1 0 ac 0
icp1 0 oc1 0 ac 0
xcmfb1 vdda 0 mid_p mid_n cmc1 vcm vbn p1 p1b p2 p2b rst bq_cmfb

* the drawn first integrator's extracted capacitance on the nets this copy reaches, from
* build/extracted/bq_int1.spice: what lies across CA stays across it,
* and the rest of each net's total goes to ground; its inner nets (plates, OTA nodes) get none here
cxcap vgp1 mid_n 242f
cxcan vgn1 mid_p 242f
cxvgp1 vgp1 0 82f
cxvgn1 vgn1 0 82f
cxoutp1 mid_p 0 326f
cxoutn1 mid_n 0 328f
cxcmc1 cmc1 0 108f

* second integrator
xsc2 vdda 0 mid_p mid_n vgp2 vgn2 outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a3p a6p bq_sc2
vdp2 vgp2 og2p 0 ac 0
vdn2 vgn2 og2n 0 ac 0
idp2 0 og2p 0 ac 0
idn2 0 og2n 0 ac 0
xota2 vdda 0 og2p og2n outp outn oc2 vbp vbpc vbnc vbn bq_ota
vcp2 cmc2 oc2 0 ac 0
icp2 0 oc2 0 ac 0
xcmfb2 vdda 0 outp outn cmc2 vcm vbn p1 p1b p2 p2b rst bq_cmfb

* the drawn second integrator's, from build/extracted/bq_int2.spice in the same way, CB in place of CA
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

* output sampler as in the transient benches, reset to 0.9 V
vadcref adcref 0 0.9
xadc outp outn ps psb pr adcref supa 0 bq_adcload
.ends bq_heldcopy

* bench-only 1 Gohm paths from the nodes that only capacitors and off switches hold, to levels
* set from the clocked copy. Noiseless, since no such path exists on the chip.
.subckt bq_hold vgp1 vgn1 cmc1 a1p a4p vgp2 vgn2 cmc2 a3p a6p
vvgp1 lvgp1 0 0.2
vvgn1 lvgn1 0 0.2
vcmc1 lcmc1 0 0.6
va1p la1p 0 0.9
va4p la4p 0 0.9
vvgp2 lvgp2 0 0.2
vvgn2 lvgn2 0 0.2
vcmc2 lcmc2 0 0.6
va3p la3p 0 0.9
va6p la6p 0 0.9
rvgp1 vgp1 lvgp1 1g noisy=0
rvgn1 vgn1 lvgn1 1g noisy=0
rcmc1 cmc1 lcmc1 1g noisy=0
ra1p a1p la1p 1g noisy=0
ra4p a4p la4p 1g noisy=0
rvgp2 vgp2 lvgp2 1g noisy=0
rvgn2 vgn2 lvgn2 1g noisy=0
rcmc2 cmc2 lcmc2 1g noisy=0
ra3p a3p la3p 1g noisy=0
ra6p a6p la6p 1g noisy=0
.ends bq_hold

* phase 1 held: clk high, sampler tracking
vclk1 clks1 0 {vdd}
vrst1 rsts1 0 {vdd}
vps1 ps1 0 {vdd}
vpsb1 psb1 0 0
vpr1 pr1 0 0
xph1 clks1 rsts1 ps1 psb1 pr1 vgp1_ph1 vgn1_ph1 cmc1_ph1 a1p_ph1 a4p_ph1 vgp2_ph1 vgn2_ph1 cmc2_ph1 a3p_ph1 a6p_ph1 bq_heldcopy
xhold1 vgp1_ph1 vgn1_ph1 cmc1_ph1 a1p_ph1 a4p_ph1 vgp2_ph1 vgn2_ph1 cmc2_ph1 a3p_ph1 a6p_ph1 bq_hold

* phase 2 held: clk low, sampler open and reset
vclk2 clks2 0 0
vrst2 rsts2 0 {vdd}
vps2 ps2 0 0
vpsb2 psb2 0 {vdd}
vpr2 pr2 0 {vdd}
xph2 clks2 rsts2 ps2 psb2 pr2 vgp1_ph2 vgn1_ph2 cmc1_ph2 a1p_ph2 a4p_ph2 vgp2_ph2 vgn2_ph2 cmc2_ph2 a3p_ph2 a6p_ph2 bq_heldcopy
xhold2 vgp1_ph2 vgn1_ph2 cmc1_ph2 a1p_ph2 a4p_ph2 vgp2_ph2 vgn2_ph2 cmc2_ph2 a3p_ph2 a6p_ph2 bq_hold

* clocked copy, 16 MHz with 200 ps edges, reset released at trst
vclkr clksr 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
vrstr rstsr 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
vpsr psr 0 pulse(0 {vdd} {10n+tconn} 200p 200p {31.05n-tconn} 62.5n)
vpsbr psbr 0 pulse({vdd} 0 {10n+tconn} 200p 200p {31.05n-tconn} 62.5n)
vprr prr 0 pulse(0 {vdd} 43.5n 200p 200p 20n 62.5n)
xrun clksr rstsr psr psbr prr vgp1_run vgn1_run cmc1_run a1p_run a4p_run vgp2_run vgn2_run cmc2_run a3p_run a6p_run bq_heldcopy

* With the clock stopped the reset flip-flop keeps either state, in its master (phase 1) or its
* slave (phase 2). A .nodeset is lost once the .op falls back to gmin stepping, so 1 kohm pulls
* the latch node that must be high to vddd. It carries no current in the right state.
rlatch1 xph1.xclk.m xph1.vddd 1k noisy=0
rlatch2 xph2.xclk.q xph2.vddd 1k noisy=0

.save v(vgp1_run) v(vgn1_run) v(cmc1_run) v(a1p_run) v(a4p_run)
.save v(vgp2_run) v(vgn2_run) v(cmc2_run) v(a3p_run) v(a6p_run)
.save v(xrun.mid_p) v(xrun.mid_n) v(xrun.outp) v(xrun.outn)
.save v(vgp1_ph1) v(vgn1_ph1) v(cmc1_ph1) v(a1p_ph1) v(a4p_ph1)
.save v(vgp2_ph1) v(vgn2_ph1) v(cmc2_ph1) v(a3p_ph1) v(a6p_ph1)
.save v(vgp1_ph2) v(vgn1_ph2) v(cmc1_ph2) v(a1p_ph2) v(a4p_ph2)
.save v(vgp2_ph2) v(vgn2_ph2) v(cmc2_ph2) v(a3p_ph2) v(a6p_ph2)
.save v(xph1.p1) v(xph1.p1b) v(xph1.p1w) v(xph1.p1n) v(xph1.p2) v(xph1.p2b) v(xph1.p2e) v(xph1.rst) v(xph1.rstb)
.save v(xph2.p1) v(xph2.p1b) v(xph2.p1w) v(xph2.p1n) v(xph2.p2) v(xph2.p2b) v(xph2.p2e) v(xph2.rst) v(xph2.rstb)
.save v(xph1.mid_p) v(xph1.mid_n) v(xph1.outp) v(xph1.outn) v(xph2.mid_p) v(xph2.mid_n) v(xph2.outp) v(xph2.outn)
.save v(xph1.vcm) v(xph2.vcm)
.save v(xph1.og1p) v(xph1.og1n) v(xph1.oc1) v(xph1.og2p) v(xph1.og2n) v(xph1.oc2)
.save v(xph2.og1p) v(xph2.og1n) v(xph2.oc1) v(xph2.og2p) v(xph2.og2n) v(xph2.oc2)
.save v.xph1.vdp1#branch v.xph1.vdn1#branch v.xph1.vcp1#branch v.xph1.vdp2#branch v.xph1.vdn2#branch v.xph1.vcp2#branch
.save v.xph2.vdp1#branch v.xph2.vdn1#branch v.xph2.vcp1#branch v.xph2.vdp2#branch v.xph2.vdn2#branch v.xph2.vcp2#branch

.control
set num_threads=1
let t1 = 2978.5n
let t2 = 2947.25n

* clocked copy: levels just before the clk edges that end phase 1 (t1) and phase 2 (t2)
tran 0.05n 2.98u 2.9u 0.25n
linearize v(vgp1_run) v(vgn1_run) v(cmc1_run) v(a1p_run) v(a4p_run) v(vgp2_run) v(vgn2_run) v(cmc2_run) v(a3p_run) v(a6p_run) v(xrun.mid_p) v(xrun.mid_n) v(xrun.outp) v(xrun.outn)
let step = time[1] - time[0]
let i1 = floor((t1 - time[0])/step + 0.5)
let i2 = floor((t2 - time[0])/step + 0.5)
foreach node vgp1 vgn1 cmc1 a1p a4p vgp2 vgn2 cmc2 a3p a6p
  let level = v({$node}_run)[i1]
  alter v.xhold1.v{$node} dc = $&level
  echo "level at the end of phase 1: {$node} $&level V"
  let level = v({$node}_run)[i2]
  alter v.xhold2.v{$node} dc = $&level
  echo "level at the end of phase 2: {$node} $&level V"
end
let ocm11 = (v(xrun.mid_p)[i1] + v(xrun.mid_n)[i1])/2
let ocm12 = (v(xrun.outp)[i1] + v(xrun.outn)[i1])/2
let ocm21 = (v(xrun.mid_p)[i2] + v(xrun.mid_n)[i2])/2
let ocm22 = (v(xrun.outp)[i2] + v(xrun.outn)[i2])/2
set run = $curplot
setplot const
let ocm_target = vector(4)
let ocm_target[0] = {$run}.ocm11
let ocm_target[1] = {$run}.ocm12
let ocm_target[2] = {$run}.ocm21
let ocm_target[3] = {$run}.ocm22
echo "output common mode, int1 and int2 at the end of phase 1 and 2: $&ocm_target V"
destroy all

* The open common-mode loop turns picoamperes at cmc (gmin, leakage) into tenths of a volt at
* the outputs, so each cmc hold is bisected within 20 mV of its clocked level until the output
* common mode meets the clocked copy's. The held-node check below still applies.
define larger(x, y) (x + y + abs(x - y))/2
define smaller(x, y) (x + y - abs(x - y))/2
let ocm_error = vector(4)
let low = vector(4)
let high = vector(4)
let k = 0
foreach hold v.xhold1.vcmc1 v.xhold1.vcmc2 v.xhold2.vcmc1 v.xhold2.vcmc2
  let low[k] = @{$hold}[dc] - 20m
  let high[k] = @{$hold}[dc] + 20m
  let k = k + 1
end
foreach pass 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let k = 0
  foreach hold v.xhold1.vcmc1 v.xhold1.vcmc2 v.xhold2.vcmc1 v.xhold2.vcmc2
    let level = (low[k] + high[k])/2
    alter {$hold} dc = $&level
    let k = k + 1
  end
  op
  set held = $curplot
  setplot const
  let ocm_error[0] = ({$held}.v(xph1.mid_p) + {$held}.v(xph1.mid_n))/2 - ocm_target[0]
  let ocm_error[1] = ({$held}.v(xph1.outp) + {$held}.v(xph1.outn))/2 - ocm_target[1]
  let ocm_error[2] = ({$held}.v(xph2.mid_p) + {$held}.v(xph2.mid_n))/2 - ocm_target[2]
  let ocm_error[3] = ({$held}.v(xph2.outp) + {$held}.v(xph2.outn))/2 - ocm_target[3]
  let k = 0
  while k < 4
    if ocm_error[k] > 0
      let low[k] = (low[k] + high[k])/2
    else
      let high[k] = (low[k] + high[k])/2
    end
    let k = k + 1
  end
  destroy $held
end
echo "output common mode against the clocked copy: $&ocm_error V"

* held operating point: phases and reset as held, hold levels met, ota devices saturated
op
let phase_err_v = 0
foreach node p1 p1w p1n p2b
  let phase_err_v = larger(phase_err_v, larger(vsupply - v(xph1.{$node}), v(xph2.{$node})))
end
foreach node p1b p2 p2e
  let phase_err_v = larger(phase_err_v, larger(v(xph1.{$node}), vsupply - v(xph2.{$node})))
end
foreach copy xph1 xph2
  let phase_err_v = larger(phase_err_v, larger(v({$copy}.rst), vsupply - v({$copy}.rstb)))
end
if phase_err_v > 0.1*vsupply
  echo "Error: a held copy of bq_clkgen is not in its phase or is in reset, $&phase_err_v V off"
end

let hold_dev_mv = 0
foreach node vgp1 vgn1 cmc1 a1p a4p vgp2 vgn2 cmc2 a3p a6p
  let hold_dev_mv = larger(hold_dev_mv, 1000*abs(v({$node}_ph1) - @v.xhold1.v{$node}[dc]))
  let hold_dev_mv = larger(hold_dev_mv, 1000*abs(v({$node}_ph2) - @v.xhold2.v{$node}[dc]))
end
echo "hold_dev_mv = $&hold_dev_mv"
if hold_dev_mv > 20
  echo "Error: a held node is more than 20 mV from the clocked level"
end

let sat_margin_mv = 1000
foreach ota xph1.xota1 xph1.xota2 xph2.xota1 xph2.xota2
  foreach device xmsp xmspc xmsn xmsnc xmcp xmcn
    let margin = 1000*(@m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vds] - @m.{$ota}.{$device}.msky130_fd_pr__nfet_01v8[vdsat])
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
  foreach device xmt xminp xminn xmpsp xmpsn
    let margin = 1000*(abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8[vdsat]))
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
  foreach device xmpcp xmpcn
    let margin = 1000*(abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.{$ota}.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]))
    let sat_margin_mv = smaller(sat_margin_mv, margin)
  end
end
echo "sat_margin_mv = $&sat_margin_mv"
if sat_margin_mv < 0
  echo "Error: an ota device is out of saturation at the held operating point"
end
.endc
