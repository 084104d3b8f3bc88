v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -30 -40 30 -40 {}
L 4 -30 40 30 40 {}
L 4 -30 -40 -30 40 {}
L 4 30 -40 30 40 {}
L 4 -50 -20 -30 -20 {}
L 4 -50 0 -30 0 {}
L 4 -50 20 -30 20 {}
L 4 30 -20 50 -20 {}
L 4 30 20 50 20 {}
L 4 0 -50 0 -40 {}
L 4 0 40 0 50 {}
L 4 -30 -5 -22 0 {}
L 4 -30 5 -22 0 {}
B 5 -52.5 -22.5 -47.5 -17.5 {name=d dir=in}
B 5 -52.5 -2.5 -47.5 2.5 {name=clk dir=in}
B 5 -52.5 17.5 -47.5 22.5 {name=rst dir=in}
B 5 47.5 -22.5 52.5 -17.5 {name=q dir=out}
B 5 47.5 17.5 52.5 22.5 {name=qb dir=out}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
T {d} -27.5 -25 0 0 0.15 0.15 {layer=7}
T {clk} -20 -5 0 0 0.15 0.15 {layer=7}
T {rst} -27.5 12.5 0 0 0.15 0.15 {layer=7}
T {q} 17.5 -25 0 0 0.15 0.15 {layer=7}
T {qb} 12.5 12.5 0 0 0.15 0.15 {layer=7}
T {vdd} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 27.5 0 0 0.15 0.15 {layer=7}
T {dffr} -12 -30 0 0 0.12 0.12 {}
T {@name} 35 -45 0 0 0.2 0.2 {}
