bluquad offset: inputs shorted at 0.9 V, one mismatch sample a run
.param trst=1u tconn=1n gap1=1 gap0=1
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

vcmin cmin 0 0.9
vshortp sigp cmin 0
vshortn sign cmin 0
.save v(inp) v(inn) v(outp) v(outn)

* 16 samples from 1.6 us after reset, each 0.2 ns before a clk falling edge begins, as in the
* hd3 testbench; the bench-only corner makes the simulator compute the first point
vmark mark 0 pwl(0 0 2.60355u 0 2.60365u 1)
rmark mark 0 1k
.tran 62.5n 3.6u 2.60355u 1n
.control
run
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata offset.txt vin vout
.endc
.end
