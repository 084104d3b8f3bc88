tgate: on-resistance from 0 to vdd, and charge left on 100 fF when the switch opens

* SUPPLY
Vss vss 0 0
Von on 0 {vdd}
Voff off 0 0

* ON-RESISTANCE
* a follows vx from 0 to vdd; b sits 1 mV above a
Vx x 0 0
Ea a 0 x 0 {vdd}
Eb bi 0 a 0 1
Vdv b bi 1m
X1 a b on off vss tgate_io
Ear ar 0 x 0 {vdd}
Ebr bri 0 ar 0 1
Vdvr br bri 1m
X3 ar br on off on vss tgate_rail

* INJECTION
* a at vdd/2, b on the hold capacitor, both gates turn over in 1 ns from 10 ns
Vh h 0 {vdd/2}
Ven en 0 pwl(0 {vdd} 10n {vdd} 11n 0)
Venb enb 0 pwl(0 0 10n 0 11n {vdd})
X2 h q en enb vss tgate_io
Chold q 0 100f
X4 h qr en enb on vss tgate_rail
Choldr qr 0 100f

* INJECTION OF THE NFET ALONE
* a at 0.3 V, pfet held off, en falls in 10 ps: the fast, strongly-on case in which
* half the channel charge and the overlap charge land on the hold capacitor
Vl l 0 0.3
Vfast fast 0 pwl(0 {vdd} 10n {vdd} 10.01n 0)
X5 l n fast on vss tgate_io
Choldn n 0 100f

.control
set num_threads=1
dc Vx 0 1 0.005
let ron = 1m/abs(i(vdv))
let ronr = 1m/abs(i(vdvr))
meas dc ron_max_ohm max ron
meas dc ron_mid_ohm find ron at=0.5
meas dc rail_ron_max_ohm max ronr
wrdata tgate_ron.txt ron ronr
tran 10p 20n
meas tran q0 find v(q) at=9.5n
meas tran q1 find v(q) at=16n
meas tran qr0 find v(qr) at=9.5n
meas tran qr1 find v(qr) at=16n
meas tran qn0 find v(n) at=9.5n
meas tran qn1 find v(n) at=16n
let qinj = (q1 - q0) * 100
let qinjr = (qr1 - qr0) * 100
let qinj_fC = abs(qinj)
let qinj_signed_fC = qinj
let rail_qinj_fC = abs(qinjr)
let qinj_nfet_fast_fC = (qn1 - qn0) * 100
print qinj_fC qinj_signed_fC rail_qinj_fC qinj_nfet_fast_fC
.endc
.end
