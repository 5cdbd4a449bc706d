bluquad tones: 187.5 kHz and 1 MHz at half full scale each
.param trst=1u tconn=1n gap1=1 gap0=1
.param amp=0.4 f1=187.5k f2=1meg
.include benches/filter_levels.spice
.include benches/filter_fixture.spice
.include benches/filter_clocks.spice

* both tones land on whole bins of the 256-sample record
vcmin cmin 0 0.9
vtonep1 tonep cmin sin(0 {amp/4} {f1})
vtonep2 sigp tonep sin(0 {amp/4} {f2})
vtonen1 tonen cmin sin(0 {-amp/4} {f1})
vtonen2 sign tonen sin(0 {-amp/4} {f2})
.save v(inp) v(inn) v(outp) v(outn)

* first sample 4 us after reset, 0.2 ns before the clk falling edge begins, while the output is
* held, as in the hd3 testbench; the bench-only corner makes the simulator compute that point
vmark mark 0 pwl(0 0 5.04105u 0 5.04115u 1)
rmark mark 0 1k
.tran 62.5n 21u 5.04105u 1n
.control
run
linearize v(inp) v(inn) v(outp) v(outn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
set wr_singlescale
set wr_vecnames
wrdata tones.txt vin vout
.endc
.end
