bluquad ramp: the filter's summing nodes and sampled charges over one slow full-scale cycle
.param trst=1u tconn=1n gap1=1 gap0=1 tmax=0.5n
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

* +0.48 V differential from the start, so that the common modes settle from reset at the top of
* the swing, then one 400 kHz cosine cycle from 2.5 us: every level is passed once rising and
* once falling, and the input's slope has no corner
vcmin cmin 0 0.9
vrampp sigp cmin sin(0 0.24 400k 2.5u 0 90)
vrampn sign cmin sin(0 -0.24 400k 2.5u 0 90)

* the bench-only corner makes the simulator compute a point where the record starts
vmark mark 0 pwl(0 0 2.4u 0 2.4001u 1)
rmark mark 0 1k
.option reltol=1e-4
.tran 62.5n 5.07u 2.4u {tmax}
.end
