opamp: gain, phase margin, tail margin, supply current and offset at vcm = 0.45 V
* also the loop of each switch configuration of the accumulator's cycle, and settling of a
* 0.23 V step at beta 0.29

* LOOP GAIN
* Each loop is broken at the inverting input n by a series source Vi (n to s) and a current
* source Ii into n. One AC run injects 1 V, the next 1 A, and the loop gain is Middlebrook's
* T = (Tv Ti - 1) / (Tv + Ti + 2), Tv = -v(s) / v(n) and Ti = i(Vi) / (1 - i(Vi)), which
* counts the loading on both sides of the break. The margin is the least over every unity
* crossing. A third run drives each loop's inp through Vp, and the peaking is |v(out)|
* against its value at 10 Hz.

* SUPPLY AND BIAS
* every op-amp has its own supply and 2 uA of bias, so each one's current is its own
Vcm cm 0 0.45

* OPEN LOOP
* inverting amplifiers of gain -1 (100 Mohm each side) hold the output at 0.45, 0.15 and 0.75 V;
* a series source at the inverting input gives the loop gain -v(f) / v(n), which is the
* open-loop gain times 1/2
* output at 0.45 V, 10 pF
Vr1 r1 0 0.45
Ri1 r1 f1 100meg
Rf1 o1 f1 100meg
Vi1 n1 f1 dc 0 ac 1
CL1 o1 0 10p
Vdd1 vdd1 0 {vdd}
Ib1 vdd1 ib1 2u
X1 vdd1 0 ib1 cm n1 o1 opamp
* output at 0.15 V, 10 pF
Vr2 r2 0 0.75
Ri2 r2 f2 100meg
Rf2 o2 f2 100meg
Vi2 n2 f2 dc 0 ac 1
CL2 o2 0 10p
Vdd2 vdd2 0 {vdd}
Ib2 vdd2 ib2 2u
X2 vdd2 0 ib2 cm n2 o2 opamp
* output at 0.75 V, 10 pF
Vr3 r3 0 0.15
Ri3 r3 f3 100meg
Rf3 o3 f3 100meg
Vi3 n3 f3 dc 0 ac 1
CL3 o3 0 10p
Vdd3 vdd3 0 {vdd}
Ib3 vdd3 ib3 2u
X3 vdd3 0 ib3 cm n3 o3 opamp
* follower, 10 pF, broken at n12
Vi12 n12 s12 dc 0 ac 0
Rf12 o12 s12 1m
Ii12 0 n12 dc 0 ac 0
CL12 o12 0 10p
Vdd12 vdd12 0 {vdd}
Ib12 vdd12 ib12 2u
Vp12 p12 cm dc 0 ac 0
X12 vdd12 0 ib12 p12 n12 o12 opamp
* OFFSET
* unity-gain follower
Vdd4 vdd4 0 {vdd}
Ib4 vdd4 ib4 2u
X4 vdd4 0 ib4 cm o4 o4 opamp
CL4 o4 0 10p
* CYCLE
* each configuration's loop, broken between the summing node s and the inverting input n
* hold
Vi5 n5 s5 dc 0 ac 0
Ii5 0 n5 dc 0 ac 0
Cf5 o5 s5 2.760p
Rf5 o5 s5 1e12
Cs5 s5 0 0.300p
CL5 o5 0 8.780p
Vdd5 vdd5 0 {vdd}
Ib5 vdd5 ib5 2u
Vp5 p5 cm dc 0 ac 0
X5 vdd5 0 ib5 p5 n5 o5 opamp
* autozero
Vi6 n6 s6 dc 0 ac 0
Ii6 0 n6 dc 0 ac 0
Rf6 o6 s6 1m
CL6 o6 0 0.200p
Vdd6 vdd6 0 {vdd}
Ib6 vdd6 ib6 2u
Vp6 p6 cm dc 0 ac 0
X6 vdd6 0 ib6 p6 n6 o6 opamp
* integrate_inc
Vi7 n7 s7 dc 0 ac 0
Ii7 0 n7 dc 0 ac 0
Cf7 o7 s7 3.450p
Rf7 o7 s7 1e12
Cs7 s7 0 8.580p
CL7 o7 0 0.500p
Vdd7 vdd7 0 {vdd}
Ib7 vdd7 ib7 2u
Vp7 p7 cm dc 0 ac 0
X7 vdd7 0 ib7 p7 n7 o7 opamp
* integrate_g8
Vi8 n8 s8 dc 0 ac 0
Ii8 0 n8 dc 0 ac 0
Cf8 o8 s8 3.450p
Rf8 o8 s8 1e12
Cs8 s8 0 0.990p
CL8 o8 0 0.500p
Vdd8 vdd8 0 {vdd}
Ib8 vdd8 ib8 2u
Vp8 p8 cm dc 0 ac 0
X8 vdd8 0 ib8 p8 n8 o8 opamp
* gap
Vi9 n9 s9 dc 0 ac 0
Ii9 0 n9 dc 0 ac 0
Cf9 o9 s9 2.760p
Rf9 o9 s9 1e12
Cs9 s9 0 0.300p
CL9 o9 0 0.200p
Vdd9 vdd9 0 {vdd}
Ib9 vdd9 ib9 2u
Vp9 p9 cm dc 0 ac 0
X9 vdd9 0 ib9 p9 n9 o9 opamp
* TAIL MARGIN
* Extraction renumbers MT's fingers, so its vdsat cannot be read by name. A replica of one
* finger takes op-amp 1's tail gate and drain voltages through E sources, on its own supply,
* so it has MT's Vgs, Vds and Vbs, and so MT's vdsat, and loads nothing.
Vrep rep_s 0 {vdd}
Erep_g rep_g 0 x1.vbt 0 1
Erep_d rep_d 0 x1.tail 0 1
Xrep rep_d rep_g rep_s rep_s sky130_fd_pr__pfet_01v8 L=1 W=6 nf=1
* SETTLING
* beta = 2.9 / (2.9 + 7.1) = 0.29 with 10 pF at the output; the input steps at 1 us so that
* the output steps by 0.23 V up (op-amp 10) and down (op-amp 11)
* rising
Vst10 st10 0 pwl(0 0.49697 1u 0.49697 1.001u 0.40303)
Ci10 st10 s10 7.1p
Cf10 s10 o10 2.9p
Rf10 s10 o10 1e12
CL10 o10 0 10p
Vdd10 vdd10 0 {vdd}
Ib10 vdd10 ib10 2u
X10 vdd10 0 ib10 cm s10 o10 opamp
* falling
Vst11 st11 0 pwl(0 0.40303 1u 0.40303 1.001u 0.49697)
Ci11 st11 s11 7.1p
Cf11 s11 o11 2.9p
Rf11 s11 o11 1e12
CL11 o11 0 10p
Vdd11 vdd11 0 {vdd}
Ib11 vdd11 ib11 2u
X11 vdd11 0 ib11 cm s11 o11 opamp

