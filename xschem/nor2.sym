v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
L 4 -40 -10 -20 -10 {}
L 4 -40 10 -20 10 {}
L 4 20 0 40 0 {}
L 4 0 -40 0 -30 {}
L 4 0 30 0 40 {}
B 5 -42.5 -12.5 -37.5 -7.5 {name=a dir=in}
B 5 -42.5 7.5 -37.5 12.5 {name=b dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -37.5 -22.5 0 0 0.15 0.15 {layer=7}
T {b} -37.5 -2.5 0 0 0.15 0.15 {layer=7}
T {y} 32.5 -12.5 0 0 0.15 0.15 {layer=7}
T {vdd} 5 -42.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 30 0 0 0.15 0.15 {layer=7}
T {nor2} -15 -5 0 0 0.12 0.12 {}
T {@name} 25 -30 0 0 0.2 0.2 {}
