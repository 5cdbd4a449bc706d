bluquad offset: inputs shorted at 0.9 V, one mismatch sample a run
.param trst=1u tconn=1n gap1=1 gap0=1
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

vcmin cmin 0 0.9
vshortp sigp cmin 0
vshortn sign cmin 0
.save v(inp) v(inn) v(outp) v(outn)

* 16 samples at clk falling edges from 1.6 us after reset
.tran 62.5n 3.6u 2.60385u 1n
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
