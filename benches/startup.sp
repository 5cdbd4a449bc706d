bias start-up from zero supply
* writes startup_1us.txt and startup_100us.txt in the run folder, each with the columns
* time (s), ibias (A, the beta multiplier's current through rb), iclk (A, the clock reference's
* current through rv) and v(vdda) (V), one shared time scale with a header line of names.
* prints ibias_op_ua and iclk_op_ua, the conducting operating point at the final supply, and
* writes that ibias and iclk (A) to startup_ref.txt as the references for meas/startup.tcl.
.param tramp = 1u
vdd vdda 0 dc {vdd} pwl(0 0 {tramp} {vdd})

xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias

* currents through rb and rv, read from copies of the same resistors at the same voltage, since the
* drawn block's devices are renumbered; lengths as in xschem/gen/bq_bias.txt
erb rb_copy 0 xbias.rb 0 1
vrb rb_copy rb_meter 0
xrb rb_meter 0 0 sky130_fd_pr__res_high_po_0p35 l=7.59
erv rv_copy 0 xbias.vg 0 1
vrv rv_copy rv_1 0
xrv1 rv_1 rv_2 0 sky130_fd_pr__res_high_po_0p35 l=11.43
xrv2 rv_2 rv_3 0 sky130_fd_pr__res_high_po_0p35 l=11.43
xrv3 rv_3 rv_4 0 sky130_fd_pr__res_high_po_0p35 l=11.43
xrv4 rv_4 rv_5 0 sky130_fd_pr__res_high_po_0p35 l=11.43
xrv5 rv_5 0 0 sky130_fd_pr__res_high_po_0p35 l=11.43

* both integrators on the bias lines: each OTA's gate capacitance at its operating point, the
* largest of tt, ss_cold and ff_hot (pmos gates to vdda, the rest to vss), and each integrator's
* extracted wiring, summed by make extracted
cvbp_gate vbp vdda 55.5p
cvbpc_gate vbpc vdda 36.6p
cvbnc_gate vbnc 0 7.84p
cvbn_gate vbn 0 12.13p
.include build/extracted/bias_loads.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vrb) i(vrv) vdda vbp vbpc vbnc vbn vbclk vcm vcmi

op
let iref = i(vrb)
let irefclk = i(vrv)
let ibias_op_ua = 1e6*iref
let iclk_op_ua = 1e6*irefclk
echo "ibias_op_ua = $&ibias_op_ua"
if abs(iref) < 1u
  echo "Error: the reference operating point is not the conducting one"
end
if abs(irefclk) < 1u
  echo "Error: the clock reference's operating point is not the conducting one"
end
echo "$&iref $&irefclk" > startup_ref.txt
echo "iclk_op_ua = $&iclk_op_ua"
print v(vbp) v(vbpc) v(vbnc) v(vbn) v(vbclk) v(vcm) v(vcmi)
let vcm_mv = 1000*v(vcm)
let vcmi_mv = 1000*v(vcmi)
echo "vcm_mv = $&vcm_mv"
echo "vcmi_mv = $&vcmi_mv"

tran 10n 30u
let ibias = i(vrb)
let iclk = i(vrv)
wrdata startup_1us.txt ibias iclk v(vdda)
let last = length(ibias) - 1
let ibias_end_1us_ua = 1e6*ibias[last]
echo "ibias_end_1us_ua = $&ibias_end_1us_ua"

alterparam tramp = 100u
reset
save i(vrb) i(vrv) vdda
tran 100n 130u
let ibias = i(vrb)
let iclk = i(vrv)
wrdata startup_100us.txt ibias iclk v(vdda)
let last = length(ibias) - 1
let ibias_end_100us_ua = 1e6*ibias[last]
echo "ibias_end_100us_ua = $&ibias_end_100us_ua"
.endc
.end
