# clock input
inv ick clk ckb 1 4 "input buffer, sees the 100 ohm source, pmos wide for the phase-1 end"
inv ickb ckb ck 1 2 "drives both nors and the latches"

# non-overlap pair, fed back from the last phase to fall
nor2 nor1 ckb fb2 n1 2 2 "phase 1 start, held off by p2, nmos wide for the phase-1 end"
nor2 nor2 ck fb1 n2 1 4 "phase 2 start, held off by p1, pmos wide for a fast start"

# phase 1 early edges
inv a1 n1 n1b 1.5 6 "fans out to both early paths, pmos wide for the phase-1 end"
inv wst n1b yw 2 4 "plain copy of the starved stage"
note [fet p stp y n1b vddd 2 0.15 1] "fast rise so p1n rises with p1w"
fet n stn y n1b ys 1 0.15 1
note [fet n sta ys vbclk vss 2 1 1] "copies of the 2/1 bias diode, 10 ua each"
fet n stb ys vbclk vss 2 1 1
note [fet n stc ys vbclk vss 2 1 1] "third and fourth copies pay for the 2 um units and the drawn wiring on y"
fet n std ys vbclk vss 2 1 1
note [fet n sw0 g0s gap0 vss 1 0.15 1] "gap lsb switch"
cap u0 y g0s 2 2 "gap lsb, one unit, the mim generator's smallest"
note [fet n sw1 g1s gap1 vss 2 0.15 1] "gap msb switch, two units"
cap u1a y g1s 2 2 "msb unit a"
cap u1b y g1s 2 2 "msb unit b"
cap base y vss 2 2 "sets the code 00 gap, one unit"

inv pw yw p1wd 1 2 "predriver"
driver dw p1wd p1w 2 4 2 "0.1 pf load"
inv pn y p1nd 0.42 1.5 "skewed high, turns early on the slow ramp"
driver dn p1nd p1n 1 2 1 "0.07 pf load"

# phase 1 top plate, late fall only
inv d1 p1nd z1 0.42 0.84 "light load on p1nd, delay for the p1 lag" 0.3
inv d2 z1 z 0.42 0.84 "delay for the p1 lag, two stages with the drawn wiring" 0.5
nand2 u1 p1nd z u1 1.5 2 "on with p1nd, off after z, light on p1nd"
driver db u1 p1b 12 24 8 "0.6 pf load, the top-plate pmos gates"
inv v2 u1 v2 1.5 3 "puts p1 after p1b"
driver dp v2 p1 4 8 4 "0.2 pf load"
inv f1 p1 f1 0.42 0.84 "non-overlap delay" 0.2
inv f2 f1 fb1 0.42 0.84 "non-overlap delay, two stages with the drawn wiring" 0.2

# phase 2
inv b1 n2 n2b 4 4 "predriver, also drives the p2b nand, nmos wide for a fast start"
driver de n2b p2e 2 8 2 "0.1 pf load, rises fast, falls at the old rate"
inv e1 n2b w1 0.42 0.84 "delay for the p2 lag" 0.3
inv e2 w1 w2 0.42 0.84 "delay for the p2 lag"
nand2 u2 n2b w2 u2 3 8 "on with n2b, off after w2, pmos wide for a fast start"
driver dpb u2 p2b 24 24 8 "0.55 pf load, the shorting and vcm pmos gates, nmos wide for a fast start"
nor2 v4 n2 w1 v4 2 4 "p2 rises straight from n2, falls after w1, nmos wide for a fast start"
driver dq v4 p2 4 16 4 "0.15 pf load, rises with p2b, pmos wide for a fast start"
inv f3 p2b fb2 0.42 0.84 "non-overlap delay, from the last phase-2 gate to open, one stage with the drawn wiring" 0.2

# reset retiming, clear while rst_n is low
inv r1 rst_n rnb 0.5 1 "input buffer"
inv r2 rnb rn 0.5 1 "input buffer"
nand2 ma rn ckb ma 1 1 "master, open while clk is low"
nand3 mb m ck rn mb 1.5 1 "master hold"
nand2 mc rn m mc 1 1 "consensus term, no glitch"
nand3 mm ma mb mc m 1.5 1 "master output"
nand2 sa m ck sa 1 1 "slave, open while clk is high"
nand3 sb q ckb rn sb 1.5 1 "slave hold"
nand2 sc m q sc 1 1 "consensus term, no glitch"
nand3 sq sa sb sc q 1.5 1 "slave output"
inv qb q qb 0.5 1 "predriver"
driver drb qb rstb 2 4 2 "0.1 pf load"
inv qq qb qq 0.5 1 "predriver"
driver dr qq rst 2 4 2 "0.1 pf load"

