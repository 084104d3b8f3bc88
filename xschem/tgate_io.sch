v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_io: signed-off transmission-gate switch, bodies on a, wn 14 um, wp 35 um, l 0.15 um, 2 fingers} -120 -200 0 0 0.3 0.3 {}
N -120 0 -40 0 {lab=a}
N 40 0 120 0 {lab=b}
N 0 40 0 120 {lab=en}
N 0 -120 0 -40 {lab=enb}
N 30 40 30 80 {lab=vss}
C {tgate_tied.sym} 0 0 0 0 {name=x1 wn_um=14 wp_um=35 l_um=0.15 fingers=2}
C {devices/iopin.sym} -120 0 0 1 {name=p1 lab=a}
C {devices/iopin.sym} 120 0 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 120 3 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -120 1 0 {name=p4 lab=enb}
C {devices/iopin.sym} 30 80 1 0 {name=p6 lab=vss}
