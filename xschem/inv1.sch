v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {inv1: static CMOS inverter of 1 finger; each finger is an nfet of 0.42 um and a pfet of 0.84 um, L = 0.15 um.
W is the total width and nf the fingers; the layout reads both.} -300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=y}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {devices/ipin.sym} -300 -500 0 0 {name=p0 lab=a}
C {devices/opin.sym} -300 -470 0 0 {name=p1 lab=y}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -300 -410 0 0 {name=p3 lab=vss}
