v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dffr: positive-edge D flip-flop with an active-high asynchronous reset that clears q; 22 transistors.
MCN/MCP make clkb. Master: the switch MTN1/MTP1 lets d onto ma while clk is low; MIN1/MIP1 make mb = not ma;
the NOR MNN1, MRN1, MNP1, MRP1 makes mc = ma and not rst; the switch MFN1/MFP1 closes the loop back to ma
while clk is high, so rst holds the master at 0. Slave: the switch MTN2/MTP2 passes mb to sa while clk is high;
the NOR MNN2, MRN2, MNP2, MRP2 makes q = not sa and not rst; MIN2/MIP2 make qb; the switch MFN2/MFP2
closes the loop from qb to sa while clk is low. Switches 0.42 / 0.42 um, inverters 0.42 / 0.84 um,
NORs 0.42 / 1.26 um, all L = 0.15 um.} -300 -700 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MCN
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 lab=clkb}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MCP
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l6 lab=clk}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l7 lab=clkb}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MTN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=ma}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=clkb}
C {devices/lab_pin.sym} 220 30 0 1 {name=l11 lab=d}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MTP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l13 lab=d}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l14 lab=clk}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l15 lab=ma}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MIN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l17 lab=mb}
C {devices/lab_pin.sym} 380 0 0 0 {name=l18 lab=ma}
C {devices/lab_pin.sym} 420 30 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 0 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -200 0 0 {name=MIP1
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -230 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l22 lab=ma}
C {devices/lab_pin.sym} 420 -170 0 1 {name=l23 lab=mb}
C {devices/lab_pin.sym} 420 -200 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MNN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l25 lab=mc}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=mb}
C {devices/lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=MNP1
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l30 lab=mb}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l31 lab=x1}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MRN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l33 lab=mc}
C {devices/lab_pin.sym} 780 0 0 0 {name=l34 lab=rst}
C {devices/lab_pin.sym} 820 30 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 0 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=MRP1
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l37 lab=x1}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l38 lab=rst}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l39 lab=mc}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MFN1
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l41 lab=ma}
C {devices/lab_pin.sym} 980 0 0 0 {name=l42 lab=clk}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l43 lab=mc}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MFP1
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1020 -230 0 1 {name=l45 lab=mc}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 1020 -170 0 1 {name=l47 lab=ma}
C {devices/lab_pin.sym} 1020 -200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MTN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l49 lab=sa}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l50 lab=clk}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l51 lab=mb}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -200 0 0 {name=MTP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1220 -230 0 1 {name=l53 lab=mb}
C {devices/lab_pin.sym} 1180 -200 0 0 {name=l54 lab=clkb}
C {devices/lab_pin.sym} 1220 -170 0 1 {name=l55 lab=sa}
C {devices/lab_pin.sym} 1220 -200 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MNN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l57 lab=q}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l58 lab=sa}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -200 0 0 {name=MNP2
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1420 -230 0 1 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 1380 -200 0 0 {name=l62 lab=sa}
C {devices/lab_pin.sym} 1420 -170 0 1 {name=l63 lab=x2}
C {devices/lab_pin.sym} 1420 -200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MRN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l66 lab=rst}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=MRP2
L=0.15
W=1.26
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l69 lab=x2}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l70 lab=rst}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l71 lab=q}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l72 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MIN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l73 lab=qb}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l74 lab=q}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MIP2
L=0.15
W=0.84
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MFN2
L=0.15
W=0.42
nf=1
mult=1
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l81 lab=sa}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l82 lab=clkb}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MFP2
L=0.15
W=0.42
nf=1
mult=1
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2020 -230 0 1 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1980 -200 0 0 {name=l86 lab=clk}
C {devices/lab_pin.sym} 2020 -170 0 1 {name=l87 lab=sa}
C {devices/lab_pin.sym} 2020 -200 0 1 {name=l88 lab=vdd}
C {devices/ipin.sym} -300 -500 0 0 {name=p0 lab=d}
C {devices/ipin.sym} -300 -470 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -440 0 0 {name=p2 lab=rst}
C {devices/opin.sym} -300 -410 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -380 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -350 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -320 0 0 {name=p6 lab=vss}
