v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opens first, 2.7 times the narrow one, kept small since part of its charge leaves through the top-plate gate} 150 -170 0 0 0.2 0.2 {}
T {opens last, alone sets the residual injection} 350 -170 0 0 0.2 0.2 {}
C {iopin.sym} 40 -260 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -230 0 0 {name=p2 lab=b}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=gw}
C {ipin.sym} 40 -170 0 0 {name=p4 lab=gn}
C {iopin.sym} 40 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Mwide
L=0.15
W=2
nf=2
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 220 -280 0 0 {name=l1a lab=a}
C {lab_pin.sym} 180 -250 0 0 {name=l1g lab=gw}
C {lab_pin.sym} 220 -220 0 0 {name=l1b lab=b}
C {lab_pin.sym} 220 -250 0 1 {name=l1s lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 -250 0 0 {name=Mnarrow
L=0.15
W=0.75
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {lab_pin.sym} 420 -280 0 0 {name=l2a lab=a}
C {lab_pin.sym} 380 -250 0 0 {name=l2g lab=gn}
C {lab_pin.sym} 420 -220 0 0 {name=l2b lab=b}
C {lab_pin.sym} 420 -250 0 1 {name=l2s lab=vss}
