v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname unit_um=@unit_um"
template="name=x1 unit_um=18"
}
V {}
S {}
E {}
P 4 5 -30 -20 30 -20 30 180 -30 180 -30 -20 {}
L 4 -50 0 -30 0 {}
B 5 -52.5 -2.5 -47.5 2.5 {name=top dir=inout}
T {top} -25 -7.5 0 0 0.15 0.15 {layer=7}
L 4 -50 20 -30 20 {}
B 5 -52.5 17.5 -47.5 22.5 {name=b0 dir=inout}
T {b0} -25 12.5 0 0 0.15 0.15 {layer=7}
L 4 -50 40 -30 40 {}
B 5 -52.5 37.5 -47.5 42.5 {name=b1 dir=inout}
T {b1} -25 32.5 0 0 0.15 0.15 {layer=7}
L 4 -50 60 -30 60 {}
B 5 -52.5 57.5 -47.5 62.5 {name=b2 dir=inout}
T {b2} -25 52.5 0 0 0.15 0.15 {layer=7}
L 4 -50 80 -30 80 {}
B 5 -52.5 77.5 -47.5 82.5 {name=b3 dir=inout}
T {b3} -25 72.5 0 0 0.15 0.15 {layer=7}
L 4 -50 100 -30 100 {}
B 5 -52.5 97.5 -47.5 102.5 {name=b4 dir=inout}
T {b4} -25 92.5 0 0 0.15 0.15 {layer=7}
L 4 -50 120 -30 120 {}
B 5 -52.5 117.5 -47.5 122.5 {name=b5 dir=inout}
T {b5} -25 112.5 0 0 0.15 0.15 {layer=7}
L 4 -50 140 -30 140 {}
B 5 -52.5 137.5 -47.5 142.5 {name=vss dir=inout}
T {vss} -25 132.5 0 0 0.15 0.15 {layer=7}
T {@name} 35 -20 0 0 0.2 0.2 {}
T {6-bit array, @unit_um um units} 35 0 0 0 0.15 0.15 {}
