v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
L 4 -20 -40 -20 -30 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
B 5 -22.5 -42.5 -17.5 -37.5 {name=ibias dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=inp dir=in}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inn dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {-} -35 -27.5 0 0 0.2 0.2 {}
T {+} -35 12.5 0 0 0.2 0.2 {}
T {@name} 45 -25 0 0 0.2 0.2 {}
T {opamp} -15 -7.5 0 0 0.15 0.15 {}
