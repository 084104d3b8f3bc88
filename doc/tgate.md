# Transmission-gate switch

The signed-off switch, `tgate_io`, is an nfet_01v8 and a pfet_01v8 in parallel between
a and b, gated by en and enb, with both bodies tied to a. The nfet sits in a p-well
isolated by deep n-well and the pfet in the n-well that frames it, so neither device sees
body effect and the mid-rail dip of on-resistance stays shallow at the cold corners. A
p-tap ring on vss around the whole switch taps the substrate. The switch is drawn by
`nicecap/primitives/tgate.py` (`tgate_tied`) and placed by `xschem/tgate_io.sch`.

| instance | bodies | wn | wp | l | fingers | transistors | area |
|---|---|---|---|---|---|---|---|
| `tgate_io` | on a | 14 um | 35 um | 0.15 um | 2 | 4 | 281.8 um2 |
| `tgate_rail` | nfet on vss, pfet on vdd | 12 um | 30 um | 0.15 um | 2 | 4 | 135.3 um2 |

The areas are signoff's figures on the GDS in the run below. `tgate_rail` is the switch at
its earlier size, drawn by `tgate` with plain bodies. It is not held to the rows and serves
as the comparison below.

## Ports

| port | direction | meaning |
|---|---|---|
| a | inout | driven side, and the bodies of both devices |
| b | inout | switched side |
| en | in | nfet gate, high to close |
| enb | in | pfet gate, low to close |
| vss | inout | substrate ring |

a must be the low-impedance side. With the switch open, a and b must stay within about
0.4 V of each other, or the junction of b's diffusions to the wells at a is forward biased.
The deep n-well and both wells load a with their capacitance to the substrate.

## Figures

From `signoff run signoff/primitives.toml` on commit 1cae928, 2026-12-21, on the
extracted netlists (spec/values.csv of that run). Every row is met at every corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tgate_ron, largest on-resistance from 0 to vdd (ohm) | at most 5000 | 442 | 2839 | 359 | 963 | 225 |
| tgate_qinj, \|charge\| left on 100 fF at vdd/2 (fC) | at most 2 | 0.17 | 0.88 | 0.80 | 0.75 | 1.52 |

The same run prints figures that no row judges (run.log of each corner):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| on-resistance at vdd/2 (ohm) | 325 | 718 | 303 | 313 | 194 |
| signed charge at vdd/2 (fC) | +0.17 | -0.88 | +0.80 | -0.75 | +1.52 |
| nfet alone, 0.3 V, 10 ps edge (fC) | -6.94 | -6.57 | -6.84 | -6.96 | -7.33 |
| `tgate_rail`: largest on-resistance (ohm) | 2458 | 65037 | 1712 | 6955 | 525 |
| `tgate_rail`: \|charge\| at vdd/2 (fC) | 0.32 | 0.81 | 0.11 | 0.87 | 0.87 |

The on-resistance peaks near 0.9 V, where the nfet is nearly off and the pfet not yet on.
The charge changes sign with temperature: the nfet's channel charge dominates when cold,
the pfet's when hot.

![on-resistance against signal voltage at each corner](tgate_ron.png)

`tgate_ron.png` is made by `python3 doc/tgate_ron.py build/signoff/primitives/spec/tgate
doc/tgate_ron.png` from the `tgate_ron.txt` files that the bench writes in each run folder
of the run above.

## Under the classic library

`python -m nicecap.classic signoff/primitives.toml tgate --corners all --samples 40` on
commit 1cae928, 2026-12-21, reran the decks of the run above with the kit's
sky130.lib.spice in place of signoff's combined models: tt, ss and ff with the R and C
corner of each, and tt_mm with seeds 1 to 40. Both rows are met under both model sets.

| row | models | tt | ss_cold | ss_hot | ff_cold | ff_hot | tt_mm, 40 samples |
|---|---|---|---|---|---|---|---|
| tgate_ron (ohm), at most 5000 | classic | 436 | 4586 | 387 | 688 | 190 | 415 to 464 |
| | combined | 442 | 2839 | 359 | 963 | 225 | not run |
| tgate_qinj (fC), at most 2 | classic | 0.17 | 0.75 | 1.23 | 0.77 | 0.97 | 0.10 to 0.25 |
| | combined | 0.17 | 0.88 | 0.80 | 0.75 | 1.52 | not run |