* MISMATCH RUNS
* the rows judged over the samples read the operating point only, so a sample run stops
* there; the AC and transient analyses run at the corners
.csparam mismatch = {MC_MM_SWITCH}

.control
set num_threads=1
op
let idd = -i(vdd1) * 1e6
let margin = (v(vdd1) - v(x1.tail) - abs(@m.xrep.msky130_fd_pr__pfet_01v8[vdsat])) * 1e3
let offset = (v(o4) - 0.45) * 1e3
echo "idd_uA = $&idd"
echo "tail_margin_mV = $&margin"
echo "offset_mV = $&offset"
if mismatch = 0
* voltage injection, and the open-loop gain
foreach k 12 5 6 7 8 9
  alter vi$k acmag = 1
end
ac dec 40 10 1g
set vplot = $curplot
let a1 = db(-v(f1) / v(n1)) + db(2)
let a2 = db(-v(f2) / v(n2)) + db(2)
let a3 = db(-v(f3) / v(n3)) + db(2)
meas ac g045 find a1 at=10
meas ac g015 find a2 at=10
meas ac g075 find a3 at=10
let edge = min(g015, g075)
echo "gain_dB = $&g045"
echo "gain_edge_dB = $&edge"
foreach k 12 5 6 7 8 9
  let tv$k = -v(s$k) / v(n$k)
