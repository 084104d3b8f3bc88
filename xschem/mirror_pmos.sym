v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname w_um=@w_um l_um=@l_um wc_um=@wc_um lc_um=@lc_um units=@units k=@k"
template="name=x1 w_um=2 l_um=6 wc_um=8 lc_um=1 units=4 k=1"
}
V {}
S {}
E {}
L 4 -40 -20 -20 -20 {}
L 4 20 -20 40 -20 {}
L 4 -40 0 -20 0 {}
L 4 0 -35 0 -40 {}
L 4 -20 -30 20 -30 {}
L 4 -20 30 20 30 {}
L 4 -20 -30 -20 30 {}
L 4 20 -30 20 30 {}
B 5 -42.5 -22.5 -37.5 -17.5 {name=iin dir=in}
B 5 37.5 -22.5 42.5 -17.5 {name=iout dir=inout}
B 5 -42.5 -2.5 -37.5 2.5 {name=vcas dir=in}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
T {iin} -17.5 -25 0 0 0.15 0.15 {layer=7}
T {iout} 17.5 -25 0 1 0.15 0.15 {layer=7}
T {vcas} -17.5 -5 0 0 0.15 0.15 {layer=7}
T {vdd} 5 -35 0 0 0.15 0.15 {layer=7}
T {@name} 45 -10 0 0 0.2 0.2 {}
T {pmos 1:@k, @w_um / @l_um, cascode @wc_um / @lc_um, x @units} 45 5 0 0 0.15 0.15 {}
