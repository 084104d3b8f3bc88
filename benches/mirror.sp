mirror: ratio error over the output range, output resistance and signed ratio error at 10 uA
+ of mirror_n (nmos 1:1, output 0.4 to 1.4 V) and mirror_p (pmos 1:2, output 0.2 to 1.2 V)

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* NMOS MIRROR
* 10 uA into iin, cascode bias 1.0 V, output held at 0.9 V (the middle of its range)
Iinn vdd iinn 10u
Vcasn vcasn 0 1.0
Voutn ioutn 0 dc 0.9 ac 1
Xn iinn ioutn vcasn vss mirror_n

* PMOS MIRROR
* 10 uA out of iin, cascode bias 0.15 V, output held at 0.7 V above ground
Iinp iinp 0 10u
Vcasp vcasp 0 0.15
Voutp ioutp 0 dc 0.7 ac 1
Xp iinp ioutp vcasp vdd mirror_p

.control
set num_threads=1

* signed ratio error at the middle of the range. A statistic takes one value a sample, so
* mirror_p's goes under its own name, held by the project's own row
op
let mc_n = 100 * (-i(voutn) / (1 * 10u) - 1)
let mc_p = 100 * (i(voutp) / (2 * 10u) - 1)
echo "ratio_mc_pct = $&mc_n"
echo "ratio_mc_p_pct = $&mc_p"

* output resistance at the middle of the range
ac lin 1 1 1
let rout_n = 1e-6 / abs(i(voutn))
let rout_p = 1e-6 / abs(i(voutp))
echo "rout_Mohm = $&rout_n"
echo "rout_Mohm = $&rout_p"

* largest ratio error over the range, in 20 mV steps: in ngspice's HSPICE compatibility
* mode, which signoff sets, every point of these sweeps starts over with gmin stepping
dc Voutn 0.4 1.4 0.02
let err_n = abs(100 * (-i(voutn) / (1 * 10u) - 1))
let worst_n = vecmax(err_n)
echo "ratio_err_pct = $&worst_n"
dc Voutp 0.2 1.2 0.02
let err_p = abs(100 * (i(voutp) / (2 * 10u) - 1))
let worst_p = vecmax(err_p)
echo "ratio_err_pct = $&worst_p"
.endc
.end
