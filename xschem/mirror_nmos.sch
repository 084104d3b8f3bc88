v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror, nmos: wide-swing cascode mirror 1:k. Input iin -> M3 (gate vcas) -> x1 -> M1 (gate iin) -> vss;
output iout -> M4 (gate vcas) -> x2 -> M2 (gate iin) -> vss; bodies on vss.
M1 and M3 have units fingers, M2 and M4 k units; w_um, l_um and wc_um, lc_um are one finger.
M5 and M6: the dummy gates at the ends of the cascode segments (M4 M3 M4), drain and source strapped, gate on vss;
the mirror row's dummies, all on vss, are left out; p-tap ring on vss.} -100 -500 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=\{l_um\}
W=\{w_um*units\}
nf=\{units\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=iin}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=x1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2
L=\{l_um\}
W=\{w_um*k*units\}
nf=\{k*units\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 0 0 0 {name=l5 lab=iin}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l6 lab=x2}
C {devices/lab_pin.sym} 320 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 320 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M3
L=\{lc_um\}
W=\{wc_um*units\}
nf=\{units\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l9 lab=vcas}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l10 lab=iin}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l11 lab=x1}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=M4
L=\{lc_um\}
W=\{wc_um*k*units\}
nf=\{k*units\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l13 lab=vcas}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l14 lab=iout}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l15 lab=x2}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M5
L=\{lc_um\}
W=\{wc_um\}
nf=1
mult=\{2\}
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l18 lab=x1}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l19 lab=x1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -200 0 0 {name=M6
L=\{lc_um\}
W=\{wc_um\}
nf=1
mult=\{4\}
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l22 lab=x2}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l23 lab=x2}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l24 lab=vss}
C {guardring.sym} 1200 0 0 0 {name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l25 lab=vss}
C {devices/ipin.sym} -100 -360 0 0 {name=p1 lab=iin}
C {devices/iopin.sym} -100 -330 0 1 {name=p2 lab=iout}
C {devices/ipin.sym} -100 -300 0 0 {name=p3 lab=vcas}
C {devices/iopin.sym} -100 -270 0 1 {name=p4 lab=vss}
