bluquad settle: full-scale input step, each integrator against a tenfold transfer phase
.include benches/settle_fixture.spice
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
let t1read = t1end - $&early
meas tran v1end find vint1 at=$&t1read
let t2read = t2end - $&early
meas tran v2end find vint2 at=$&t2read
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
let t1refread = t1ref - $&early
meas tran v1ref find vint1 at=$&t1refread
set v1ref = $&v1ref

* second integrator's transfer phase stretched
alterparam tstr=3.1665u
reset
run
let vint2 = v(outp) - v(outn)
meas tran t2ref when v(xdut.p2e)=$&half fall=1 td=$&t2+$&long
let t2refread = t2ref - $&early
meas tran v2ref find vint2 at=$&t2refread
set v2ref = $&v2ref

echo "name v_end v_ref v_start" > settle.txt
echo "1 $v1end $v1ref $v1start" >> settle.txt
echo "2 $v2end $v2ref $v2start" >> settle.txt
.endc
.end
