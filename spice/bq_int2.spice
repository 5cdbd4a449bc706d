* second integrator, damped by C6 on its own output
.subckt bq_int2 vdda vss inp inn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb
Xsc vdda vss inp inn vgp vgn outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a3p a6p bq_sc2
Xota vdda vss vgp vgn outp outn cmc vbp vbpc vbnc vbn bq_ota
Xcmfb vdda vss outp outn cmc vcm vbn p1 p1b p2 p2b rst bq_cmfb
.ends bq_int2
