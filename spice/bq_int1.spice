* first integrator: switched-capacitor network, OTA and common-mode loop
.subckt bq_int1 vdda vss inp inn fbp fbn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb
Xsc vdda vss inp inn fbp fbn vgp vgn outp outn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb a1p a4p bq_sc1
Xota vdda vss vgp vgn outp outn cmc vbp vbpc vbnc vbn bq_ota
Xcmfb vdda vss outp outn cmc vcm vbn p1 p1b p2 p2b rst bq_cmfb
.ends bq_int1
