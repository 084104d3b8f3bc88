diffpair: input offset of the pfet and nfet pairs at 10 uA tail, drains held equal
* the signed offset per sample is the pfet pair's; the nfet pair's has a row of its own

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* INPUTS
* vid is g1 - g2, split about each pair's common mode
Vid id 0 0
Vcmp cmp 0 0.45
Ep1 gp1 cmp id 0 0.5
Ep2 gp2 cmp id 0 -0.5
Vcmn cmn 0 0.9
En1 gn1 cmn id 0 0.5
En2 gn2 cmn id 0 -0.5

* PFET PAIR
* drains held at 0.2 V, body on vdd
Itp vdd sp 10u
Vdp1 dp1 0 0.2
Vdp2 dp2 0 0.2
Xp dp1 dp2 gp1 gp2 sp vdd diffpair_p

* NFET PAIR
* drains held at 1.2 V, body on vss
Itn sn 0 10u
Vdn1 dn1 0 1.2
Vdn2 dn2 0 1.2
Xn dn1 dn2 gn1 gn2 sn vss diffpair_n

.control
set num_threads=1
dc Vid -20m 20m 0.1m
let dip = i(vdp1) - i(vdp2)
let din = i(vdn1) - i(vdn2)
meas dc vos_p when dip=0
meas dc vos_n when din=0
let offset_p_uV = abs(vos_p) * 1e6
let offset_n_uV = abs(vos_n) * 1e6
let mc_p_mV = vos_p * 1e3
let mc_n_mV = vos_n * 1e3
echo "offset_uV = $&offset_p_uV"
echo "offset_uV = $&offset_n_uV"
echo "offset_mc_mV = $&mc_p_mV"
echo "nfet_offset_mc_mV = $&mc_n_mV"
.endc
.end
