comparator: trip points of the comparators at V_hi and V_lo through their look-ahead networks, referred to w^
* Two searches run side by side, one through each comparator and its network. Each runs
* twelve segments of 10 cycles, one (g, u) pair and sign a segment: the first six find the w
* at which w^ = a w - b g u crosses +V, the last six the crossing of -V. In each cycle the
* network samples u and w and the comparator makes its two decisions, against +V and -V.
* After each cycle w moves against the decision that the segment reads by 16 mV / 2^k in the
* k-th cycle of the segment, so at the segment's end w lies within 31 uV of the trip point.
* A sample run needs the first segment only, so it stops there. A corner run ends with two
* cycles at 5 mV of w^ past each level, for the decision time, the current and the kickback.

* SUPPLY AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm 0 0.45
Vrefp vrefp 0 0.75
Vrefn vrefn 0 0.15
Vrst rst 0 pwl(0 {vdd} 20n {vdd} 21n 0)

* PHASES
* 300 ns a cycle: u sampled 2 to 70 ns, w 75 to 172 ns, tops released at 170 ns, bottoms on
* vcm from 174 ns; first decision 185 to 200 ns; node r sampled again on vrefn 205 to 225 ns;
* second decision 240 to 255 ns; the search moves 260 to 266 ns; tops reset at 270 ns
Vpts pts 0 pulse({vdd} 0 170n 1n 1n 99n 300n)
Vptr2 ptr2 0 pulse(0 {vdd} 205n 1n 1n 19n 300n)
Bptr ptr 0 v = v(pts) + v(ptr2)
Vpw pw 0 pulse(0 {vdd} 75n 1n 1n 96n 300n)
Vzw zw 0 pulse({vdd} 0 73n 1n 1n 100n 300n)
Vsu su 0 pulse(0 {vdd} 2n 1n 1n 67n 300n)
Vzl zl 0 pulse(0 {vdd} 0n 1n 1n 173n 300n)
Vrp rp 0 pulse(0 {vdd} 75n 1n 1n 96n 300n)
Vrz1 rz1 0 pulse(0 {vdd} 73n 1n 1n 100n 300n)
Vrz2 rz2 0 pulse(0 {vdd} 205n 1n 1n 23n 300n)
Brz rz 0 v = {vdd} - v(rz1) - v(rz2)
Vrn rn 0 pulse(0 {vdd} 207n 1n 1n 19n 300n)
Vst1 st1 0 pulse(0 {vdd} 185n 0.3n 0.3n 15n 300n)
Vst2 st2 0 pulse(0 {vdd} 240n 0.3n 0.3n 15n 300n)
Bst st 0 v = v(st1) + v(st2)
* the first decision held, 202 to 206 ns
Vhold hold 0 pulse(0 1 202n 0.5n 0.5n 3n 300n)
* search moves: 1 during 260 to 266 ns, 16 mV / 2^k in the k-th cycle of a segment
Vupd upd 0 pulse(0 1 260n 0.5n 0.5n 5.5n 300n)
Bstep step 0 v = v(upd) * (time < 36u) * 0.016 * pow(0.5, floor((time - 3u * floor(time / 3u)) / 300n))
* each segment starts its search from zero, 285 to 294 ns before it
Vclr clr 0 pulse(0 1 2.985u 0.5n 0.5n 8n 3u)

