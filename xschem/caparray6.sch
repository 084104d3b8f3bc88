v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caparray, 6 bits: cap_mim_m3_1 units of unit_um x unit_um, the top plates on top, bit k's bottom plates on bk (1, 1, 2, 4, 8, 16 units), common centroid.
The 28 dummy units of the ring around them are shorted on vss, as drawn; a p-tap ring on vss surrounds all.} -100 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C0 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l0 lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l1 lab=b0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 120 0 0 0 {name=C1 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 120 -30 0 0 {name=l2 lab=top}
C {devices/lab_pin.sym} 120 30 0 0 {name=l3 lab=b1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C2 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l4 lab=top}
C {devices/lab_pin.sym} 240 30 0 0 {name=l5 lab=b2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 360 0 0 0 {name=C3 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 360 -30 0 0 {name=l6 lab=top}
C {devices/lab_pin.sym} 360 30 0 0 {name=l7 lab=b3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 480 0 0 0 {name=C4 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 0 {name=l8 lab=top}
C {devices/lab_pin.sym} 480 30 0 0 {name=l9 lab=b4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C5 model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l10 lab=top}
C {devices/lab_pin.sym} 600 30 0 0 {name=l11 lab=b5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 720 0 0 0 {name=CD model=cap_mim_m3_1 W=\{unit_um\} L=\{unit_um\} MF=28 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 720 30 0 0 {name=l13 lab=vss}
C {guardring.sym} 940 0 0 0 {name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 900 0 0 0 {name=l99 lab=vss}
C {devices/iopin.sym} -200 -260 0 1 {name=p0 lab=top}
C {devices/iopin.sym} -200 -230 0 1 {name=p1 lab=b0}
C {devices/iopin.sym} -200 -200 0 1 {name=p2 lab=b1}
C {devices/iopin.sym} -200 -170 0 1 {name=p3 lab=b2}
C {devices/iopin.sym} -200 -140 0 1 {name=p4 lab=b3}
C {devices/iopin.sym} -200 -110 0 1 {name=p5 lab=b4}
C {devices/iopin.sym} -200 -80 0 1 {name=p6 lab=b5}
C {devices/iopin.sym} -200 -50 0 1 {name=p7 lab=vss}