At tt the two model sets agree within 2 %. The classic ss corner is slower when cold, so
its peak at ss_cold is 62 % higher than signoff's and sets the switch's size, while its
ff_cold is faster. The charge differs most at the hot corners, where the classic library
gives more at ss_hot and less at ff_hot. Over the 40 samples, mismatch moves the largest
on-resistance by 12 ohm and the charge by 0.034 fC (one sigma). The run logs give 885 ohm
at vdd/2 at ss_cold.

## Sizing

The row tgate_ron cannot be met with bodies on the rails at any width that keeps the
charge row: at ss_cold the rail switch of 12 / 30 um peaks at 65 kohm (table above), and at
128 kohm under the classic library (run.log of the classic run at ss_cold). With bodies on a, the size was set by
`signoff sim signoff/primitives.toml tgate` with the sizes of `xschem/tgate_io.sch` changed
for each run (not committed), for all but the last row:

| wn / wp / fingers | tgate_ron at ss_cold (ohm) | the same, classic (ohm) | tgate_qinj, worst (fC) |
|---|---|---|---|
| 10 / 25 / 4 | 4774 | not run | 1.27 at ff_hot |
| 10 / 25 / 2 | 4614 | not run | 1.19 at ff_hot |
| 12 / 30 / 4 | 3982 | not run | 1.35 at ff_hot |
| 12 / 30 / 3 | 3852 | not run | 1.31 at ff_hot |
| 12 / 30 / 2 | 3433 | 5108 | 1.34 at ff_hot |
| 14 / 35 / 2 | 2839 | 4586 | 1.52 at ff_hot |

12 / 30 / 2 met signoff's models with 3433 ohm, but gave 5108 ohm at ss_cold under the
classic library, from the classic runner (`python -m nicecap.classic`, run before its commit) on the decks of
`signoff run signoff/primitives.toml` at commit d932dd4. The switch was therefore widened by a sixth to 14 / 35 / 2, which gives
4586 ohm under the classic library and 2839 ohm under signoff's models (the runs on commit
1cae928 above). The wider switch leaves more charge, 1.52 fC at ff_hot against 1.34 fC.

Narrower fingers raise the threshold, so two fingers beat four at the same total width.
wp / wn = 2.5 balances the nfet's and pfet's charge over temperature. In probe runs at
schematic level outside the project (plain ngspice decks, not committed), 10 / 30 left
2.2 fC at ff_hot and 10 / 20 left 1.8 fC at ss_cold.

## Checks against hand calculations

`tests/test_tgate_hand.py` reads the sizes from `xschem/tgate_io.sch`, runs an ngspice
operating point of the two devices at tt finger by finger, and takes the threshold,
effective width and length, and the model's u0, ua, ub and toxe. The hand figures below
come from the test's own functions on commit 1cae928, against the bench figures of the
signoff run above.

- On-resistance at vdd/2: the linear-region square law with the model's mobility
  degradation gives 482 ohm against the bench's 325 ohm. The square law leaves out the
  pfet, whose overdrive is about 0 V there, so it reads high. The nfet's threshold at
  fingers of 7 um is 0.727 V, 8 mV above that at 6 um, so the hand figure falls less than
  the width rises. The test accepts a ratio of 0.9 to 1.9, which a factor of 2 either way
  leaves.
- Charge: with the pfet held off and en falling in 10 ps at a = 0.3 V, half the nfet's
  channel charge W L Cox (Vgs - Vth) plus its overlap charge over the swing after
  turn-off gives -7.87 fC against the bench's -6.94 fC. The test accepts 0.7 to 1.4, so a
  factor of 2, a lost sign or a swapped edge fails it.

## Corner crossings

`signoff sim signoff/crossings/primitives.toml tgate --samples 0` (commit 1cae928,
2026-12-21, outside CI) ran the bench at ss with low R and C and at ff with high R and C,
cold and hot. `python -m nicecap.classic signoff/crossings/primitives.toml tgate --corners
all --samples 0` reran those decks under the classic library. The switch holds no resistor
or capacitor device and its wiring is extracted as capacitance only, so under both model
sets every figure equals that of the corner with the same devices and temperature. The
largest on-resistance stays 2839 ohm (classic 4586 ohm) and the largest charge 1.52 fC
(classic 1.23 fC).

## Not covered

- Mismatch under signoff's models: neither row has samples. The classic run's 40 tt_mm
  samples above are the only mismatch figures.
- Charge at other signal levels than vdd/2, and with slower or faster edges than 1 ns,
  except the 10 ps nfet point above.
- The open switch with a and b far apart (the forward-biased wells) has no bench.
