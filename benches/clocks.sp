clock generator phases, gaps and reset at four gap codes

* sources
vclk clksrc 0 pulse(0 {vdd} 5n 0.2n 0.2n 31.05n 62.5n)
vrst rstsrc 0 pwl(0 0 110n 0 110.2n {vdd})
vdd vdd 0 {vdd}

* every generator has its own clock and reset resistor and its own bias cell, as in the filter.
* Four generators on one 100 ohm clock and one vbclk read the code-11 gap 0.36 ns short at tt.
.subckt clkdrive clksrc rstsrc clk rst_n vbclk vdd
rclk clksrc clk 100
rrst rstsrc rst_n 100
rsb vdd vdda 1
xbias vdda 0 vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias
.ends clkdrive

* one generator per gap code, gap1 first
vs00 s00 0 {vdd}
rs00 s00 vddd00 1
xd00 clksrc rstsrc clk_00 rst_n_00 vbclk_00 vdd clkdrive
x00 vddd00 0 clk_00 rst_n_00 0 0 vbclk_00 p1_00 p1b_00 p1w_00 p1n_00 p2_00 p2b_00 p2e_00 rst_00 rstb_00 bq_clkgen
vs01 s01 0 {vdd}
rs01 s01 vddd01 1
xd01 clksrc rstsrc clk_01 rst_n_01 vbclk_01 vdd clkdrive
x01 vddd01 0 clk_01 rst_n_01 0 vdd vbclk_01 p1_01 p1b_01 p1w_01 p1n_01 p2_01 p2b_01 p2e_01 rst_01 rstb_01 bq_clkgen
vs10 s10 0 {vdd}
rs10 s10 vddd10 1
xd10 clksrc rstsrc clk_10 rst_n_10 vbclk_10 vdd clkdrive
x10 vddd10 0 clk_10 rst_n_10 vdd 0 vbclk_10 p1_10 p1b_10 p1w_10 p1n_10 p2_10 p2b_10 p2e_10 rst_10 rstb_10 bq_clkgen
vs11 s11 0 {vdd}
rs11 s11 vddd11 1
xd11 clksrc rstsrc clk_11 rst_n_11 vbclk_11 vdd clkdrive
x11 vddd11 0 clk_11 rst_n_11 vdd vdd vbclk_11 p1_11 p1b_11 p1w_11 p1n_11 p2_11 p2b_11 p2e_11 rst_11 rstb_11 bq_clkgen

* line loads. cg is the gates of both integrators and both common-mode loops (a charge integral
* over each line's swing at tt gave p1 77, p1b 463, p2 88, p2b 140, p2e 39, rst 10 and rstb 7 fF,
* and p1w 39 and p1n 15 fF before the split switches were halved, scaled to 20 and 8), the wire estimate of bq_filter (40 fF on each phase line, 20 fF on each reset
* line) and margin. cw1 and cw2 are the drawn integrators' extracted wiring (layout/wiring.tcl).
.subckt lineload p1 p1b p1w p1n p2 p2b p2e rst rstb
cgp1 p1 0 136f
cw1p1 p1 0 49.2f
cw2p1 p1 0 51.8f
cgp1b p1b 0 519f
cw1p1b p1b 0 63.5f
cw2p1b p1b 0 71.3f
cgp1w p1w 0 65f
cw1p1w p1w 0 34.4f
cw2p1w p1w 0 36.1f
cgp1n p1n 0 54f
cw1p1n p1n 0 27.6f
cw2p1n p1n 0 29.4f
cgp2 p2 0 131f
cw1p2 p2 0 54.0f
cw2p2 p2 0 64.6f
cgp2b p2b 0 425f
cw1p2b p2b 0 67.2f
cw2p2b p2b 0 78.2f
cgp2e p2e 0 79f
cw1p2e p2e 0 15.2f
cw2p2e p2e 0 15.3f
cgrst rst 0 33f
cw1rst rst 0 39.1f
cw2rst rst 0 41.5f
cgrstb rstb 0 76f
cw1rstb rstb 0 11.1f
cw2rstb rstb 0 11.1f
.ends lineload
xl00 p1_00 p1b_00 p1w_00 p1n_00 p2_00 p2b_00 p2e_00 rst_00 rstb_00 lineload
xl01 p1_01 p1b_01 p1w_01 p1n_01 p2_01 p2b_01 p2e_01 rst_01 rstb_01 lineload
xl10 p1_10 p1b_10 p1w_10 p1n_10 p2_10 p2b_10 p2e_10 rst_10 rstb_10 lineload
xl11 p1_11 p1b_11 p1w_11 p1n_11 p2_11 p2b_11 p2e_11 rst_11 rstb_11 lineload

