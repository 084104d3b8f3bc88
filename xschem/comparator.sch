v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator: pmos-input StrongARM with a NOR set-reset latch. st high evaluates: stbr falls at once and turns
the reset nfets off, then the slow stb falls and the tail MT connects tp to vdd, the pair x1 (120 / 0.5 um a side) charges xp and xn, the latch pfets MLA and MLB pass them to op and on,
and MNA and MNB regenerate. st low resets tp, xp, xn, op and on to vss through the nfets on stbr, so that every decision starts from the
same state and the inputs, which float on the look-ahead network, get back the charge that the last one took. q goes high when inp > inn and holds until the next
decision; rst clears q. The pair and the latch pfets (8 / 0.15 um) set the offset in about equal parts. MSN is long, so that the tail turns on over
a few ns: the pair's kick then reaches both inputs while the network's bottom plates are still held by their switches,
and the two nodes, whose switches match only below a few hundred MHz, take it alike.} -300 -900 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 -700 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -200 -670 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -200 -640 0 0 {name=p3 lab=st}
C {devices/ipin.sym} -200 -610 0 0 {name=p4 lab=rst}
C {devices/opin.sym} -200 -580 0 1 {name=p5 lab=q}
C {devices/opin.sym} -200 -550 0 1 {name=p6 lab=qb}
C {devices/iopin.sym} -200 -520 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -200 -490 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MSP
L=0.15
W=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 30 0 1 {name=l9 lab=stb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l10 lab=st}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MSN
L=6
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l13 lab=stb}
C {devices/lab_pin.sym} 180 0 0 0 {name=l14 lab=st}
C {devices/lab_pin.sym} 220 30 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MRSP
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l103 lab=stbr}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l104 lab=st}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -200 0 0 {name=MRSN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l107 lab=stbr}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l108 lab=st}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MT
L=0.15
W=16
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 30 0 1 {name=l17 lab=tp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=stb}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vdd}
C {diffpair_pfet.sym} 600 0 0 0 {name=x1 w_um=120 l_um=0.5 fingers=4 rows=1}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l21 lab=xp}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l22 lab=xn}
C {devices/lab_pin.sym} 560 -20 0 0 {name=l23 lab=inp}
C {devices/lab_pin.sym} 560 20 0 0 {name=l24 lab=inn}
C {devices/lab_pin.sym} 600 40 0 1 {name=l25 lab=tp}
C {devices/lab_pin.sym} 600 -40 0 1 {name=l26 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MLA
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 30 0 1 {name=l27 lab=op}
C {devices/lab_pin.sym} 780 0 0 0 {name=l28 lab=on}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l29 lab=xp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l30 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MLB
L=0.15
W=8
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l31 lab=on}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 lab=op}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l33 lab=xn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNA
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l35 lab=op}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l36 lab=on}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNB
L=0.15
W=1
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l39 lab=on}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l40 lab=op}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l41 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MRTP
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l43 lab=tp}
C {devices/lab_pin.sym} -20 200 0 0 {name=l44 lab=stbr}
C {devices/lab_pin.sym} 20 230 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MRXP
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l47 lab=xp}
C {devices/lab_pin.sym} 180 200 0 0 {name=l48 lab=stbr}
C {devices/lab_pin.sym} 220 230 0 1 {name=l49 lab=vss}
C {devices/lab_pin.sym} 220 200 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MRXN
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l51 lab=xn}
C {devices/lab_pin.sym} 380 200 0 0 {name=l52 lab=stbr}
C {devices/lab_pin.sym} 420 230 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 420 200 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MROP
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l55 lab=op}
C {devices/lab_pin.sym} 580 200 0 0 {name=l56 lab=stbr}
C {devices/lab_pin.sym} 620 230 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 620 200 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MRON
L=0.15
W=0.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l59 lab=on}
C {devices/lab_pin.sym} 780 200 0 0 {name=l60 lab=stbr}
C {devices/lab_pin.sym} 820 230 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 820 200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MQP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l63 lab=q1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l64 lab=op}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MQP2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l67 lab=q2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l68 lab=rst}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l69 lab=q1}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1400 200 0 0 {name=MQP3
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l72 lab=qb}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l73 lab=q2}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MQN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l75 lab=q}
C {devices/lab_pin.sym} -20 400 0 0 {name=l76 lab=op}
C {devices/lab_pin.sym} 20 430 0 1 {name=l77 lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MQN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l79 lab=q}
C {devices/lab_pin.sym} 180 400 0 0 {name=l80 lab=rst}
C {devices/lab_pin.sym} 220 430 0 1 {name=l81 lab=vss}
C {devices/lab_pin.sym} 220 400 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MQN3
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l83 lab=q}
C {devices/lab_pin.sym} 380 400 0 0 {name=l84 lab=qb}
C {devices/lab_pin.sym} 420 430 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 420 400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MBP1
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 430 0 1 {name=l87 lab=b1}
C {devices/lab_pin.sym} 580 400 0 0 {name=l88 lab=on}
C {devices/lab_pin.sym} 620 370 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 620 400 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=MBP2
L=0.15
W=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 430 0 1 {name=l91 lab=qb}
C {devices/lab_pin.sym} 780 400 0 0 {name=l92 lab=q}
C {devices/lab_pin.sym} 820 370 0 1 {name=l93 lab=b1}
C {devices/lab_pin.sym} 820 400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MBN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 370 0 1 {name=l95 lab=qb}
C {devices/lab_pin.sym} 980 400 0 0 {name=l96 lab=on}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l97 lab=vss}
C {devices/lab_pin.sym} 1020 400 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MBN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l99 lab=qb}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l100 lab=q}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l102 lab=vss}