* SEGMENTS
* segment m (0 to 11) runs from 3 m us; its sign, (g, u) and nominal trip change at
* 3 m us - 15 ns, after the last move of the segment before. Segments m and m + 6 share
* (g, u) with opposite signs. From 36 us the (g, u) of segment 0 stays, with w 5 mV of w^
* above the trip's nominal and no search.
Bseg seg 0 v = time > 35.985u ? 0 : min(11, floor((time + 15n) / 3u))
Bpast past 0 v = time > 35.985u ? 0.005 * 7 / 6 : 0
Bpos pos 0 v = v(seg) < 5.5 ? 1 : -1
Bsix six 0 v = v(seg) < 5.5 ? v(seg) : v(seg) - 6
* g of each segment as the bits it selects
Bg1 g1 0 v = (v(six) < 1.5 || v(six) > 4.5) ? 1 : 0
Bg2 g2 0 v = (v(six) > 1.5 && v(six) < 2.5) ? 1 : 0
Bg4 g4 0 v = (v(six) > 2.5 && v(six) < 3.5) ? 1 : 0
Bg8 g8 0 v = (v(six) > 3.5 && v(six) < 4.5) ? 1 : 0
* bit k of the u array: bits 0 to 3 hold 2, 2, 4 and 8 units; g = 1 takes all, 1/2 bit 3,
* 1/4 bit 2, 1/8 bit 0
Bsel0 sel0 0 v = v(g1) + v(g8)
Bsel1 sel1 0 v = v(g1)
Bsel2 sel2 0 v = v(g1) + v(g4)
Bsel3 sel3 0 v = v(g1) + v(g2)
Bsu0 su0 0 v = v(su) * v(sel0)
Bsu1 su1 0 v = v(su) * v(sel1)
Bsu2 su2 0 v = v(su) * v(sel2)
Bsu3 su3 0 v = v(su) * v(sel3)
Bzu0 zu0 0 v = {vdd} - v(zl) * v(sel0)
Bzu1 zu1 0 v = {vdd} - v(zl) * v(sel1)
Bzu2 zu2 0 v = {vdd} - v(zl) * v(sel2)
Bzu3 zu3 0 v = {vdd} - v(zl) * v(sel3)
* u of the + segments (the - segments take -u)
* hi: u = -0.1, -0.3, -0.3, -0.3, -0.3, -0.02; lo: u = 0, -0.3, -0.3, 0.3, 0.3, 0.1
Buhi uhi 0 v = v(pos) * (v(six) < 0.5 ? -0.1 : (v(six) < 4.5 ? -0.3 : -0.02))
Bulo ulo 0 v = v(pos) * (v(six) < 0.5 ? 0 : (v(six) < 2.5 ? -0.3 : (v(six) < 4.5 ? 0.3 : 0.1)))
* the nominal trip, w = (+-V + b g u) / a with a = 6/7, b = 8/7, V_hi = 0.3 x 13/14 and
* V_lo = 0.3 x 5/14
Bgain gain 0 v = v(g1) + 0.5 * v(g2) + 0.25 * v(g4) + 0.125 * v(g8)
Bwhi whi 0 v = (v(pos) * 0.3 * 13 / 14 + 8 / 7 * v(gain) * v(uhi)) * 7 / 6
Bwlo wlo 0 v = (v(pos) * 0.3 * 5 / 14 + 8 / 7 * v(gain) * v(ulo)) * 7 / 6
* u, the nominal w and the 5 mV past the levels reach w and vin through 5 ns filters: a step
* of an ideal source across the switches' junctions stalls the time step
Ruhi uhi ufhi 1k
Cuhi ufhi 0 5p
Rulo ulo uflo 1k
Culo uflo 0 5p
Rwhi whi wfhi 1k
Cwhi wfhi 0 5p
Rwlo wlo wflo 1k
Cwlo wflo 0 5p
Rpast past pastf 1k
Cpast pastf 0 5p

