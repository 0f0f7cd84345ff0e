v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {edgecell: test block for the layout gates (tests/t_edge_layout.tcl), not a product block.
NMOS mirror M1 (diode) -> M2, diode-connected PMOS load M3. All W=5 L=2 um.} 40 -380 0 0 0.3 0.3 {}
N 60 -60 140 -60 {lab=in}
N 140 -60 220 -60 {lab=in}
N 220 -60 340 -60 {lab=in}
N 220 -60 220 -30 {lab=in}
N 140 -60 140 0 {lab=in}
N 140 0 180 0 {lab=in}
N 340 -60 340 0 {lab=in}
N 340 0 380 0 {lab=in}
N 420 -170 420 -120 {lab=out}
N 420 -120 420 -30 {lab=out}
N 380 -200 340 -200 {lab=out}
N 340 -200 340 -120 {lab=out}
N 340 -120 420 -120 {lab=out}
N 420 -120 520 -120 {lab=out}
N 420 -230 420 -260 {lab=vdd}
N 420 -200 460 -200 {lab=vdd}
N 460 -200 460 -260 {lab=vdd}
N 420 -260 460 -260 {lab=vdd}
N 460 -260 520 -260 {lab=vdd}
N 220 30 220 60 {lab=vss}
N 220 0 260 0 {lab=vss}
N 260 0 260 60 {lab=vss}
N 420 30 420 60 {lab=vss}
N 420 0 460 0 {lab=vss}
N 460 0 460 60 {lab=vss}
N 220 60 260 60 {lab=vss}
N 260 60 420 60 {lab=vss}
N 420 60 460 60 {lab=vss}
N 460 60 520 60 {lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -200 0 0 {name=M3
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=M1
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 0 0 0 {name=M2
W=5
L=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {ipin.sym} 60 -60 0 0 {name=p1 lab=in}
C {iopin.sym} 520 -120 0 0 {name=p2 lab=out}
C {iopin.sym} 520 -260 0 0 {name=p3 lab=vdd}
C {iopin.sym} 520 60 0 0 {name=p4 lab=vss}
