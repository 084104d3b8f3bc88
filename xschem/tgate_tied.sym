v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn_um=@wn_um wp_um=@wp_um l_um=@l_um fingers=@fingers"
template="name=x1 wn_um=1 wp_um=2 l_um=0.15 fingers=1"
}
V {}
S {}
E {}
L 4 -40 0 -20 0 {}
L 4 20 0 40 0 {}
L 4 -20 -20 -20 20 {}
L 4 -20 -20 20 20 {}
L 4 20 -20 20 20 {}
L 4 -20 20 20 -20 {}
L 4 0 10 0 40 {}
L 4 0 -40 0 -20.625 {}
L 4 30 20 30 40 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=a dir=inout}
B 5 37.5 -2.5 42.5 2.5 {name=b dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=en dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=enb dir=in}
B 5 27.5 37.5 32.5 42.5 {name=vss dir=inout}
A 4 0 -15.625 5 180 360 {}
T {a} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
T {b} 32.5 -12.5 0 0 0.15 0.15 {layer=7}
T {en} 5 27.5 0 0 0.15 0.15 {layer=7}
T {enb} 5 -37.5 0 0 0.15 0.15 {layer=7}
T {vss} 32.5 27.5 0 0 0.15 0.15 {layer=7}
T {@name} 45 -10 0 0 0.2 0.2 {}
T {n @wn_um / p @wp_um / @l_um x @fingers} 45 5 0 0 0.15 0.15 {}
T {bodies on a} 45 20 0 0 0.15 0.15 {}
