v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
B 5 117.5 -22.5 122.5 -17.5 {name=s dir=inout}
L 4 100 -20 120 -20 {}
T {s} 105 -35 0 0 0.15 0.15 {layer=7}
B 5 117.5 17.5 122.5 22.5 {name=r dir=inout}
L 4 100 20 120 20 {}
T {r} 105 5 0 0 0.15 0.15 {layer=7}
B 5 -122.5 -62.5 -117.5 -57.5 {name=w dir=in}
L 4 -120 -60 -100 -60 {}
T {w} -95 -67 0 0 0.12 0.12 {layer=7}
B 5 -122.5 -32.5 -117.5 -27.5 {name=vin dir=in}
L 4 -120 -30 -100 -30 {}
T {vin} -95 -37 0 0 0.12 0.12 {layer=7}
B 5 -122.5 -2.5 -117.5 2.5 {name=vcm dir=in}
L 4 -120 0 -100 0 {}
T {vcm} -95 -7 0 0 0.12 0.12 {layer=7}
B 5 -122.5 27.5 -117.5 32.5 {name=vrefp dir=in}
L 4 -120 30 -100 30 {}
T {vrefp} -95 23 0 0 0.12 0.12 {layer=7}
B 5 -122.5 57.5 -117.5 62.5 {name=vrefn dir=in}
L 4 -120 60 -100 60 {}
T {vrefn} -95 53 0 0 0.12 0.12 {layer=7}
B 5 -92.5 -102.5 -87.5 -97.5 {name=pts dir=in}
L 4 -90 -100 -90 -80 {}
T {pts} -88 -78 1 0 0.08 0.08 {layer=7}
B 5 -80.5 -102.5 -75.5 -97.5 {name=ptr dir=in}
L 4 -78 -100 -78 -80 {}
T {ptr} -76 -78 1 0 0.08 0.08 {layer=7}
B 5 -68.5 -102.5 -63.5 -97.5 {name=pw dir=in}
L 4 -66 -100 -66 -80 {}
T {pw} -64 -78 1 0 0.08 0.08 {layer=7}
B 5 -56.5 -102.5 -51.5 -97.5 {name=zw dir=in}
L 4 -54 -100 -54 -80 {}
T {zw} -52 -78 1 0 0.08 0.08 {layer=7}
B 5 -44.5 -102.5 -39.5 -97.5 {name=su0 dir=in}
L 4 -42 -100 -42 -80 {}
T {su0} -40 -78 1 0 0.08 0.08 {layer=7}
B 5 -32.5 -102.5 -27.5 -97.5 {name=su1 dir=in}
L 4 -30 -100 -30 -80 {}
T {su1} -28 -78 1 0 0.08 0.08 {layer=7}
B 5 -20.5 -102.5 -15.5 -97.5 {name=su2 dir=in}
L 4 -18 -100 -18 -80 {}
T {su2} -16 -78 1 0 0.08 0.08 {layer=7}
B 5 -8.5 -102.5 -3.5 -97.5 {name=su3 dir=in}
L 4 -6 -100 -6 -80 {}
T {su3} -4 -78 1 0 0.08 0.08 {layer=7}
B 5 3.5 -102.5 8.5 -97.5 {name=zu0 dir=in}
L 4 6 -100 6 -80 {}
T {zu0} 8 -78 1 0 0.08 0.08 {layer=7}
B 5 15.5 -102.5 20.5 -97.5 {name=zu1 dir=in}
L 4 18 -100 18 -80 {}
T {zu1} 20 -78 1 0 0.08 0.08 {layer=7}
B 5 27.5 -102.5 32.5 -97.5 {name=zu2 dir=in}
L 4 30 -100 30 -80 {}
T {zu2} 32 -78 1 0 0.08 0.08 {layer=7}
B 5 39.5 -102.5 44.5 -97.5 {name=zu3 dir=in}
L 4 42 -100 42 -80 {}
T {zu3} 44 -78 1 0 0.08 0.08 {layer=7}
B 5 51.5 -102.5 56.5 -97.5 {name=rz dir=in}
L 4 54 -100 54 -80 {}
T {rz} 56 -78 1 0 0.08 0.08 {layer=7}
B 5 63.5 -102.5 68.5 -97.5 {name=rn dir=in}
L 4 66 -100 66 -80 {}
T {rn} 68 -78 1 0 0.08 0.08 {layer=7}
B 5 75.5 -102.5 80.5 -97.5 {name=rp dir=in}
L 4 78 -100 78 -80 {}
T {rp} 80 -78 1 0 0.08 0.08 {layer=7}
B 5 -22.5 97.5 -17.5 102.5 {name=vdd dir=inout}
L 4 -20 80 -20 100 {}
T {vdd} -15 85 0 0 0.12 0.12 {layer=7}
B 5 17.5 97.5 22.5 102.5 {name=vss dir=inout}
L 4 20 80 20 100 {}
T {vss} 25 85 0 0 0.12 0.12 {layer=7}
T {@name lookahead_lo} -90 30 0 0 0.15 0.15 {}
