v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Array of count equal cap_cmim units of w x l in parallel, top plate on top} -160 -160 0 0 0.3 0.3 {}
N 0 -30 0 -60 {lab=top}
N 0 30 0 60 {lab=bottom}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C1
model=cap_cmim
w=w
l=l
m=count
spiceprefix=X}
C {iopin.sym} 0 -60 3 0 {name=p1 lab=top}
C {iopin.sym} 0 60 1 0 {name=p2 lab=bottom}
