* settle testbenches' shared part: the filter, a clock and sampler on one warped time axis,
* the full-scale step, the transient and the instant each output is read; benches/settle.sp,
* settle_int1.sp and settle_int2.sp include it and hold their own measurements
.param trst=1u tconn=1n gap1=1 gap0=1
.param tstep=3.04625u tstr=0 extra=0
.include benches/filter_levels.spice
.include benches/filter_fixture.spice

* clock and sampler on one warped time axis, so that the phase 2 starting at tstr lasts extra longer
.param tper=62.5n
.csparam half={vdd/2}
* each output is read early before p2e's falling edge crosses half the supply: the edge takes about
* 0.3 ns to get there, and the second integrator's output already moves by up to 100 mV/ns at that
* crossing, so a reading on the edge varied with the time step (doc/failures/settle_int2_rc_low.md)
.csparam early=0.5n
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