.control
set num_threads=1
save clk_11 rst_n_11 s00
+ p1_00 p1b_00 p1w_00 p1n_00 p2_00 p2b_00 p2e_00 rst_00 rstb_00 i(vs00)
+ p1_01 p1b_01 p1w_01 p1n_01 p2_01 p2b_01 p2e_01 rst_01 rstb_01 i(vs01)
+ p1_10 p1b_10 p1w_10 p1n_10 p2_10 p2b_10 p2e_10 rst_10 rstb_10 i(vs10)
+ p1_11 p1b_11 p1w_11 p1n_11 p2_11 p2b_11 p2e_11 rst_11 rstb_11 i(vs11)
option method=gear reltol=1e-4
tran 20p 455n

* the last full period runs from the clk rise near 380 ns to the one near 442.5 ns; clk and
* rst_n are read at the code-11 generator, whose drive is that of the others
* every edge time is cleared to zero before its measure, so one that finds nothing reads zero
let vh = v(s00)[0] / 2
let t0 = 375e-9
let t1 = 430e-9
let missing = 0

let ckr0 = 0
meas tran ckr0 when v(clk_11)=$&vh rise=1 td=$&t0
let ckf = 0
meas tran ckf when v(clk_11)=$&vh fall=1 td=$&t0
let ckr1 = 0
meas tran ckr1 when v(clk_11)=$&vh rise=1 td=$&t1
let rstnr = 0
meas tran rstnr when v(rst_n_11)=$&vh rise=1
let ckrst = 0
meas tran ckrst when v(clk_11)=$&vh rise=1 td=$&rstnr
compose times values $&ckr0 $&ckf $&ckr1 $&rstnr $&ckrst
if vecmin(times) <= 0
  echo "error: a clk or rst_n edge was not found"
  let missing = missing + 1
end

* running minima and maxima in ns, min(a, b) = (a + b - abs(a - b)) / 2
let lag1 = 1e3
let lag2 = 1e3
let nonoverlap = 1e3
let ph1 = 1e3
let ph2 = 1e3
let p2off = -1e3
let p1on = -1e3
let p1woff = -1e3
let p2on = -1e3
let idd = 0
let rstok = 1

