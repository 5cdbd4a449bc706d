* bluquad: second-order low-pass, 1 MHz corner, 16 MHz clock
.subckt bq_filter vdda vddd vss inp inn outp outn clk rst_n gap1 gap0
Xbias vdda vss vbp vbpc vbnc vbn vbclk vcm vcmi bq_bias
Xclk vddd vss clk rst_n gap1 gap0 vbclk p1 p1b p1w p1n p2 p2b p2e rst rstb bq_clkgen

* C4 takes the output crossed, which closes the loop with negative feedback
Xint1 vdda vss inp inn outn outp mid_p mid_n vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb bq_int1
Xint2 vdda vss mid_p mid_n outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb bq_int2

* estimated wire loads: phase lines across both arrays, bias lines, and the crossing
Cwp1 p1 vss 40f
Cwp1b p1b vss 40f
Cwp1w p1w vss 40f
Cwp1n p1n vss 40f
Cwp2 p2 vss 40f
Cwp2b p2b vss 40f
Cwp2e p2e vss 40f
Cwrst rst vss 20f
Cwrstb rstb vss 20f
Cwvbp vbp vss 20f
Cwvbpc vbpc vss 20f
Cwvbnc vbnc vss 20f
Cwvbn vbn vss 20f
Cwvcm vcm vss 30f
Cwvcmi vcmi vss 30f
Cwmidp mid_p vss 20f
Cwmidn mid_n vss 20f
.ends bq_filter
