gates: truth tables of inv1, inv4, nand2 and nor2; data, clock and reset of dffr; dffr setup

* Every input of a cell under test comes from an inv1 driven by an ideal source, so the
* edges are a gate's own. The sources are the complements of the inputs they make.
* Outputs of the 1x gates and of dffr carry 10 fF, inv4's carries 40 fF.

* SUPPLY
Vdd vdd 0 {vdd}
Vss vss 0 0

* GATES
* a and b step through 00 10 11 01 00 01 11 10 00 11 00, one state every 10 ns
Vsa sa 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 30n 0 30.1n {vdd} 60n {vdd} 60.1n 0 80n 0
+ 80.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
Vsb sb 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 40n 0 40.1n {vdd} 50n {vdd} 50.1n 0 70n 0
+ 70.1n {vdd} 90n {vdd} 90.1n 0 100n 0 100.1n {vdd})
Xda sa a vdd vss inv1
Xdb sb b vdd vss inv1
X1 a y1 vdd vss inv1
X4 a y4 vdd vss inv4
Xn a b yn vdd vss nand2
Xr a b yr vdd vss nor2
C1 y1 0 10f
C4 y4 0 40f
Cn yn 0 10f
Cr yr 0 10f

* FLIP-FLOP
* 5 ns slots; clk rises at slots 4, 12, 20, ... (every 40 ns) and falls 20 ns later. d and rst
* change only at slots where clk does not:
*   reset at the start; d = 1 captured; d falls while clk is high; 0 captured; 1 captured;
*   a reset pulse while clk is low, then 1 captured; a reset pulse while clk is high;
*   1 captured; reset held across a rising edge with d = 1; 1 captured and held; 0 captured
Vsclk sclk 0 pulse({vdd} 0 20n 0.1n 0.1n 19.9n 40n)
Vsd sd 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 25n 0 25.1n {vdd} 65n {vdd} 65.1n 0 305n 0
+ 305.1n {vdd})
Vsr sr 0 pwl(0 0 5n 0 5.1n {vdd} 125n {vdd} 125.1n 0 130n 0 130.1n {vdd} 145n {vdd}
+ 145.1n 0 150n 0 150.1n {vdd} 215n {vdd} 215.1n 0 225n 0 225.1n {vdd})
Xdc sclk clk vdd vss inv1
Xdd sd d vdd vss inv1
Xdr sr rst vdd vss inv1
Xf d clk rst q qb vdd vss dffr
Cq q 0 10f
Cqb qb 0 10f

* SETUP
* A second flip-flop, reset at the start; d2 rises 2 ns before clk2 rises at 20 ns, and the
* search below moves that edge.
Vsclk2 sclk2 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
Vsd2 sd2 0 pwl(0 {vdd} 18n {vdd} 18.1n 0)
Vsr2 sr2 0 pwl(0 0 5n 0 5.1n {vdd})
Xdc2 sclk2 clk2 vdd vss inv1
Xdd2 sd2 d2 vdd vss inv1
Xdr2 sr2 rst2 vdd vss inv1
Xf2 d2 clk2 rst2 q2 qb2 vdd vss dffr
Cq2 q2 0 10f
Cqb2 qb2 0 10f

.control
set num_threads=1
tran 0.1n 360n
let vd = v(vdd)[0]
let half = vd / 2
let band = vd / 10
let errors = 0
let checks = 0

* GATE TABLES
* a sample 8 ns into each 10 ns state; a level more than a tenth of vdd from its rail is an
* error, at an input too
let rise1 = 0
let fall1 = 0
let rise4 = 0
let fall4 = 0
let risen = 0
let falln = 0
let riser = 0
let fallr = 0
let j = 0
while j lt 11
  let ts = j * 10n + 8n
  meas tran sa_v find v(a) at=$&ts
  meas tran sb_v find v(b) at=$&ts
  meas tran s1 find v(y1) at=$&ts
  meas tran s4 find v(y4) at=$&ts
  meas tran sn find v(yn) at=$&ts
  meas tran sr find v(yr) at=$&ts
  let la = sa_v gt half
  let lb = sb_v gt half
  let e1 = 1 - la
  let en = 1 - la * lb
  let er = (1 - la) * (1 - lb)
  let errors = errors + (abs(sa_v - vd * la) gt band) + (abs(sb_v - vd * lb) gt band)
  let errors = errors + (abs(s1 - vd * e1) gt band) + (abs(s4 - vd * e1) gt band)
  let errors = errors + (abs(sn - vd * en) gt band) + (abs(sr - vd * er) gt band)
  let checks = checks + 6
  * delays: from the later input that changed to each output that changed
  if j gt 0
    let t0 = j * 10n - 1n
    let t1 = j * 10n + 8n
    let tin = 0
    if la ne pa
      meas tran ta when v(a)=$&half cross=1 from=$&t0 to=$&t1
      let tin = ta
    end
    if lb ne pb
      meas tran tb when v(b)=$&half cross=1 from=$&t0 to=$&t1
      let tin = max(tin, tb)
    end
    if e1 ne p1
      meas tran to1 when v(y1)=$&half cross=1 from=$&t0 to=$&t1
      meas tran to4 when v(y4)=$&half cross=1 from=$&t0 to=$&t1
      let rise1 = max(rise1, e1 * (to1 - tin))
      let fall1 = max(fall1, (1 - e1) * (to1 - tin))
      let rise4 = max(rise4, e1 * (to4 - tin))
      let fall4 = max(fall4, (1 - e1) * (to4 - tin))
    end
    if en ne pn
      meas tran ton when v(yn)=$&half cross=1 from=$&t0 to=$&t1
      let risen = max(risen, en * (ton - tin))
      let falln = max(falln, (1 - en) * (ton - tin))
    end
    if er ne pr
      meas tran tor when v(yr)=$&half cross=1 from=$&t0 to=$&t1
      let riser = max(riser, er * (tor - tin))
      let fallr = max(fallr, (1 - er) * (tor - tin))
    end
  end
  let pa = la
  let pb = lb
  let p1 = e1
  let pn = en
  let pr = er
  let j = j + 1
