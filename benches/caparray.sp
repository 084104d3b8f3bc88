caparray: each bit of the 4-bit array against its one-unit bit, by charge into a virtual ground

* SUPPLY
Vss vss 0 0
Vcm cm 0 0.45

* RATIOS
* bit 0 is the feedback unit of an ideal integrator on the shared top plate; bits 1, 2 and 3
* step by 0.3 V in turn, at 1, 2 and 3 us, so each moves the output by 0.3 V C(bit) / C(bit 0)
Eop out 0 cm top 1e6
Rbias out top 1e12
Vb1 b1 0 pwl(0 0.45 1u 0.45 1.001u 0.75)
Vb2 b2 0 pwl(0 0.45 2u 0.45 2.001u 0.75)
Vb3 b3 0 pwl(0 0.45 3u 0.45 3.001u 0.75)
X1 top out b1 b2 b3 vss caparray_ref

* CONVERSION
* all of bits 1 to 3 (7 units) dump into a bare cap_mim_m3_1 of the unit's size, as a bench
* that does not take its feedback unit from the layout would
Eop2 out2 0 cm top2 1e6
Rbias2 out2 top2 1e12
XCF top2 out2 sky130_fd_pr__cap_mim_m3_1 W=22 L=22
Vall all 0 pwl(0 0.45 1u 0.45 1.001u 0.55)
X2 top2 vss all all all vss caparray_ref

* UNIT
* bit 0 ramped by 1 V in 100 ns with the top plate on a source: the charge is the unit's
* capacitance. A 1 ns edge leaves the integral of the current about 3 % high.
Vtop3 top3 0 0.45
Vu b03 0 pwl(0 0.45 1u 0.45 1.1u 1.45)
X3 top3 b03 vss vss vss vss caparray_ref

.control
set num_threads=1
tran 1n 4u
meas tran v0 find v(out) at=0.9u
meas tran v1 find v(out) at=1.9u
meas tran v2 find v(out) at=2.9u
meas tran v3 find v(out) at=3.9u
let e1 = (v0 - v1) / (0.3 * 1) - 1
let e2 = (v1 - v2) / (0.3 * 2) - 1
let e3 = (v2 - v3) / (0.3 * 4) - 1
let worst = max(abs(e1), max(abs(e2), abs(e3))) * 100
let msb = e3 * 100
let bit1 = e1 * 100
let bit2 = e2 * 100
echo "ratio_err_pct = $&worst"
echo "msb_ratio_err_pct = $&msb"
echo "bit1_err_pct = $&bit1"
echo "bit2_err_pct = $&bit2"
meas tran w0 find v(out2) at=0.9u
meas tran w1 find v(out2) at=1.9u
let bare_gain = (w0 - w1) / (0.1 * 7)
echo "bare_feedback_gain = $&bare_gain"
meas tran q integ i(vtop3) from=0.9u to=1.9u
let unit = abs(q) * 1e15
echo "unit_fF = $&unit"
.endc
.end
