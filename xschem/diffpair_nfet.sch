v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {diffpair, nfet: M1 (side A, d1 g1) and M2 (side B, d2 g2) on a common source s, bodies on b.
Each side is w_um in fingers of w_um/fingers, interdigitated ABBA (one row) or cross-coupled (two rows),
with a dummy gate at each row end (M3: drain and source on s, gate on b) and a p-tap ring on b.} -100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=\{l_um\}
W=\{w_um\}
nf=\{fingers\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 1 {name=M2
L=\{l_um\}
W=\{w_um\}
nf=\{fingers\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=g1}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=d1}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=s}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l5 lab=g2}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l6 lab=d2}
C {devices/lab_pin.sym} 280 30 0 0 {name=l7 lab=s}
C {devices/lab_pin.sym} 280 0 0 0 {name=l8 lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=M3
L=\{l_um\}
W=\{w_um/fingers\}
nf=1
mult=\{2*rows\}
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 200 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 20 170 0 1 {name=l11 lab=s}
C {devices/lab_pin.sym} 20 230 0 1 {name=l12 lab=s}
C {devices/lab_pin.sym} 20 200 0 1 {name=l13 lab=b}
C {guardring.sym} 600 0 0 0 {name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=b}
C {devices/iopin.sym} -100 -260 0 1 {name=p1 lab=d1}
C {devices/iopin.sym} -100 -230 0 1 {name=p2 lab=d2}
C {devices/ipin.sym} -100 -200 0 0 {name=p3 lab=g1}
C {devices/ipin.sym} -100 -170 0 0 {name=p4 lab=g2}
C {devices/iopin.sym} -100 -140 0 1 {name=p5 lab=s}
C {devices/iopin.sym} -100 -110 0 1 {name=p6 lab=b}
