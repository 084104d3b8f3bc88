# Transmission-gate switch

The signed-off switch, `tgate_io`, is an nfet_01v8 and a pfet_01v8 in parallel between
a and b, gated by en and enb, with both bodies tied to a. The nfet sits in a p-well
isolated by deep n-well and the pfet in the n-well that frames it, so neither device sees
body effect and the mid-rail dip of on-resistance stays shallow at the cold corners. A
p-tap ring on vss around the whole switch taps the substrate. The switch is drawn by
`nicecap/primitives/tgate.py` (`tgate_tied`) and placed by `xschem/tgate_io.sch`.

| instance | bodies | wn | wp | l | fingers | transistors | area |
|---|---|---|---|---|---|---|---|
| `tgate_io` | on a | 12 um | 30 um | 0.15 um | 2 | 4 | 253.6 um2 |
| `tgate_rail` | nfet on vss, pfet on vdd | 12 um | 30 um | 0.15 um | 2 | 4 | 135.3 um2 |

`tgate_rail` is the same switch drawn by `tgate` with plain bodies. It is not held to the
rows and serves as the comparison below.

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

From `signoff run signoff/primitives.toml` on commit f7cf41b, 2026-12-20, on the
extracted netlists (spec/values.csv of that run). Every row is met at every corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| tgate_ron, largest on-resistance from 0 to vdd (ohm) | at most 5000 | 516 | 3433 | 431 | 1002 | 260 |
| tgate_qinj, \|charge\| left on 100 fF at vdd/2 (fC) | at most 2 | 0.12 | 0.82 | 0.72 | 0.71 | 1.34 |

The same run prints figures that no row judges (run.log of each corner):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| on-resistance at vdd/2 (ohm) | 378 | 840 | 365 | 363 | 230 |
| signed charge at vdd/2 (fC) | +0.12 | -0.82 | +0.72 | -0.71 | +1.34 |
| nfet alone, 0.3 V, 10 ps edge (fC) | -6.33 | -5.97 | -6.24 | -6.36 | -6.69 |
| `tgate_rail`: largest on-resistance (ohm) | 2458 | 65037 | 1712 | 6955 | 525 |
| `tgate_rail`: \|charge\| at vdd/2 (fC) | 0.32 | 0.81 | 0.11 | 0.87 | 0.87 |

The on-resistance peaks near 0.9 V, where the nfet is nearly off and the pfet not yet on.
The charge changes sign with temperature: the nfet's channel charge dominates when cold,
the pfet's when hot.

![on-resistance against signal voltage at each corner](tgate_ron.png)

`tgate_ron.png` is made by `python3 doc/tgate_ron.py build/signoff/primitives/spec/tgate
doc/tgate_ron.png` from the `tgate_ron.txt` files that the bench writes in each run folder
of the run above.

## Sizing

The row tgate_ron cannot be met with bodies on the rails at any width that keeps the
charge row: at ss_cold the rail switch of the same size peaks at 65 kohm (table above).
With bodies on a, the size was set by `signoff sim signoff/primitives.toml tgate` with the
sizes of `xschem/tgate_io.sch` changed for each run (not committed):

| wn / wp / fingers | tgate_ron at ss_cold (ohm) | tgate_qinj, worst (fC) |
|---|---|---|
| 10 / 25 / 4 | 4774 | 1.27 at ff_hot |
| 10 / 25 / 2 | 4614 | 1.19 at ff_hot |
| 12 / 30 / 4 | 3982 | 1.35 at ff_hot |
| 12 / 30 / 3 | 3852 | 1.31 at ff_hot |
| 12 / 30 / 2 | 3433 | 1.34 at ff_hot |

Narrower fingers raise the threshold, so two fingers beat four at the same total width.
wp / wn = 2.5 balances the nfet's and pfet's charge over temperature. In probe runs at
schematic level outside the project (plain ngspice decks, not committed), 10 / 30 left
2.2 fC at ff_hot and 10 / 20 left 1.8 fC at ss_cold.

## Checks against hand calculations

`tests/test_tgate_hand.py` runs an ngspice operating point of the two devices at tt and
takes the threshold, effective width and length, and the model's u0, ua, ub and toxe.

- On-resistance at vdd/2: the linear-region square law with the model's mobility
  degradation gives 514 ohm against the bench's 378 ohm. The square law leaves out the
  pfet, whose overdrive is about 0 V there, so it reads high. The test accepts a ratio of
  0.9 to 1.9, which a factor of 2 either way leaves.
- Charge: with the pfet held off and en falling in 10 ps at a = 0.3 V, half the nfet's
  channel charge W L Cox (Vgs - Vth) plus its overlap charge over the swing after
  turn-off gives -6.77 fC against the bench's -6.33 fC. The test accepts 0.7 to 1.4, so a
  factor of 2, a lost sign or a swapped edge fails it.

## Corner crossings

`signoff sim signoff/crossings/primitives.toml tgate` (2026-12-20, outside CI) ran the
bench at ss with low R and C and at ff with high R and C, cold and hot. The switch holds no
resistor or capacitor device and its wiring is extracted as capacitance only, so every
figure equals that of the corner with the same devices and temperature (largest
on-resistance 3433 ohm, largest charge 1.34 fC).

## Not covered

- Mismatch: neither row has samples, and no run here simulated them.
- Charge at other signal levels than vdd/2, and with slower or faster edges than 1 ns,
  except the 10 ps nfet point above.
- The open switch with a and b far apart (the forward-biased wells) has no bench.
