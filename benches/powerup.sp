bluquad powerup: both supplies from zero with the clock running, reset held, then a 187.5 kHz tone
.param tramp=1u
* rst_n held low this long after the ramp, the shortest reset after power-up that the pin table allows
.param thold=10u
.param trst={tramp+thold} tconn=1n gap1=1 gap0=1
.param amp=0.4 f1=187.5k
.include benches/filter_levels.spice
.include benches/filter_ports.spice
.include benches/filter_clocks.spice

* both supplies from zero through 1 ohm, with the clock, the gap code and the input already there
vsupa supa 0 pwl(0 0 {tramp} {vdd})
vsupd supd 0 pwl(0 0 {tramp} {vdd})
rsupa supa vdda 1
rsupd supd vddd 1

vcmin cmin 0 0.9
vtonep sigp cmin sin(0 {amp/4} {f1})
vtonen sign cmin sin(0 {-amp/4} {f1})

* one row a clock period, 0.2 ns before each clk falling edge begins, as the hd3 testbench samples;
* tramp and thold are whole clock periods, so the record starts on a row 4 us after the release
.csparam ramp_end={tramp}
.csparam release={trst}
.csparam stop={trst+4u+128*62.5n}
.save v(inp) v(inn) v(outp) v(outn) v(xdut.vcm) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn)
.control
set num_threads=1
tran 62.5n $&stop 41.05n 1n
linearize v(inp) v(inn) v(outp) v(outn) v(xdut.vcm) v(xdut.vbp) v(xdut.vbpc) v(xdut.vbnc) v(xdut.vbn)
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
let outcm = 0.5 * (v(outp) + v(outn)) - v(xdut.vcm)
let vbp = v(xdut.vbp)
let vbpc = v(xdut.vbpc)
let vbnc = v(xdut.vbnc)
let vbn = v(xdut.vbn)
set wr_singlescale
set wr_vecnames
wrdata powerup.txt vin vout outcm vbp vbpc vbnc vbn
echo "$&ramp_end $&release" > powerup_times.txt
.endc
.end