end
* current injection
foreach k 12 5 6 7 8 9
  alter vi$k acmag = 0
  alter ii$k acmag = 1
end
ac dec 40 10 1g
* least margin over the crossings of each loop
foreach k 12 5 6 7 8 9
  let tv = {$vplot}.tv$k
  let ti = i(vi$k) / (1 - i(vi$k))
  let t$k = (tv * ti - 1) / (tv + ti + 2)
  let m = db(t$k)
  let q = 180 / pi * cph(t$k)
  let npts = length(m)
  let j = 1
  let least = 1000
  let crossings = 0
  while j < npts
    let a = m[j - 1]
    let b = m[j]
    if a * b <= 0
      if a <> b
        let w = a / (a - b)
        let pm = 180 + q[j - 1] + w * (q[j] - q[j - 1])
        let crossings = crossings + 1
        if pm < least
          let least = pm
        end
      end
    end
    let j = j + 1
  end
  let pm$k = least
  let nc$k = crossings
  if crossings = 0
    echo "no unity crossing in loop $k"
    let pm$k = -999
  end
end
echo "pm_deg = $&pm12"
echo "crossings_follower = $&nc12"
let a12 = db(t12)
let p12 = 180 / pi * cph(t12)
meas ac fu_hz when a12=0
let fu_MHz = fu_hz / 1e6
echo "fu_MHz = $&fu_MHz"
wrdata opamp_bode.txt a12 p12
echo "pm_hold_deg = $&pm5"
echo "pm_autozero_deg = $&pm6"
echo "pm_integrate_inc_deg = $&pm7"
echo "pm_integrate_g8_deg = $&pm8"
echo "pm_gap_deg = $&pm9"
echo "crossings_hold = $&nc5"
echo "crossings_autozero = $&nc6"
echo "crossings_integrate_inc = $&nc7"
echo "crossings_integrate_g8 = $&nc8"
echo "crossings_gap = $&nc9"
let cyc = min(min(min(min(pm5, pm6), pm7), pm8), pm9)
echo "pm_cycle_deg = $&cyc"
* closed loops driven at inp
foreach k 12 5 6 7 8 9
  alter ii$k acmag = 0
  alter vp$k acmag = 1
end
ac dec 40 10 1g
foreach k 12 5 6 7 8 9
  let h = mag(v(o$k))
  let pk$k = db(vecmax(h) / h[0])
end
echo "peak_follower_dB = $&pk12"
echo "peak_hold_dB = $&pk5"
echo "peak_autozero_dB = $&pk6"
echo "peak_integrate_inc_dB = $&pk7"
echo "peak_integrate_g8_dB = $&pk8"
echo "peak_gap_dB = $&pk9"
let peak = max(max(max(max(pk5, pk6), pk7), pk8), pk9)
echo "peak_cycle_dB = $&peak"
tran 1n 4u 0 1n
meas tran r0 find v(o10) at=0.99u
meas tran r1 find v(o10) at=1.481u
meas tran r2 find v(o10) at=3.9u
meas tran f0 find v(o11) at=0.99u
meas tran f1 find v(o11) at=1.481u
meas tran f2 find v(o11) at=3.9u
let rise = 100 * abs(r1 - r2) / abs(r2 - r0)
let fall = 100 * abs(f1 - f2) / abs(f2 - f0)
let settle = max(rise, fall)
let band = abs(v(o10) - r2) / abs(r2 - r0)
meas tran ts when band=0.001 fall=last
let settle_time_ns = (ts - 1u) * 1e9
echo "settle_time_ns = $&settle_time_ns"
wrdata opamp_settle.txt v(o10) v(o11)
echo "settle_rise_pct = $&rise"
echo "settle_fall_pct = $&fall"
echo "settle_err_pct = $&settle"
end
.endc
.end