foreach k 00 01 10 11

  * phase 2 ends and phase 1 starts at the first edge
  let p2ef0 = 0
  meas tran p2ef0 when v(p2e_$k)=$&vh fall=1 td=$&t0
  let p2f0 = 0
  meas tran p2f0 when v(p2_$k)=$&vh fall=1 td=$&t0
  let p2br0 = 0
  meas tran p2br0 when v(p2b_$k)=$&vh rise=1 td=$&t0
  let p1wr0 = 0
  meas tran p1wr0 when v(p1w_$k)=$&vh rise=1 td=$&t0
  let p1nr0 = 0
  meas tran p1nr0 when v(p1n_$k)=$&vh rise=1 td=$&t0
  let p1r0 = 0
  meas tran p1r0 when v(p1_$k)=$&vh rise=1 td=$&t0
  let p1bf0 = 0
  meas tran p1bf0 when v(p1b_$k)=$&vh fall=1 td=$&t0

  * phase 1 ends and phase 2 starts
  let p1wf = 0
  meas tran p1wf when v(p1w_$k)=$&vh fall=1 td=$&t0
  let p1nf = 0
  meas tran p1nf when v(p1n_$k)=$&vh fall=1 td=$&t0
  let p1f = 0
  meas tran p1f when v(p1_$k)=$&vh fall=1 td=$&t0
  let p1br = 0
  meas tran p1br when v(p1b_$k)=$&vh rise=1 td=$&t0
  let p2er = 0
  meas tran p2er when v(p2e_$k)=$&vh rise=1 td=$&t0
  let p2r = 0
  meas tran p2r when v(p2_$k)=$&vh rise=1 td=$&t0
  let p2bf = 0
  meas tran p2bf when v(p2b_$k)=$&vh fall=1 td=$&t0

  * phase 2 ends and phase 1 starts at the second edge
  let p2ef1 = 0
  meas tran p2ef1 when v(p2e_$k)=$&vh fall=1 td=$&t1
  let p2f1 = 0
  meas tran p2f1 when v(p2_$k)=$&vh fall=1 td=$&t1
  let p2br1 = 0
  meas tran p2br1 when v(p2b_$k)=$&vh rise=1 td=$&t1
  let p1wr1 = 0
  meas tran p1wr1 when v(p1w_$k)=$&vh rise=1 td=$&t1
  let p1nr1 = 0
  meas tran p1nr1 when v(p1n_$k)=$&vh rise=1 td=$&t1
  let p1r1 = 0
  meas tran p1r1 when v(p1_$k)=$&vh rise=1 td=$&t1
  let p1bf1 = 0
  meas tran p1bf1 when v(p1b_$k)=$&vh fall=1 td=$&t1

  * reset release
  let rstf = 0
  meas tran rstf when v(rst_$k)=$&vh fall=1
  let rstbr = 0
  meas tran rstbr when v(rstb_$k)=$&vh rise=1

  let iavg = 0
  meas tran iavg avg i(vs$k) from=$&ckr0 to=$&ckr1

  compose times values $&p2ef0 $&p2f0 $&p2br0 $&p1wr0 $&p1nr0 $&p1r0 $&p1bf0 $&p1wf $&p1nf $&p1f $&p1br $&p2er $&p2r $&p2bf $&p2ef1 $&p2f1 $&p2br1 $&p1wr1 $&p1nr1 $&p1r1 $&p1bf1 $&rstf $&rstbr
  if vecmin(times) <= 0 or iavg = 0
    echo "error: a measure found nothing for code $k"
    let missing = missing + 1
  end

  compose times values $&p1wr0 $&p1nr0 $&p1r0 $&p1bf0
  let p1on0 = vecmax(times)
  let p1first0 = vecmin(times)
  compose times values $&p1wr1 $&p1nr1 $&p1r1 $&p1bf1
  let p1on1 = vecmax(times)
  let p1first1 = vecmin(times)
  compose times values $&p1wf $&p1nf $&p1f $&p1br
  let p1off = vecmin(times)
  let p1last = vecmax(times)
  compose times values $&p1f $&p1br
  let p1top = vecmin(times)
  compose times values $&p2er $&p2r $&p2bf
  let p2on0 = vecmax(times)
  let p2first = vecmin(times)
  compose times values $&p2ef0 $&p2f0 $&p2br0
  let p2last0 = vecmax(times)
  compose times values $&p2f0 $&p2br0
  let p2top0 = vecmin(times)
  compose times values $&p2ef1 $&p2f1 $&p2br1
  let p2off1 = vecmin(times)
  let p2last1 = vecmax(times)
  compose times values $&p2f1 $&p2br1
  let p2top1 = vecmin(times)

  let gap_$k = (p1nf - p1wf) * 1e9

  let a = (p1top - p1nf) * 1e9
  let lag1 = (lag1 + a - abs(lag1 - a)) / 2
  let a = (p2top0 - p2ef0) * 1e9
  let lag2 = (lag2 + a - abs(lag2 - a)) / 2
  let a = (p2top1 - p2ef1) * 1e9
  let lag2 = (lag2 + a - abs(lag2 - a)) / 2

  let a = (p1first0 - p2last0) * 1e9
  let nonoverlap = (nonoverlap + a - abs(nonoverlap - a)) / 2
  let a = (p2first - p1last) * 1e9
  let nonoverlap = (nonoverlap + a - abs(nonoverlap - a)) / 2
  let a = (p1first1 - p2last1) * 1e9
  let nonoverlap = (nonoverlap + a - abs(nonoverlap - a)) / 2

  let a = (p1off - p1on0) * 1e9
  let ph1 = (ph1 + a - abs(ph1 - a)) / 2
  let a = (p2off1 - p2on0) * 1e9
  let ph2 = (ph2 + a - abs(ph2 - a)) / 2
  let ph2_$k = a

  let a = (p2ef1 - ckr1) * 1e9
  let p2off = (p2off + a + abs(p2off - a)) / 2
  let a = (p1on1 - ckr1) * 1e9
  let p1on = (p1on + a + abs(p1on - a)) / 2
  let a = (p1wf - ckf) * 1e9
  let p1woff = (p1woff + a + abs(p1woff - a)) / 2
  let a = (p2er - ckf) * 1e9
  let p2on = (p2on + a + abs(p2on - a)) / 2
  let a = -iavg * 1e6
  let idd = (idd + a + abs(idd - a)) / 2

  * rst and rstb start asserted and release within 3 ns of the first clk rise after rst_n
  if rstf < ckrst or rstf > ckrst + 3e-9 or rstbr < ckrst or rstbr > ckrst + 3e-9
    let rstok = 0
  end
  if v(rst_$k)[0] < vh or v(rstb_$k)[0] > vh
    let rstok = 0
  end
end

let a = gap_01 - gap_00
let b = gap_10 - gap_01
let steps = (a + b - abs(a - b)) / 2
let a = gap_11 - gap_10
let steps = (steps + a - abs(steps - a)) / 2

if missing > 0
  echo "error: $&missing measure groups failed, no figures printed"
else
  echo "gap_00_ns = $&gap_00"
  echo "gap_01_ns = $&gap_01"
  echo "gap_10_ns = $&gap_10"
  echo "gap_11_ns = $&gap_11"
  echo "gap_step_ns = $&steps"
  echo "p1_lag_ns = $&lag1"
  echo "p2_lag_ns = $&lag2"
  echo "nonoverlap_ns = $&nonoverlap"
  echo "ph1_ns = $&ph1"
  echo "ph2_ns = $&ph2"
  echo "ph2_11_ns = $&ph2_11"
  echo "t_rise_p2off_ns = $&p2off"
  echo "t_rise_p1on_ns = $&p1on"
  echo "t_fall_p1woff_ns = $&p1woff"
  echo "t_fall_p2on_ns = $&p2on"
  echo "rst_ok = $&rstok"
  echo "idd_ua = $&idd"
end
.endc
.end
