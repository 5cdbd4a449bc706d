bluquad power: full-scale tone, clocks running, 16 periods averaged
.param trst=1u tconn=1n gap1=1 gap0=1
.param amp=0.824 f1=187.5k
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

vcmin cmin 0 0.9
vtonep sigp cmin sin(0 {amp/4} {f1})
vtonen sign cmin sin(0 {-amp/4} {f1})
.save i(vsupa) i(vsupd) v(supa)

.tran 0.1n 3.02u 0 1n
.meas tran ia avg i(vsupa) from=2.01u to=3.01u
.meas tran id avg i(vsupd) from=2.01u to=3.01u
.meas tran p_mw param='-(ia + id) * vdd * 1e3'
.end
