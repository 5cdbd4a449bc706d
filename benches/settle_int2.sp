bluquad settle, second integrator: full-scale input step against a tenfold transfer phase
.include benches/settle_fixture.spice
.control
let t1 = 3.104u
let t2 = 3.1665u
let long = 281.25n

* normal clock
run
let vint2 = v(outp) - v(outn)
meas tran v2start find vint2 at=$&t2
meas tran t2end when v(xdut.p2e)=$&half fall=1 td=$&t2
let t2read = t2end - $&early
meas tran v2end find vint2 at=$&t2read
set v2end = $&v2end
set v2start = $&v2start

* output common mode against vcm and cmc against vbn, settled before the step
let cm2 = 0.5 * (v(outp) + v(outn)) - v(xdut.vcm)
let cmc2 = v(xdut.xint2.cmc) - v(xdut.vbn)
meas tran cm2_v find cm2 at=$&t1
meas tran cmc2_v find cmc2 at=$&t1
let outcm2_mv = 1000 * cm2_v
let cmc2_mv = 1000 * cmc2_v
echo "outcm2_mv = $&outcm2_mv"
echo "cmc2_mv = $&cmc2_mv"

* second integrator's transfer phase stretched; the first integrator's run of benches/settle.sp
* is left out, as no row of this block reads it
alterparam tstr=3.1665u
alterparam extra=281.25n
reset
run
let vint2 = v(outp) - v(outn)
meas tran t2ref when v(xdut.p2e)=$&half fall=1 td=$&t2+$&long
let t2refread = t2ref - $&early
meas tran v2ref find vint2 at=$&t2refread
set v2ref = $&v2ref

echo "name v_end v_ref v_start" > settle.txt
echo "2 $v2end $v2ref $v2start" >> settle.txt
.endc
.end
