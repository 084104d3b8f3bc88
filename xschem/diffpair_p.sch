v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair_p: signed-off pfet pair, 120 um / 0.5 um a side in 4 fingers, one row, the comparators' input pair} -120 -200 0 0 0.3 0.3 {}
C {diffpair_pfet.sym} 0 0 0 0 {name=x1 w_um=120 l_um=0.5 fingers=4 rows=1}
C {devices/iopin.sym} -20 -120 3 0 {name=p1 lab=d1}
C {devices/iopin.sym} 20 -120 3 0 {name=p2 lab=d2}
C {devices/ipin.sym} -120 -20 0 0 {name=p3 lab=g1}
C {devices/ipin.sym} -120 20 0 0 {name=p4 lab=g2}
C {devices/iopin.sym} 0 120 1 0 {name=p5 lab=s}
C {devices/iopin.sym} 0 -160 3 0 {name=p6 lab=b}
N -20 -120 -20 -40 {lab=d1}
N 20 -120 20 -40 {lab=d2}
N -120 -20 -40 -20 {lab=g1}
N -120 20 -40 20 {lab=g2}
N 0 40 0 120 {lab=s}
N 0 -160 0 -40 {lab=b}
