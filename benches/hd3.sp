bluquad hd3: 187.5 kHz at full scale plus 0.25 dB
.param trst=1u tconn=1n gap1=1 gap0=1
.param amp=0.824 f1=187.5k tmax=0.5n
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

* bin 3 of the 256-sample record, bin 9 for the third harmonic
vcmin cmin 0 0.9
vtonep sigp cmin sin(0 {amp/4} {f1})
vtonen sign cmin sin(0 {-amp/4} {f1})
.save v(inp) v(inn) v(outp) v(outn)

* first sample at a clk falling edge 4 us after reset
* tmax 0.5 ns converges at ss_cold, where the row is decided. At tt and ff_hot the figure is a
* numerical floor that moves by several dB with the step, and only reltol=1e-4 resolves it.
.tran 62.5n 21u 5.04135u {tmax}
.control
run
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata hd3.txt vin vout
.endc
.end
