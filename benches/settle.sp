bluquad settle: full-scale input step, each integrator against a tenfold transfer phase
.param trst=1u tconn=1n gap1=1 gap0=1
.param tstep=3.04625u tstr=0 extra=0
.include benches/filter_levels.spice
.include benches/filter_fixture.spice

* clock and sampler on one warped time axis, so that the phase 2 starting at tstr lasts extra longer
.param tper=62.5n
.csparam half={vdd/2}
.func warp(t) {t < tstr ? t : (t < tstr + extra ? tstr : t - extra)}
.func phase(t, d) {(warp(t) - d) - floor((warp(t) - d) / tper) * tper}
.func square(t, d, w) {min(1, max(0, min(phase(t, d) / 200p, (w + 400p - phase(t, d)) / 200p)))}
bclk clks 0 v = {vdd} * square(time, 10n, 31.05n)
bps ps 0 v = {vdd} * square(time, 10n + tconn, 31.05n - tconn)
bpsb psb 0 v = {vdd} * (1 - square(time, 10n + tconn, 31.05n - tconn))
bpr pr 0 v = {vdd} * square(time, 43.5n, 20n)

* -0.4 V to +0.4 V differential, 5 ns into a phase 2
vsigp sigp 0 pwl(0 0.7 {tstep} 0.7 {tstep+1n} 1.1)
vsign sign 0 pwl(0 1.1 {tstep} 1.1 {tstep+1n} 0.7)
.save v(xdut.mid_p) v(xdut.mid_n) v(outp) v(outn) v(xdut.p2e)
.save v(xdut.vcm) v(xdut.vbn) v(xdut.xint1.cmc) v(xdut.xint2.cmc)

* settling is read to 1e-5 of the step, tighter than the default tolerance resolves
.option reltol=1e-4
.tran 0.1n 3.6u 0 0.25n
.control
let t1 = 3.104u
let t2 = 3.1665u
let long = 281.25n

* normal clock
run
let vint1 = v(xdut.mid_p) - v(xdut.mid_n)
let vint2 = v(outp) - v(outn)
meas tran v1start find vint1 at=$&t1
meas tran v2start find vint2 at=$&t2
meas tran t1end when v(xdut.p2e)=$&half fall=1 td=$&t1
meas tran t2end when v(xdut.p2e)=$&half fall=1 td=$&t2
meas tran v1end find vint1 at=$&t1end
meas tran v2end find vint2 at=$&t2end
set v1end = $&v1end

* output common mode against vcm and cmc against vbn, settled before the step
let cm1 = 0.5 * (v(xdut.mid_p) + v(xdut.mid_n)) - v(xdut.vcm)
let cm2 = 0.5 * (v(outp) + v(outn)) - v(xdut.vcm)
let cmc1 = v(xdut.xint1.cmc) - v(xdut.vbn)
let cmc2 = v(xdut.xint2.cmc) - v(xdut.vbn)
meas tran cm1_v find cm1 at=$&t1
meas tran cm2_v find cm2 at=$&t1
meas tran cmc1_v find cmc1 at=$&t1
meas tran cmc2_v find cmc2 at=$&t1
let outcm1_mv = 1000 * cm1_v
let outcm2_mv = 1000 * cm2_v
let cmc1_mv = 1000 * cmc1_v
let cmc2_mv = 1000 * cmc2_v
echo "outcm1_mv = $&outcm1_mv"
echo "outcm2_mv = $&outcm2_mv"
echo "cmc1_mv = $&cmc1_mv"
echo "cmc2_mv = $&cmc2_mv"
set v2end = $&v2end
set v1start = $&v1start
set v2start = $&v2start

* first integrator's transfer phase stretched
alterparam tstr=3.104u
alterparam extra=281.25n
reset
run
let vint1 = v(xdut.mid_p) - v(xdut.mid_n)
meas tran t1ref when v(xdut.p2e)=$&half fall=1 td=$&t1+$&long
meas tran v1ref find vint1 at=$&t1ref
set v1ref = $&v1ref

* second integrator's transfer phase stretched
alterparam tstr=3.1665u
reset
run
let vint2 = v(outp) - v(outn)
meas tran t2ref when v(xdut.p2e)=$&half fall=1 td=$&t2+$&long
meas tran v2ref find vint2 at=$&t2ref
set v2ref = $&v2ref

echo "name v_end v_ref v_start" > settle.txt
echo "1 $v1end $v1ref $v1start" >> settle.txt
echo "2 $v2end $v2ref $v2start" >> settle.txt
.endc
.end
