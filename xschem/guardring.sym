v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=guardring
format="* guardring @name on @#0:net_name kind=@kind inner_w_um=@inner_w_um inner_h_um=@inner_h_um ring_um=@ring_um"
lvs_format="* guardring @name on @#0:net_name kind=@kind inner_w_um=@inner_w_um inner_h_um=@inner_h_um ring_um=@ring_um"
template="name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5"
}
V {}
S {}
E {}
L 4 -40 0 -30 0 {}
B 5 -42.5 -2.5 -37.5 2.5 {name=tap dir=inout}
P 4 5 -30 -30 30 -30 30 30 -30 30 -30 -30 {}
P 4 5 -20 -20 20 -20 20 20 -20 20 -20 -20 {}
T {@name} 35 -30 0 0 0.2 0.2 {}
T {@kind ring} 35 -15 0 0 0.2 0.2 {}
T {@inner_w_um x @inner_h_um / @ring_um} 35 0 0 0 0.15 0.15 {}
T {tap} -37.5 -12.5 0 0 0.15 0.15 {layer=7}
