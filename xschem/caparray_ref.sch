v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray_ref: the block's 4-bit array of 22 um cap_mim_m3_1 units with its ring of dummies} -120 -200 0 0 0.3 0.3 {}
C {caparray4.sym} 0 0 0 0 {name=x1 unit_um=22}
C {devices/iopin.sym} -150 0 0 1 {name=p0 lab=top}
N -150 0 -50 0 {lab=top}
C {devices/iopin.sym} -150 20 0 1 {name=p1 lab=b0}
N -150 20 -50 20 {lab=b0}
C {devices/iopin.sym} -150 40 0 1 {name=p2 lab=b1}
N -150 40 -50 40 {lab=b1}
C {devices/iopin.sym} -150 60 0 1 {name=p3 lab=b2}
N -150 60 -50 60 {lab=b2}
C {devices/iopin.sym} -150 80 0 1 {name=p4 lab=b3}
N -150 80 -50 80 {lab=b3}
C {devices/iopin.sym} -150 100 0 1 {name=p5 lab=vss}
N -150 100 -50 100 {lab=vss}
