v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray_6b: a 6-bit array of 18 um cap_mim_m3_1 units with its ring of dummies} -120 -200 0 0 0.3 0.3 {}
C {caparray6.sym} 0 0 0 0 {name=x1 unit_um=18}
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
C {devices/iopin.sym} -150 100 0 1 {name=p5 lab=b4}
N -150 100 -50 100 {lab=b4}
C {devices/iopin.sym} -150 120 0 1 {name=p6 lab=b5}
N -150 120 -50 120 {lab=b5}
C {devices/iopin.sym} -150 140 0 1 {name=p7 lab=vss}
N -150 140 -50 140 {lab=vss}
