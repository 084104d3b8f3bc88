v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {guardring_ptap: signed-off guard ring, kind=ptap, inner box 4 um x 3 um, ring 0.5 um} -120 -80 0 0 0.3 0.3 {}
N -120 0 -40 0 {lab=tap}
C {guardring.sym} 0 0 0 0 {name=gr1 kind=ptap inner_w_um=4 inner_h_um=3 ring_um=0.5}
C {devices/iopin.sym} -120 0 0 1 {name=p1 lab=tap}
