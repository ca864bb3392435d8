v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tap ring tied to its supply. The kit's LVS reads ptap1 and ntap1 as wires, so the ring holds no device.} -160 -80 0 0 0.3 0.3 {}
C {iopin.sym} 0 0 0 0 {name=p1 lab=supply}
