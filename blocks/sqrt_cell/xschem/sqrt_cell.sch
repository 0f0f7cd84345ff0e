v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
T {sqrt_cell: up-down square-root cell (paper's Fig. 7)} 840 -400 0 0 0.3 0.3 {}
T {Loop MA(up) MX(down) MY(up) MZ(down):
VGS(MA) + VGS(MY) = VGS(MX) + VGS(MZ), so sqrt(Ix1) + sqrt(Ix2) = sqrt(I_X) + sqrt(I_Z).
The PMOS mirror M5/M6 gives MZ the current of MX (I_Z = I_X);
MT closes the loop on node dz; MR (triode) lifts q.
I_X = I_Z = (Ix1 + Ix2)/4 + Iz, Iz = 1/2 sqrt(Ix1 Ix2).} 840 -360 0 0 0.22 0.22 {}
T {Output replicas: MX2, MZ2 are one unit
each (half of MX, MZ): iz sinks
(I_X + I_Z)/2 = (Ix1 + Ix2)/4 + Iz.
The user feeds the bias (Ix1 + Ix2)/4
into iz; the rest is Iz.} 840 -220 0 0 0.22 0.22 {}
T {Core units nfet_g5v0d10v5 W = 2.5, L = 20 um:
MA MX MY MZ two units each, MX2 MZ2 one;
MDN: four dummy units at the array ends.} 840 120 0 0 0.22 0.22 {}
T {translinear core} 300 -140 0 0 0.25 0.25 {}
T {PMOS mirror} 380 -300 0 0 0.25 0.25 {}
N 40 -400 620 -400 {lab=vdd}
N 280 -400 280 -370 {lab=vdd}
N 620 -400 620 -370 {lab=vdd}
N 40 400 1160 400 {lab=vss}
N 320 -340 580 -340 {lab=dx}
N 280 -310 280 -30 {lab=dx}
N 280 -270 350 -270 {lab=dx}
N 350 -270 350 -340 {lab=dx}
N 620 -310 620 -30 {lab=dz}
N 180 0 240 0 {lab=ix1}
N 140 -30 140 -100 {lab=ix1}
N 140 -100 210 -100 {lab=ix1}
N 210 -100 210 0 {lab=ix1}
N 40 -100 140 -100 {lab=ix1}
N 520 0 580 0 {lab=ix2}
N 480 -30 480 -100 {lab=ix2}
N 480 -100 550 -100 {lab=ix2}
N 550 -100 550 0 {lab=ix2}
N 40 -200 480 -200 {lab=ix2}
N 480 -200 480 -100 {lab=ix2}
N 280 30 280 80 {lab=q}
N 480 30 480 80 {lab=q}
N 280 80 480 80 {lab=q}
N 380 80 380 120 {lab=q}
N 140 30 140 240 {lab=p}
N 620 30 620 240 {lab=p}
N 140 240 700 240 {lab=p}
N 700 240 700 270 {lab=p}
N 700 330 700 400 {lab=vss}
N 620 -200 780 -200 {lab=dz}
N 780 -200 780 300 {lab=dz}
N 780 300 740 300 {lab=dz}
N 980 -30 980 -100 {lab=iz}
N 1120 -30 1120 -100 {lab=iz}
N 980 -100 1200 -100 {lab=iz}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 -340 0 1 {name=M5
W=20
L=10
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
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -340 0 0 {name=M6
W=20
L=10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 160 0 0 1 {name=MA
W=2.5
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 260 0 0 0 {name=MX
W=2.5
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 0 0 1 {name=MY
W=2.5
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MZ
W=2.5
L=20
nf=1
mult=2
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 360 150 0 0 {name=MR
W=3
L=10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 720 300 0 1 {name=MT
W=20
L=10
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 960 0 0 0 {name=MX2
W=2.5
L=20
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 0 0 0 {name=MZ2
W=2.5
L=20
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
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=MDN
W=2.5
L=20
nf=1
mult=4
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} 40 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} 40 400 0 1 {name=p2 lab=vss}
C {ipin.sym} 40 -100 0 0 {name=p3 lab=ix1}
C {ipin.sym} 40 -200 0 0 {name=p4 lab=ix2}
C {lab_wire.sym} 380 80 0 0 {name=l1 sig_type=std_logic lab=q}
C {lab_wire.sym} 420 240 0 0 {name=l2 sig_type=std_logic lab=p}
C {lab_wire.sym} 420 -340 0 0 {name=l3 sig_type=std_logic lab=dx}
C {lab_wire.sym} 780 -100 0 0 {name=l4 sig_type=std_logic lab=dz}
C {lab_pin.sym} 340 150 0 0 {name=l5 sig_type=std_logic lab=ix2}
C {lab_pin.sym} 380 180 0 1 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 0 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 0 0 1 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 150 0 1 {name=l11 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -340 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 -340 0 1 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 0 0 0 {name=l15 sig_type=std_logic lab=ix1}
C {lab_pin.sym} 980 30 0 1 {name=l16 sig_type=std_logic lab=q}
C {lab_pin.sym} 980 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1080 0 0 0 {name=l18 sig_type=std_logic lab=ix2}
C {lab_pin.sym} 1120 30 0 1 {name=l19 sig_type=std_logic lab=p}
C {lab_pin.sym} 1120 0 0 1 {name=l20 sig_type=std_logic lab=vss}
C {iopin.sym} 1200 -100 0 0 {name=p5 lab=iz}
C {lab_pin.sym} 1280 300 0 0 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 270 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 300 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1320 330 0 1 {name=l24 sig_type=std_logic lab=vss}
