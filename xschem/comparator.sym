v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -40 -40 -40 40 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 20 -40 20 {}
L 4 -20 -40 -20 -60 {}
L 4 20 -40 20 -60 {}
L 4 40 0 60 0 {}
L 4 20 20 60 20 {}
L 4 0 30 0 60 {}
L 4 -20 40 -20 60 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=inp dir=in}
B 5 -62.5 17.5 -57.5 22.5 {name=inn dir=in}
B 5 -22.5 -62.5 -17.5 -57.5 {name=st dir=in}
B 5 17.5 -62.5 22.5 -57.5 {name=rst dir=in}
B 5 57.5 -2.5 62.5 2.5 {name=q dir=out}
B 5 57.5 17.5 62.5 22.5 {name=qb dir=out}
B 5 -2.5 57.5 2.5 62.5 {name=vdd dir=inout}
B 5 -22.5 57.5 -17.5 62.5 {name=vss dir=inout}
T {inp} -55 -35 0 0 0.15 0.15 {layer=7}
T {inn} -55 5 0 0 0.15 0.15 {layer=7}
T {st} -35 -75 0 0 0.15 0.15 {layer=7}
T {rst} 10 -75 0 0 0.15 0.15 {layer=7}
T {q} 55 -15 0 0 0.15 0.15 {layer=7}
T {qb} 55 25 0 0 0.15 0.15 {layer=7}
T {vdd} 5 55 0 0 0.15 0.15 {layer=7}
T {vss} -40 55 0 0 0.15 0.15 {layer=7}
T {@name} 45 -40 0 0 0.2 0.2 {}
