v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lookahead_hi: the look-ahead network of the comparator at 0.2786 V = 13 x (vrefp - vcm) / 14, units of 5 um.
Node s forms vrefn - k w^, w^ = a w - b g u: cw (12 units) samples w against vcm, and the binary cu0 to cu3 (2, 2, 4, 8 units)
sample vin against vcm on the bits that g selects. Node r carries the threshold: cr (13 units) samples vrefp, then vrefn,
and steps to vcm, which puts r at vrefn - k 0.2786 V for the first decision and at vrefn + k 0.2786 V for the second;
cf (15 units) stays on vcm through a switch that is always on, so both nodes hold 28 units. When a decision is made every bottom plate of both nodes is on
vcm through 0.5 um of switch a unit, and every bottom node carries 1.13 um of switch junction a unit, so both nodes answer the
comparator's kickback alike. The u bits stop sampling while the top is still held, so each carries a half-size dummy that pw
turns on, which takes back the charge that its switch leaves. The tops reset to vrefn while pts (node s) and ptr (node r) are high.
The 34 dummy units of the ring around the array (CD) are shorted on vss, as drawn.} -300 -900 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -700 0 1 {name=p1 lab=s}
C {devices/iopin.sym} -200 -670 0 1 {name=p2 lab=r}
C {devices/ipin.sym} -200 -640 0 0 {name=p3 lab=w}
C {devices/ipin.sym} -200 -610 0 0 {name=p4 lab=vin}
C {devices/ipin.sym} -200 -580 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} -200 -550 0 0 {name=p6 lab=vrefp}
C {devices/ipin.sym} -200 -520 0 0 {name=p7 lab=vrefn}
C {devices/ipin.sym} -200 -490 0 0 {name=p8 lab=pts}
C {devices/ipin.sym} -200 -460 0 0 {name=p9 lab=ptr}
C {devices/ipin.sym} -200 -430 0 0 {name=p10 lab=pw}
C {devices/ipin.sym} -200 -400 0 0 {name=p11 lab=zw}
C {devices/ipin.sym} -200 -370 0 0 {name=p12 lab=su0}
C {devices/ipin.sym} -200 -340 0 0 {name=p13 lab=su1}
C {devices/ipin.sym} -200 -310 0 0 {name=p14 lab=su2}
C {devices/ipin.sym} -200 -280 0 0 {name=p15 lab=su3}
C {devices/ipin.sym} -200 -250 0 0 {name=p16 lab=zu0}
C {devices/ipin.sym} -200 -220 0 0 {name=p17 lab=zu1}
C {devices/ipin.sym} -200 -190 0 0 {name=p18 lab=zu2}
C {devices/ipin.sym} -200 -160 0 0 {name=p19 lab=zu3}
C {devices/ipin.sym} -200 -130 0 0 {name=p20 lab=rz}
C {devices/ipin.sym} -200 -100 0 0 {name=p21 lab=rn}
C {devices/ipin.sym} -200 -70 0 0 {name=p22 lab=rp}
C {devices/iopin.sym} -200 -40 0 1 {name=p23 lab=vdd}
C {devices/iopin.sym} -200 -10 0 1 {name=p24 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CW model=cap_mim_m3_1 W=5 L=5 MF=12 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l25 lab=s}
C {devices/lab_pin.sym} 0 30 0 0 {name=l26 lab=bw}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=CU0 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l27 lab=s}
C {devices/lab_pin.sym} 200 30 0 0 {name=l28 lab=bu0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CU1 model=cap_mim_m3_1 W=5 L=5 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l29 lab=s}
C {devices/lab_pin.sym} 400 30 0 0 {name=l30 lab=bu1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CU2 model=cap_mim_m3_1 W=5 L=5 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l31 lab=s}
C {devices/lab_pin.sym} 600 30 0 0 {name=l32 lab=bu2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CU3 model=cap_mim_m3_1 W=5 L=5 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l33 lab=s}
C {devices/lab_pin.sym} 800 30 0 0 {name=l34 lab=bu3}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MTS
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l35 lab=s}
C {devices/lab_pin.sym} 980 0 0 0 {name=l36 lab=pts}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l37 lab=vrefn}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MWP
L=0.15
W=7.56
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l39 lab=bw}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l40 lab=pw}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l41 lab=w}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MWZ
L=0.15
W=6
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l43 lab=bw}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l44 lab=zw}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MUP0
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 170 0 1 {name=l47 lab=bu0}
C {devices/lab_pin.sym} -20 200 0 0 {name=l48 lab=su0}
C {devices/lab_pin.sym} 20 230 0 1 {name=l49 lab=vin}
C {devices/lab_pin.sym} 20 200 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MUD0
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 170 0 1 {name=l51 lab=bu0}
C {devices/lab_pin.sym} 180 200 0 0 {name=l52 lab=pw}
C {devices/lab_pin.sym} 220 230 0 1 {name=l53 lab=bu0}
C {devices/lab_pin.sym} 220 200 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MUZ0
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 170 0 1 {name=l55 lab=bu0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l56 lab=zu0}
C {devices/lab_pin.sym} 420 230 0 1 {name=l57 lab=vcm}
C {devices/lab_pin.sym} 420 200 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MUP1
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 170 0 1 {name=l59 lab=bu1}
C {devices/lab_pin.sym} 580 200 0 0 {name=l60 lab=su1}
C {devices/lab_pin.sym} 620 230 0 1 {name=l61 lab=vin}
C {devices/lab_pin.sym} 620 200 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MUD1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 170 0 1 {name=l63 lab=bu1}
C {devices/lab_pin.sym} 780 200 0 0 {name=l64 lab=pw}
C {devices/lab_pin.sym} 820 230 0 1 {name=l65 lab=bu1}
C {devices/lab_pin.sym} 820 200 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MUZ1
L=0.15
W=1.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l67 lab=bu1}
C {devices/lab_pin.sym} 980 200 0 0 {name=l68 lab=zu1}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MUP2
L=0.15
W=1.68
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l71 lab=bu2}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l72 lab=su2}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l73 lab=vin}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=MUD2
L=0.15
W=0.84
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l75 lab=bu2}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l76 lab=pw}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l77 lab=bu2}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MUZ2
L=0.15
W=2.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 370 0 1 {name=l79 lab=bu2}
C {devices/lab_pin.sym} -20 400 0 0 {name=l80 lab=zu2}
C {devices/lab_pin.sym} 20 430 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 20 400 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MUP3
L=0.15
W=3.36
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 370 0 1 {name=l83 lab=bu3}
C {devices/lab_pin.sym} 180 400 0 0 {name=l84 lab=su3}
C {devices/lab_pin.sym} 220 430 0 1 {name=l85 lab=vin}
C {devices/lab_pin.sym} 220 400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MUD3
L=0.15
W=1.68
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 370 0 1 {name=l87 lab=bu3}
C {devices/lab_pin.sym} 380 400 0 0 {name=l88 lab=pw}
C {devices/lab_pin.sym} 420 430 0 1 {name=l89 lab=bu3}
C {devices/lab_pin.sym} 420 400 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MUZ3
L=0.15
W=4.0
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 370 0 1 {name=l91 lab=bu3}
C {devices/lab_pin.sym} 580 400 0 0 {name=l92 lab=zu3}
C {devices/lab_pin.sym} 620 430 0 1 {name=l93 lab=vcm}
C {devices/lab_pin.sym} 620 400 0 1 {name=l94 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 400 0 0 {name=CR model=cap_mim_m3_1 W=5 L=5 MF=13 spiceprefix=X}
C {devices/lab_pin.sym} 800 370 0 0 {name=l95 lab=r}
C {devices/lab_pin.sym} 800 430 0 0 {name=l96 lab=br}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 400 0 0 {name=CF model=cap_mim_m3_1 W=5 L=5 MF=15 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l97 lab=r}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l98 lab=bf}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MTR
L=0.15
W=1.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 370 0 1 {name=l99 lab=r}
C {devices/lab_pin.sym} 1180 400 0 0 {name=l100 lab=ptr}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l101 lab=vrefn}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MRZ
L=0.15
W=6.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l103 lab=br}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l104 lab=rz}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l105 lab=vcm}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRP
L=0.15
W=5.46
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 570 0 1 {name=l107 lab=br}
C {devices/lab_pin.sym} -20 600 0 0 {name=l108 lab=rp}
C {devices/lab_pin.sym} 20 630 0 1 {name=l109 lab=vrefp}
C {devices/lab_pin.sym} 20 600 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MRN
L=0.15
W=2.73
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 570 0 1 {name=l111 lab=br}
C {devices/lab_pin.sym} 180 600 0 0 {name=l112 lab=rn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l113 lab=vrefn}
C {devices/lab_pin.sym} 220 600 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MFZ
L=0.15
W=7.5
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 570 0 1 {name=l115 lab=bf}
C {devices/lab_pin.sym} 380 600 0 0 {name=l116 lab=vdd}
C {devices/lab_pin.sym} 420 630 0 1 {name=l117 lab=vcm}
C {devices/lab_pin.sym} 420 600 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=MFD
L=0.15
W=9.45
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 570 0 1 {name=l119 lab=bf}
C {devices/lab_pin.sym} 580 600 0 0 {name=l120 lab=vss}
C {devices/lab_pin.sym} 620 630 0 1 {name=l121 lab=vcm}
C {devices/lab_pin.sym} 620 600 0 1 {name=l122 lab=vss}
C {guardring.sym} 800 600 0 0 {name=gr122 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/lab_pin.sym} 760 600 0 0 {name=l123 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CD model=cap_mim_m3_1 W=5 L=5 MF=34 spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 1000 630 0 0 {name=l125 lab=vss}
