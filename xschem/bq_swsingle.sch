v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {summed width of the split pair, on the late phase} 150 -170 0 0 0.2 0.2 {}
T {gw is left open for a drop-in swap} 150 -140 0 0 0.2 0.2 {}
C {iopin.sym} 40 -260 0 0 {name=p1 lab=a}
C {iopin.sym} 40 -230 0 0 {name=p2 lab=b}
C {ipin.sym} 40 -200 0 0 {name=p3 lab=gw}
C {ipin.sym} 40 -170 0 0 {name=p4 lab=gn}
C {iopin.sym} 40 -140 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -250 0 0 {name=Msingle
L=0.15
W=2.75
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
C {lab_pin.sym} 180 -250 0 0 {name=l1g lab=gn}
C {lab_pin.sym} 220 -220 0 0 {name=l1b lab=b}
C {lab_pin.sym} 220 -250 0 1 {name=l1s lab=vss}
