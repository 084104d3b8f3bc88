v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 30 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 0 {}
L 4 -20 20 20 0 {}
A 4 25 0 5 180 360 {}
L 4 0 -40 0 -10 {}
L 4 0 10 0 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=in}
B 5 37.5 -2.5 42.5 2.5 {name=y dir=out}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
T {a} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
T {y} 32.5 -12.5 0 0 0.15 0.15 {layer=7}
T {vdd} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {vss} 5 27.5 0 0 0.15 0.15 {layer=7}
T {x1} -15 -5 0 0 0.12 0.12 {}
T {@name} 15 -30 0 0 0.2 0.2 {}
