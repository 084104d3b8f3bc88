v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_n: signed-off nmos cascode mirror, 1:1, M1 and M2 4 x 2/6 um, M3 and M4 4 x 8/1 um, vcas 1.0 V} -120 -200 0 0 0.3 0.3 {}
C {mirror_nmos.sym} 0 0 0 0 {name=x1 w_um=2 l_um=6 wc_um=8 lc_um=1 units=4 k=1}
C {devices/ipin.sym} -120 -20 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} 120 -20 0 0 {name=p2 lab=iout}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 120 1 0 {name=p4 lab=vss}
N -120 -20 -40 -20 {lab=iin}
N 40 -20 120 -20 {lab=iout}
N -120 0 -40 0 {lab=vcas}
N 0 40 0 120 {lab=vss}
