* 16 MHz clock, high for phase 1, 200 ps edges
vclk clks 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)

* the sampler tracks from tconn after the clk rising edge until the clk falling edge, the earliest
* connection and latest opening the filter allows
vps ps 0 pulse(0 {vdd} {10n+tconn} 200p 200p {31.05n-tconn} 62.5n)
vpsb psb 0 pulse({vdd} 0 {10n+tconn} 200p 200p {31.05n-tconn} 62.5n)
vpr pr 0 pulse(0 {vdd} 43.5n 200p 200p 20n 62.5n)
