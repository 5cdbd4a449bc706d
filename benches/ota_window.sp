ota dc gain and saturation over the output window
vdd vdda 0 {vdd}
vid vsd 0 0

xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias
xota vdda 0 inp inn outp outn cmc vbp vbpc vbnc vbn bq_ota

* bench-only common-mode servo in place of bq_cmfb, which needs clocks
bcm cmc 0 v = v(vbn) + 100*((v(outp)+v(outn))/2 - v(vcm))

* the 1 gohm resistors beside the capacitors are a bench-only dc path. Each source sits at
* 2*vcmi - vcm so that the resistive divider leaves both inputs at vcmi. Gain is read from a
* 1 hz ac run at each output level, where the capacitors are open.
cfp outp inn 3.6p
cfn outn inp 3.6p
rfp outp inn 1g
rfn outn inp 1g
cip sp inp 4p
cin sn inn 4p
rip sp inp 1g
rin sn inn 1g
bsp sp0 0 v = 2*v(vcmi) - v(vcm) + v(vsd)/2
bsn sn0 0 v = 2*v(vcmi) - v(vcm) - v(vsd)/2
vsp sp sp0 0 ac 0.5
vsn sn sn0 0 ac 0.5 180
.control
let gain = vector(11)
let margin = vector(11)
let level = vector(11)
let dev = vector(8)
let psrc = vector(11)
let pcas = vector(11)
let ncas = vector(11)
let nsink = vector(11)
let vcm_mid = 0
let vcmi_mid = 0
let gm_pair = 0
let cmc_err_mv = 0
let ocm_err_mv = 0
let tail_ma = 0
let branch_ma = 0
let tail_vsd = 0
let k = 0
while k < 11
  let vset = 0.5 - 0.1*k
  alter vid dc = $&vset
  op
  let level[k] = v(outp) - v(vcm)
  let dev[0] = @m.xota.xmpsp.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xmpsp.msky130_fd_pr__pfet_01v8[vdsat]
  let dev[1] = @m.xota.xmpsn.msky130_fd_pr__pfet_01v8[vds] - @m.xota.xmpsn.msky130_fd_pr__pfet_01v8[vdsat]
  let dev[2] = @m.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xmpcp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let dev[3] = @m.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xota.xmpcn.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  let dev[4] = @m.xota.xmcp.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmcp.msky130_fd_pr__nfet_01v8[vdsat]
  let dev[5] = @m.xota.xmcn.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmcn.msky130_fd_pr__nfet_01v8[vdsat]
  let dev[6] = @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsp.msky130_fd_pr__nfet_01v8[vdsat]
  let dev[7] = @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vds] - @m.xota.xmsn.msky130_fd_pr__nfet_01v8[vdsat]
  let margin[k] = vecmin(dev)
  let psrc[k] = (dev[0] + dev[1] - abs(dev[0] - dev[1]))/2
  let pcas[k] = (dev[2] + dev[3] - abs(dev[2] - dev[3]))/2
  let ncas[k] = (dev[4] + dev[5] - abs(dev[4] - dev[5]))/2
  let nsink[k] = (dev[6] + dev[7] - abs(dev[6] - dev[7]))/2
  if k = 5
    let vcm_mid[0] = v(vcm)
    let vcmi_mid[0] = v(vcmi)
    let gm_pair[0] = @m.xota.xminp.msky130_fd_pr__pfet_01v8[gm]
    let cmc_err_mv[0] = 1000*(v(cmc) - v(vbn))
    let ocm_err_mv[0] = 1000*((v(outp)+v(outn))/2 - v(vcm))
    let tail_ma[0] = 1000*@m.xota.xmt.msky130_fd_pr__pfet_01v8[id]
    let branch_ma[0] = 1000*@m.xota.xmpsp.msky130_fd_pr__pfet_01v8[id]
    let tail_vsd[0] = v(vdda) - v(xota.tail)
    print v(vbp) v(vbpc) v(vbnc) v(vbn) v(vcm) v(vcmi) v(xota.tail) v(xota.fp) v(xota.pp)
  end
  ac lin 1 1 1
  let gain[k] = db(mag((v(outp) - v(outn))/(v(inp) - v(inn))))
  let k = k + 1
end
print level gain margin
let gain_min_db = vecmin(gain)
let vcm = vcm_mid
let sat_margin_mv = 1000*vecmin(margin)
let psrc_margin_mv = 1000*vecmin(psrc)
let pcas_margin_mv = 1000*vecmin(pcas)
let ncas_margin_mv = 1000*vecmin(ncas)
let nsink_margin_mv = 1000*vecmin(nsink)
let gm_ms = 1000*gm_pair
let ota_ma = 2*branch_ma + tail_ma
echo "gain_min_db = $&gain_min_db"
echo "vcm = $&vcm"
echo "sat_margin_mv = $&sat_margin_mv"
echo "psrc_margin_mv = $&psrc_margin_mv"
echo "pcas_margin_mv = $&pcas_margin_mv"
echo "ncas_margin_mv = $&ncas_margin_mv"
echo "nsink_margin_mv = $&nsink_margin_mv"
echo "vcmi = $&vcmi_mid"
echo "gm_ms = $&gm_ms"
echo "ota_ma = $&ota_ma"
echo "cmc_err_mv = $&cmc_err_mv"
echo "ocm_err_mv = $&ocm_err_mv"
echo "tail_vsd = $&tail_vsd"
.endc
.end
