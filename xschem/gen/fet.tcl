# sourced by the schematic generators in xschem/gen/: one sky130 MOSFET symbol, with junction
# areas and perimeters from the kit's 0.29 um diffusion extension
proc fet_symbol {model name x y w l nf} {
    return "C {sky130_fd_pr/$model.sym} $x $y 0 0 {name=$name
L=$l
W=$w
nf=$nf
mult=1
ad=\"'int((nf+1)/2) * W/nf * 0.29'\"
pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"
as=\"'int((nf+2)/2) * W/nf * 0.29'\"
ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"
nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"
sa=0 sb=0 sd=0
model=$model
spiceprefix=X}"
}