end

* FLIP-FLOP
* a sample 4 ns into each 5 ns slot, against a flip-flop model fed the sampled inputs: rst
* clears q, and a rising clk takes the d of the slot before
let cq_rise = 0
let cq_fall = 0
let worstrq = 0
let qprev = 0
let pc = 1
let pd = 0
let pr_ = 0
let j = 0
while j lt 72
  let ts = j * 5n + 4n
  meas tran fd find v(d) at=$&ts
  meas tran fc find v(clk) at=$&ts
  meas tran fr find v(rst) at=$&ts
  meas tran fq find v(q) at=$&ts
  meas tran fqb find v(qb) at=$&ts
  let ld = fd gt half
  let lc = fc gt half
  let lr = fr gt half
  let errors = errors + (abs(fd - vd * ld) gt band) + (abs(fc - vd * lc) gt band)
  let errors = errors + (abs(fr - vd * lr) gt band)
  let qe = qprev
  if (lc gt pc) * (lr eq 0)
    let qe = pd
  end
  if lr
    let qe = 0
  end
  let errors = errors + (abs(fq - vd * qe) gt band) + (abs(fqb - vd * (1 - qe)) gt band)
  let checks = checks + 5
  let t0 = j * 5n - 1n
  let t1 = j * 5n + 4n
  if (qe ne qprev) * (lc gt pc) * (lr eq 0)
    meas tran tc when v(clk)=$&half cross=1 from=$&t0 to=$&t1
    meas tran tq when v(q)=$&half cross=1 from=$&t0 to=$&t1
    let cq_rise = max(cq_rise, qe * (tq - tc))
    let cq_fall = max(cq_fall, (1 - qe) * (tq - tc))
  end
  if (qe ne qprev) * (lr gt pr_)
    meas tran tr when v(rst)=$&half cross=1 from=$&t0 to=$&t1
    meas tran tq when v(q)=$&half cross=1 from=$&t0 to=$&t1
    let worstrq = max(worstrq, tq - tr)
  end
  let qprev = qe
  let pc = lc
  let pd = ld
  let pr_ = lr
  let j = j + 1
end

let delay = max(max(max(rise1, fall1), max(rise4, fall4)), max(max(risen, falln), max(riser, fallr)))
let delay_ns = delay * 1e9
let inv1_rise_ns = rise1 * 1e9
let inv1_fall_ns = fall1 * 1e9
let inv4_rise_ns = rise4 * 1e9
let inv4_fall_ns = fall4 * 1e9
let nand2_rise_ns = risen * 1e9
let nand2_fall_ns = falln * 1e9
let nor2_rise_ns = riser * 1e9
let nor2_fall_ns = fallr * 1e9
let clk_q_rise_ns = cq_rise * 1e9
let clk_q_fall_ns = cq_fall * 1e9
let rst_q_ns = worstrq * 1e9

echo "errors = $&errors"
echo "checks = $&checks"
echo "delay_ns = $&delay_ns"
echo "inv1_rise_ns = $&inv1_rise_ns"
echo "inv1_fall_ns = $&inv1_fall_ns"
echo "inv4_rise_ns = $&inv4_rise_ns"
echo "inv4_fall_ns = $&inv4_fall_ns"
echo "nand2_rise_ns = $&nand2_rise_ns"
echo "nand2_fall_ns = $&nand2_fall_ns"
echo "nor2_rise_ns = $&nor2_rise_ns"
echo "nor2_fall_ns = $&nor2_fall_ns"
echo "clk_q_rise_ns = $&clk_q_rise_ns"
echo "clk_q_fall_ns = $&clk_q_fall_ns"
echo "rst_q_ns = $&rst_q_ns"

* SETUP
* The least tsu, d2 before clk2 at their crossings of vdd/2, at which q2 rises no later than
* 1.1 times its clock-to-q with a setup of 2 ns: bisection over 8 runs from 0 to 0.8 ns.
* Each run moves d2's edge with alter and is a new plot, so the search keeps its numbers in
* variables.
set half_v = "$&half"
set vd_v = "$&vd"
tran 0.02n 24n
meas tran c2 when v(clk2)=$half_v rise=1
meas tran q2r when v(q2)=$half_v rise=1
let tcq0 = q2r - c2
let setup_cq = tcq0 * 1e9
echo "setup_clk_q_ns = $&setup_cq"
set tcq0_v = "$&tcq0"
set tsu_lo = 0
set tsu_hi = 0.8e-9
repeat 8
  let mid = ($tsu_lo + $tsu_hi) / 2
  let edge0 = 20n - mid
  let edge1 = 20.1n - mid
  set mid_v = "$&mid"
  alter @vsd2[pwl] = [ 0 $vd_v $&edge0 $vd_v $&edge1 0 ]
  tran 0.02n 24n
  meas tran c2 when v(clk2)=$half_v rise=1
  meas tran d2r when v(d2)=$half_v rise=1
  let tlate = c2 + 1.1 * $tcq0_v
  meas tran q2v find v(q2) at=$&tlate
  if q2v gt $half_v
    set tsu_hi = $mid_v
    let sep = (c2 - d2r) * 1e9
    set setup_v = "$&sep"
  else
    set tsu_lo = $mid_v
  end
end
echo "setup_ns = $setup_v"
.endc
.end
