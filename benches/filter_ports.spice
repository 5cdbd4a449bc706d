.include benches/adc_sampler.spice
* clock and reset through 100 ohm, the clock source (clks) is the deck's own
rclk clks clk 100
vrst rsts 0 pwl(0 0 {trst} 0 {trst+200p} {vdd})
rrst rsts rst_n 100

* static gap code through 1k
vgap1 gap1s 0 {gap1*vdd}
vgap0 gap0s 0 {gap0*vdd}
rgap1 gap1s gap1 1k
rgap0 gap0s gap0 1k

* signal source, 250 ohm a side with 2 pF shunt
rsigp sigp inp 250
rsign sign inn 250
cinp inp 0 2p
cinn inn 0 2p

xdut vdda vddd 0 inp inn outp outn clk rst_n gap1 gap0 bq_filter
cwoutp outp 0 50f
cwoutn outn 0 50f

* output sampler as an ADC would present it, tracking on ps and psb and reset to 0.9 V on pr,
* all three driven by the deck
vadcref adcref 0 0.9
xadc outp outn ps psb pr adcref supa 0 bq_adcload