* SEARCHES
* for each level: w and vin from the segment, the network and the comparator, the held first
* decision, and the search's own integrator vd (1 pF), which moves down when the decision that
* the segment reads (the first in + segments, the second in - segments) says w^ is above its
* level, and up when it says below
* hi
Ew_h w_h 0 vol = 'v(vcm) + v(wfhi) + v(vd_h) + v(pastf)'
Ein_h vin_h 0 vol = 'v(vcm) - v(ufhi)'
Xn_h s_h r_h w_h vin_h vcm vrefp vrefn pts ptr pw zw su0 su1 su2 su3 zu0 zu1 zu2 zu3 rz rn rp vdd 0 lookahead_hi
Xc_h r_h s_h st rst q_h qb_h vdd 0 comparator
Bh_h dh_h 0 v = v(q_h) > {vdd / 2} ? 1 : 0
Sh_h dh_h d1_h hold 0 sample
Ch_h d1_h 0 1p
Bu_h up_h 0 v = v(pos) > 0 ? v(d1_h) : (v(q_h) > {vdd / 2} ? 1 : 0)
Cd_h vd_h 0 1p
Sc_h vd_h 0 clr 0 sample
Bd_h 0 vd_h i = (v(up_h) > 0.5 ? -1 : 1) * v(step) * 1p / 6n
* lo
Ew_l w_l 0 vol = 'v(vcm) + v(wflo) + v(vd_l) + v(pastf)'
Ein_l vin_l 0 vol = 'v(vcm) - v(uflo)'
Xn_l s_l r_l w_l vin_l vcm vrefp vrefn pts ptr pw zw su0 su1 su2 su3 zu0 zu1 zu2 zu3 rz rn rp vdd 0 lookahead_lo
Xc_l r_l s_l st rst q_l qb_l vdd 0 comparator
Bh_l dh_l 0 v = v(q_l) > {vdd / 2} ? 1 : 0
Sh_l dh_l d1_l hold 0 sample
Ch_l d1_l 0 1p
Bu_l up_l 0 v = v(pos) > 0 ? v(d1_l) : (v(q_l) > {vdd / 2} ? 1 : 0)
Cd_l vd_l 0 1p
Sc_l vd_l 0 clr 0 sample
Bd_l 0 vd_l i = (v(up_l) > 0.5 ? -1 : 1) * v(step) * 1p / 6n

.model sample sw vt=0.5 vh=0.1 ron=100 roff=1e15
.csparam mismatch = {MC_MM_SWITCH}
.option reltol=1e-5 method=gear

.control
set num_threads=1
* MEASUREMENTS
* a search's error in w^ is a = 6/7 times its last w move; the trip errors are the largest
* |error| over the twelve segments, the offsets the signed error of the first
if mismatch = 0
  tran 1n 36.6u
else
  tran 1n 2.99u
end
meas tran e_h_0 find v(vd_h) at=2.985u
meas tran e_l_0 find v(vd_l) at=2.985u
let offset_hi_mV = 6 / 7 * e_h_0 * 1e3
let offset_lo_mV = 6 / 7 * e_l_0 * 1e3
echo "offset_hi_mV = $&offset_hi_mV"
echo "offset_lo_mV = $&offset_lo_mV"
if mismatch = 0
  let worst_hi = 0
  let worst_lo = 0
  let m = 0
  while m < 12
    let t = 2.985u + m * 3u
    meas tran x_h find v(vd_h) at=$&t
    meas tran x_l find v(vd_l) at=$&t
    let eh = 6 / 7 * x_h * 1e3
    let el = 6 / 7 * x_l * 1e3
    echo "segment $&m: hi $&eh mV, lo $&el mV"
    let worst_hi = max(worst_hi, abs(eh))
    let worst_lo = max(worst_lo, abs(el))
    let m = m + 1
  end
  let trip_err_hi_mV = worst_hi
  let trip_err_lo_mV = worst_lo
  echo "trip_err_hi_mV = $&trip_err_hi_mV"
  echo "trip_err_lo_mV = $&trip_err_lo_mV"
  * second cycle past the levels: the first decision finds w^ above +V, so on rises
  meas tran t_h when v(xc_h.on)=0.81 rise=1 from=36.485u
  meas tran t_l when v(xc_l.on)=0.81 rise=1 from=36.485u
  let decision_hi_ns = (t_h - 36.4851u) * 1e9
  let decision_lo_ns = (t_l - 36.4851u) * 1e9
  echo "decision_hi_ns = $&decision_hi_ns"
  echo "decision_lo_ns = $&decision_lo_ns"
  * both comparators' charge over that cycle, two decisions each, at a 1 MHz clock
  meas tran q_cycle integ i(vdd) from=36.3u to=36.6u
  let idd_uA = -q_cycle * 1e6 * 1e6
  echo "idd_uA = $&idd_uA"
  * the rise of node s at V_hi during the first decision, from just before it
  meas tran s_before find v(s_h) at=36.485u
  meas tran s_peak max v(s_h) from=36.485u to=36.5u
  let kick_mV = (s_peak - s_before) * 1e3
  echo "kick_mV = $&kick_mV"
end
.endc
.end
