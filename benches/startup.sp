bias start-up from zero supply
* writes startup_1us.txt and startup_100us.txt in the run folder, each with the columns
* time (s), ibias (A, beta multiplier branch, drain current of xbias.xmb1), iclk (A, vbclk
* diode, xbias.xmv6) and v(vdda) (V), one shared time scale with a header line of names.
* prints ibias_op_ua and iclk_op_ua, the conducting operating point at the final supply, and
* writes that ibias and iclk (A) to startup_ref.txt as the references for meas/startup.tcl.
.param tramp = 1u
vdd vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias

* both otas as gate loads on the bias lines
xota1 vdda 0 vcmi vcmi out1p out1n vbn vbp vbpc vbnc vbn bq_ota
xota2 vdda 0 vcmi vcmi out2p out2n vbn vbp vbpc vbnc vbn bq_ota

.control
set wr_singlescale
set wr_vecnames
save @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms6.msky130_fd_pr__nfet_01v8[id] vdda vbp vbpc vbnc vbn vbclk vcm vcmi

op
let ibias_op_ua = 1e6*@m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let iclk_op_ua = 1e6*@m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id]
echo "ibias_op_ua = $&ibias_op_ua"
let iref = @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
if abs(iref) < 1u
  echo "Error: the reference operating point is not the conducting one"
end
let irefclk = @m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id]
if abs(irefclk) < 1u
  echo "Error: the clock reference's operating point is not the conducting one"
end
echo "$&iref $&irefclk" > startup_ref.txt
echo "iclk_op_ua = $&iclk_op_ua"
print v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbclk) v(vcm) v(vcmi) @m.xbias.xms3.msky130_fd_pr__nfet_01v8[id] @m.xbias.xms6.msky130_fd_pr__nfet_01v8[id]

tran 10n 30u
let ibias = @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let iclk = @m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id]
wrdata startup_1us.txt ibias iclk v(vdda)
let last = length(ibias) - 1
let ibias_end_1us_ua = 1e6*ibias[last]
echo "ibias_end_1us_ua = $&ibias_end_1us_ua"

alterparam tramp = 100u
reset
save @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id] @m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id] vdda
tran 100n 130u
let ibias = @m.xbias.xmb1.msky130_fd_pr__nfet_01v8[id]
let iclk = @m.xbias.xmv6.msky130_fd_pr__nfet_01v8[id]
wrdata startup_100us.txt ibias iclk v(vdda)
let last = length(ibias) - 1
let ibias_end_100us_ua = 1e6*ibias[last]
echo "ibias_end_100us_ua = $&ibias_end_100us_ua"
.endc
.end
