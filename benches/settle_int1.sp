bluquad settle, first integrator: full-scale input step against a tenfold transfer phase
.include benches/settle_fixture.spice
.control
let t1 = 3.104u
let long = 281.25n

* normal clock
run
let vint1 = v(xdut.mid_p) - v(xdut.mid_n)
meas tran v1start find vint1 at=$&t1
meas tran t1end when v(xdut.p2e)=$&half fall=1 td=$&t1
let t1read = t1end - $&early
meas tran v1end find vint1 at=$&t1read
set v1end = $&v1end
set v1start = $&v1start

* output common mode against vcm and cmc against vbn, settled before the step
let cm1 = 0.5 * (v(xdut.mid_p) + v(xdut.mid_n)) - v(xdut.vcm)
let cmc1 = v(xdut.xint1.cmc) - v(xdut.vbn)
meas tran cm1_v find cm1 at=$&t1
meas tran cmc1_v find cmc1 at=$&t1
let outcm1_mv = 1000 * cm1_v
let cmc1_mv = 1000 * cmc1_v
echo "outcm1_mv = $&outcm1_mv"
echo "cmc1_mv = $&cmc1_mv"

* first integrator's transfer phase stretched; the second integrator's run of benches/settle.sp
* is left out, as no row of this block reads it
alterparam tstr=3.104u
alterparam extra=281.25n
reset
run
let vint1 = v(xdut.mid_p) - v(xdut.mid_n)
meas tran t1ref when v(xdut.p2e)=$&half fall=1 td=$&t1+$&long
let t1refread = t1ref - $&early
meas tran v1ref find vint1 at=$&t1refread
set v1ref = $&v1ref

echo "name v_end v_ref v_start" > settle.txt
echo "1 $v1end $v1ref $v1start" >> settle.txt
.endc
.end
