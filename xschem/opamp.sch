v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {opamp: two-stage Miller op-amp for vcm = 0.45 V; inn is the inverting input. ibias (2 uA) into MB1 sets every current:
MB2/MB3 give vbp for MP7 (40 uA, the second stage's load), MB4 (1 uA into MB5, the cascode bias vcas) and MB6 (1 uA into MR2/MR1, vr);
MB2T/MB3T give vbt for the tail MT (10 uA). x1: pfet pair 80/0.35 a side, its body on the tail; x2: nmos wide-swing cascode mirror load
of short devices, so that its pole stays far above the unity-gain frequency. MN6: second stage. Cc (1.2 pF MIM) from out through the
triode MZ to o1. MR1 runs at about half MN6's current density, so vrm follows o1; MR2 has the length of MZ's fingers and 0.9 of their width, so MZ's
resistance follows 1/gm6 over the corners. The long MR2 and MZ have the lower threshold that keeps vr below vdd at ss and -40 C.} -400 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB1
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB2
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MB2T
L=2
W=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MB3
L=1
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MB3T
L=1
W=6
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MB4
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MB5
L=8
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MB6
L=1
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR2
L=2
W=4.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MR1
L=0.6
W=2.7
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -400 0 0 {name=MT
L=1
W=30
nf=5
mult=1
model=pfet_01v8
spiceprefix=X
}
C {diffpair_pfet.sym} 1100 -200 0 0 {name=x1 w_um=80 l_um=0.35 fingers=8 rows=2}
C {mirror_nmos.sym} 1100 100 0 0 {name=x2 w_um=2 l_um=1 wc_um=4 lc_um=1 units=4 k=1}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN6
L=0.6
W=50
nf=10
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP7
L=1
W=40
nf=20
mult=1
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MZ
L=2
W=30
nf=6
mult=1
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 200 0 0 {name=CC model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {devices/iopin.sym} -300 -500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -300 -470 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -300 -440 0 0 {name=p2 lab=ibias}
C {devices/ipin.sym} -300 -410 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -300 -380 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -300 -350 0 0 {name=p5 lab=out}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 180 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 30 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l9 lab=vbt}
C {devices/lab_pin.sym} 380 0 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 420 30 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l12 lab=vss}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 lab=vbp}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l18 lab=vbt}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l19 lab=vbt}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=vbp}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l23 lab=vcas}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=vcas}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=vcas}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l30 lab=vbp}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l31 lab=vr}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=vr}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=vr}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=vrm}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 820 170 0 1 {name=l37 lab=vrm}
C {devices/lab_pin.sym} 780 200 0 0 {name=l38 lab=vrm}
C {devices/lab_pin.sym} 820 230 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l40 lab=vss}
C {devices/lab_pin.sym} 1120 -430 0 1 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l42 lab=vbt}
C {devices/lab_pin.sym} 1120 -370 0 1 {name=l43 lab=tail}
C {devices/lab_pin.sym} 1120 -400 0 1 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l45 lab=d1}
C {devices/lab_pin.sym} 1120 -240 0 1 {name=l46 lab=o1}
C {devices/lab_pin.sym} 1060 -220 0 0 {name=l47 lab=inn}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l48 lab=inp}
C {devices/lab_pin.sym} 1100 -160 0 1 {name=l49 lab=tail}
C {devices/lab_pin.sym} 1100 -240 0 1 {name=l50 lab=tail}
C {devices/lab_pin.sym} 1060 80 0 0 {name=l51 lab=d1}
C {devices/lab_pin.sym} 1140 80 0 1 {name=l52 lab=o1}
C {devices/lab_pin.sym} 1060 100 0 0 {name=l53 lab=vcas}
C {devices/lab_pin.sym} 1100 140 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l55 lab=out}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l56 lab=o1}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l58 lab=vss}
C {devices/lab_pin.sym} 1520 -230 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1480 -200 0 0 {name=l60 lab=vbp}
C {devices/lab_pin.sym} 1520 -170 0 1 {name=l61 lab=out}
C {devices/lab_pin.sym} 1520 -200 0 1 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l63 lab=z}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l64 lab=vr}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l65 lab=o1}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l66 lab=vss}
C {devices/lab_pin.sym} 1700 170 0 0 {name=l67 lab=z}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l68 lab=out}
