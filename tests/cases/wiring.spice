* hand-written extraction for tests/wiring.test, in bq_int1's net names; values in fF where
* they carry a suffix, in farads otherwise
.subckt bq_int1 vdda vss inp inn fbp fbn outp outn vbp vbpc vbnc vbn vcm vcmi p1 p1b p1w p1n p2 p2b p2e rst rstb
X0 vgp outn sky130_fd_pr__cap_mim_m3_1 l=10 w=10
Cw0 vgp outn 240f
Cw1 vgn outp 2.4e-13
Cw2 vgp vss 50f
Cw3 vgn vss 50f
Cw4 vgp p2e 0.3f
Cw5 vgn p2e 0.3f
Cw6 outp vss 100f
Cw7 outn vss 100f
Cw8 outp outn 20f
Cw9 xsc_b1p vss 80f
Cw10 xsc_b1n vss 80f
Cw11 a1p vss 100f
Cw12 xsc_a1n vss 100f
Cw13 xsc_b4p vss 80f
Cw14 xsc_b4n vss 80f
Cw15 a4p vss 110f
Cw16 xsc_a4n vss 110f
Cw17 xota_fn vss 160f
Cw18 xota_fp vss 150f
Cw19 xota_pn vss 400f
Cw20 xota_pp vss 400f
Cw21 xcmfb_sn vss 8f
Cw22 xcmfb_sp vss 8f
Cw23 xcmfb_sm vss 11f
Cw24 xcmfb_sq vss 11f
Cw25 a1p p1 0.5f
Cw26 a1p p1b 2.0f
Cw27 xsc_a1n p1 0.5f
Cw28 xsc_a1n p1b 2.0f
Cw29 vcm p1 1.2f
Cw30 vcm p2 1.0f
Cw31 vcm p2b 0.2f
Cw32 vcmi p2b 3.5f
Cw33 cmc vss 100f
Cw34 vbp vss 10f
Cw35 vbpc vss 10f
Cw36 vbnc vss 10f
Cw37 vbn vss 10f
Cw38 p1 vss 40f
Cw39 p1b vss 50f
Cw40 p1w vss 30f
Cw41 p1n vss 20f
Cw42 p2 vss 50f
Cw43 p2b vss 55f
Cw44 p2 p2b 12f
Cw45 rst vss 30f
Cw46 rstb vss 10f
Cw47 p2e vss 10f
Cw48 vdda vss 500f
Cw49 inp p1 0.4f
.ends bq_int1
