v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w_um=@w_um l_um=@l_um fingers=@fingers rows=@rows"
template="name=x1 w_um=8 l_um=0.35 fingers=4 rows=1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 -40 20 -20 20 {}
L 4 20 -40 20 -30 {}
L 4 -20 -40 -20 -30 {}
L 4 -20 -30 20 -30 {}
L 4 0 -30 0 -40 {}
L 4 -20 30 20 30 {}
L 4 0 30 0 40 {}
L 4 20 -30 20 30 {}
L 4 -20 -30 -20 30 {}
B 5 -22.5 -42.5 -17.5 -37.5 {name=d1 dir=inout}
B 5 17.5 -42.5 22.5 -37.5 {name=d2 dir=inout}
B 5 -42.5 -22.5 -37.5 -17.5 {name=g1 dir=in}
B 5 -42.5 17.5 -37.5 22.5 {name=g2 dir=in}
B 5 -2.5 37.5 2.5 42.5 {name=s dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=b dir=inout}
T {d1} -27.5 -37.5 0 1 0.15 0.15 {layer=7}
T {d2} 27.5 -37.5 0 0 0.15 0.15 {layer=7}
T {g1} -37.5 -30 0 0 0.15 0.15 {layer=7}
T {g2} -37.5 10 0 0 0.15 0.15 {layer=7}
T {s} 5 27.5 0 0 0.15 0.15 {layer=7}
T {b} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {@name} 25 -10 0 0 0.2 0.2 {}
T {nfet @w_um / @l_um x @fingers, @rows row(s)} 25 5 0 0 0.15 0.15 {}
