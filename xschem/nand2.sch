v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nand2: two-input NAND. The series nfets are 0.64 um and the parallel pfets 0.84 um, L = 0.15 um,
so that the output rises and falls in about the same time.} -300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNA
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=y}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=m}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MPA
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
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MNB
L=0.15
W=0.64
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=m}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MPB
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 lab=y}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=vdd}
C {devices/ipin.sym} -300 -500 0 0 {name=p0 lab=a}
C {devices/ipin.sym} -300 -470 0 0 {name=p1 lab=b}
C {devices/opin.sym} -300 -440 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -410 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -380 0 0 {name=p4 lab=vss}
