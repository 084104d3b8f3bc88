v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror_p: signed-off pmos cascode mirror, 1:2, M1 4 x 4/4 um, M2 8 x 4/4 um, M3 4 x 16/1 um, M4 8 x 16/1 um, vcas 0.15 V} -120 -200 0 0 0.3 0.3 {}
C {mirror_pmos.sym} 0 0 0 0 {name=x1 w_um=4 l_um=4 wc_um=16 lc_um=1 units=4 k=2}
C {devices/ipin.sym} -120 -20 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} 120 -20 0 0 {name=p2 lab=iout}
C {devices/ipin.sym} -120 0 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} 0 -120 3 0 {name=p4 lab=vdd}
N -120 -20 -40 -20 {lab=iin}
N 40 -20 120 -20 {lab=iout}
N -120 0 -40 0 {lab=vcas}
N 0 -40 0 -120 {lab=vdd}
