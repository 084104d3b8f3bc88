v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tgate_tied: nfet M1 (gate en) and pfet M2 (gate enb) in parallel from a to b, both bodies on a.
M1 sits in a p-well isolated by deep n-well, M2 in the n-well around it; W = w_um/fingers per finger, m=fingers.
gr1: p-tap ring on a around M1; gr2: n-tap ring on a around M2; gr3: p-tap ring on vss around both.
a is the driven side. With the switch open, a and b must stay within a diode drop of each other.} -100 -400 0 0 0.3 0.3 {}
N 220 -230 300 -230 {lab=a}
N 300 -230 300 -30 {lab=a}
N 220 -30 300 -30 {lab=a}
N 220 -170 260 -170 {lab=b}
N 260 -170 260 30 {lab=b}
N 220 30 260 30 {lab=b}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1
L=\{l_um\}
W=\{wn_um\}
nf=\{fingers\}
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M2
L=\{l_um\}
W=\{wp_um\}
nf=\{fingers\}
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 180 0 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 220 0 0 1 {name=l2 lab=a}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l3 lab=enb}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l4 lab=a}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l6 lab=b}
C {guardring.sym} 500 0 0 0 {name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {guardring.sym} 500 -200 0 0 {name=gr2 kind=ntap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 460 0 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 460 -200 0 0 {name=l8 lab=a}
C {guardring.sym} 500 200 0 0 {name=gr3 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 460 200 0 0 {name=l9 lab=vss}
C {devices/iopin.sym} -100 -260 0 1 {name=p1 lab=a}
C {devices/iopin.sym} -100 -230 0 1 {name=p2 lab=b}
C {devices/ipin.sym} -100 -200 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -100 -170 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} -100 -140 0 1 {name=p6 lab=vss}
