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

* first sample 4 us after reset, 0.2 ns before the clk falling edge begins
* the sample is taken while the output is still held, because the ADC sampler opens during the
* clk edge and a sample in the middle of that edge moved by up to 20 dB with the time step
* a corner at the first sample makes the simulator compute a point there, since linearize took
* a wrong first row when the sample fell between two computed points
vmark mark 0 pwl(0 0 5.04105u 0 5.04115u 1)
rmark mark 0 1k
* on the circuit of commit 7f37d07, at the default tolerance the tt figure fell from -98.5 to
* -90.7 dBc as the step went from 1 to 0.0625 ns, and at reltol=1e-4 it read -90.6 at 0.5 ns and
* -90.7 at 0.25 ns; the README gives the final circuit's figures at both steps
.option reltol=1e-4
.tran 62.5n 21u 5.04105u {tmax}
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
