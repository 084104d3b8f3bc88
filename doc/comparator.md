# Comparators and look-ahead networks

The block decides with two dynamic comparators, one at V_hi and one at V_lo, each fed by its
own capacitive look-ahead network. The network forms the next state if g holds,
w^ = a w[n] - b g[n] u[n+1] with a = 6/7 and b = 8/7 at tau = 7, as a voltage on its node s, and
the threshold as a voltage on its node r. The comparator compares r with s twice in each
cycle, once with r at -k V and once at +k V about the reset level, so that the two decisions
together judge |w^| against V. There is no third comparator.

| cell | schematic | what it is |
|---|---|---|
| `comparator` | `xschem/comparator.sch` | pmos-input StrongARM with a NOR set-reset latch that holds each decision |
| `lookahead_hi` | `xschem/lookahead_hi.sch` | the network of the comparator at V_hi |
| `lookahead_lo` | `xschem/lookahead_lo.sch` | the network of the comparator at V_lo |

| cell | transistors | area |
|---|---|---|
| `comparator` | 34 (22 devices, the pair's 8 fingers, 4 shorted dummies) | 797.6 um2 |
| `lookahead_hi` | 21 nfets (4 of them charge-cancelling dummies), 90 MIM units | 9432.9 um2 |
| `lookahead_lo` | 21 nfets, 90 MIM units | 9863 um2 |

Both comparators with their networks hold 110 transistors and 180 MIM units, 56 units of
each network in use and 34 in its dummy ring.

## Levels

| level | the paper's | the design's | as a capacitor ratio |
|---|---|---|---|
| upper | V_max = 0.3 V | V_hi = 0.2786 V | 13 units of 28 on node r, times vrefp - vcm, over 14 |
| lower | V_max / 2 = 0.15 V | V_lo = 0.1071 V | 5 units of 28 |

"Companding Switched Capacitor Filters" (section 2) sets its comparators at V_max and
V_max / 2. The design sets V_hi below V_max by three sigma of the comparator referred to w^
and the error of the prediction, so that a Dec comes before w can pass V_max. V_lo meets the
two conditions of the decision rule: an Inc must not lead to an immediate Dec,
2 (V_lo + 3 sigma) < V_hi - 3 sigma, and after an Inc into g = 1 an input of 8 U_lim must not
carry w past V_max, V_lo + 3 sigma <= (2 V_max - 8 V_max / tau) / (2 a) = 0.135 V. Both levels
are ratios of units on the reference inputs vrefp and vcm, so they need no port of their own
and follow vrefp - vcm = V_max.

## Look-ahead network

Each network holds 56 cap_mim_m3_1 units of 5 um (53 fF), 28 on each node, in one
common-centroid array with a ring of dummy units, and nfet switches on the bottom plates.

| node | capacitor | units | samples, against vcm | when |
|---|---|---|---|---|
| s | cw | 12 | w (the op-amp's output less vcm) | phi1b |
| s | cu0, cu1, cu2, cu3 | 2, 2, 4, 8 | vin on the bits that g selects, vcm on the rest | phi1a |
| r | cr | 13 (hi), 5 (lo) | vrefp for the first decision, vrefn for the second | phi1b, then between the decisions |
| r | cf | 15 (hi), 23 (lo) | vcm | always |

u = vcm - vin, so sampling vin on g x 16 units of the u array and w on 12 units puts
14 w^ units of charge on node s. The tops reset to vrefn while pts and ptr are high. When the
tops are released and every bottom plate goes to vcm, node s sits at vrefn - k w^ and node r at
vrefn - k V, with k = 14 / (28 + C_p / C_u), C_p being the node's parasitic and the
comparator's input. The comparator's q goes high when r > s, that is when w^ > V. Node r alone
is then reset, its cr sampled on vrefn and returned to vcm, which puts it at vrefn + k V, and
the second decision's q goes low when w^ < -V. So

- Dec (hi): q of the first decision high, or q of the second low;
- Inc (lo): q of the first decision low and q of the second high.

The tops reset to vrefn rather than vcm: the trip points then lie between about 0.02 V and
0.28 V, where the pmos pair decides in a few ns at ss_cold. Around a 0.45 V reset the second
decision would trip near 0.59 V, where a probe at schematic level (outside the project,
plain ngspice decks) took 30 to 56 ns at ss_cold.

When a decision is made, every bottom plate of both nodes is on vcm through 0.5 um of switch
a unit, so that both nodes answer the comparator's kickback (about 140 mV of common mode on
the nodes) alike. The u bits stop sampling while the tops are still held, so each carries a
half-size dummy that pw turns on, which takes back the charge its switch leaves.

## Comparator

The comparator is a pmos-input StrongARM. When st rises, stb falls and the tail MT connects tp
to vdd. The pair charges xp and xn, the latch pfets MLA and MLB pass them on to op and on, and
the nfets MNA and MNB regenerate. When st falls, tp, xp, xn, op and on are reset to vss, so
every decision starts from the same state. A NOR set-reset latch holds the decision until the
next strobe, and rst clears it. q goes high when inp > inn. Node r drives inp and node s drives
inn.

| device | type | W / L (um) | net |
|---|---|---|---|
| x1 (diffpair_p) | pfet | 120 / 0.5 a side, 4 fingers of 30 in one row | inp, inn to xp, xn |
| MT | pfet | 16 / 0.15 | tail |
| MLA, MLB | pfet | 8 / 0.15 | latch |
| MNA, MNB | nfet | 1 / 0.15 | latch |
| MRTP, MRXP, MRXN, MROP, MRON | nfet | 0.5 / 0.15 | reset of tp, xp, xn, op, on |
| MSP, MSN | pfet, nfet | 2 / 0.15, 0.42 / 6 | strobe inverter |
| MQP1-3, MBP1-2 | pfet | 1 / 0.15 | set-reset latch |
| MQN1-3, MBN1-2 | nfet | 0.42 / 0.15 | set-reset latch |

The reset of tp is needed. Without it the tail node keeps a different charge after a high and
after a low decision, and the next trip point moves with the last decision. MSN is 6 um long,
so the tail turns on over a few ns. The pair's kick then reaches both inputs while the
network's bottom plates are still held by their switches, and the two nodes take it alike.

A gate-voltage probe at tt (a 10 mV source in series with one device's gate, the bench's
first segment) gives the trip shift referred to w^ per mV at each gate. The pair gives 2.14
(1/k), the latch pfets 0.28 (hi) and 0.22 (lo), the reset nfets on xp and xn 0.059, those on op
and on 0.02, and the latch nfets 0.005. The reset nfets count because the strobe falls slowly,
so they still pull on xp and xn while the tail turns on. With the kit's Vth matching
coefficients the pair's part is 2.26 mV, the latch pfets' 2.1 mV and the reset nfets' 1.0 and
0.4 mV, 3.3 mV together against the 4.68 mV of the bench's 40 samples. The rest is not
explained yet (`tests/test_comparator_hand.py` lists it as a miss). Longer latch pfets are
worse: at 8 / 0.3 um they give 1.66 per mV and at 8 / 0.5 um 2.87, because they then turn on
late and carry the gain. A latch pfet twice as wide gives 0.31 per mV, so its share drops only
by a fifth. The probes of the latch were plain ngspice decks outside the project, made from
the bench with the schematic netlists. The tests run the same probe of the pair, the latch
pfets and the reset nfets.

## Layout

![comparator layout](comparator_layout.png)

The pair is the `diffpair` primitive in one row, inputs on the top edge as mirror images.
Below it lie the latch pfets with the tail between them in an n-tap ring, the latch nfets, the
reset row and the strobe nfet in a p-tap ring, and the set-reset latch and strobe pfet in a
second n-tap ring. Every device of xp, op and inp has its mirror image about the cell's axis
on xn, on and inn. The picture is made by `doc/comparator_layout.py` (run by KLayout, its
command in its first line) from the GDS that `make` writes.

The latch pfets carry no dummy gate. With a dummy at the outer end of each, shorted to xp and
to xn, Magic's extraction gave the two dummies unequal drain areas (2.28 and 1.12 um2),
although the shapes are mirror images. The junctions on xp came out 3 % larger than on xn, and
the trip errors at ff_hot rose to 5.27 mV. Without these dummies, xp and xn extract with equal
junctions (19.22 um2 each) and within 0.4 % in capacitance (25.30 and 25.21 fF). A test reads
signoff's extraction and holds every mirrored pair of nets to this (`tests/test_comparator_layout.py`).

## Figures

Runs on the extracted netlists of the comparators and networks (`signoff sim
signoff/cacc.toml comparator`, layout of commit 26bd332), the combined models. The corner runs
have no mismatch. The decision time runs from the strobe to on crossing vdd / 2, 5 mV of w^
above the level. The current is that of both comparators, two decisions each, at a 1 MHz
clock. The kick is the rise of node s at V_hi during the first decision.
A corner run (36.6 us, 122 cycles of 300 ns) costs 10.0 CPU-min at tt, about 5 s a cycle, and
a sample run (the first search segment, 2.99 us) 47 to 62 s (the classic runner, on a loaded
machine). The cost is the accuracy control at reltol 1e-5: a TMAX of 5 ns in place of the default left it at 9.9 CPU-min.

| corner | trip_err_hi (mV) | trip_err_lo (mV) | decision hi / lo (ns) | current (uA) | kick (mV) |
|---|---|---|---|---|---|
| tt | 1.42 | 1.53 | 6.92 / 6.87 | 4.29 | 144.1 |
| ss_cold | 1.31 | 0.94 | 7.70 / 7.62 | 3.98 | 109.5 |
| ss_hot | 1.31 | 1.04 | 8.85 / 8.75 | 4.69 | 141.6 |
| ff_cold | 2.06 | 1.79 | 5.21 / 5.17 | 3.82 | 142.5 |
| ff_hot | 2.81 | 2.76 | 5.99 / 5.98 | 4.96 | 182.8 |

| row | limit | figure |
|---|---|---|
| comp_offset_hi | sigma at most 5 mV | 4.68 mV at tt, 40 samples |
| comp_offset_lo | sigma at most 5 mV | 3.61 mV at tt, 40 samples |
| comp_trip_hi | at most 5 mV | 2.81 mV at ff_hot |
| comp_trip_lo | at most 5 mV | 2.76 mV at ff_hot |

The current of both comparators must stay within 5 uA at 1 MHz, and reaches 4.96 uA at
ff_hot. Most of it charges the pair's channels, 2 x 60 um2 of gate, and the tail node. A
strobe lasts 15 ns, 1.7 times the slowest decision.

On the schematic netlists the offsets of the same 40 seeds were 3.76 mV (hi) and 4.98 mV (lo)
(plain ngspice decks outside the project). The extracted netlist holds each finger and dummy
as its own instance, so the same seeds draw other values, and the two estimates differ by more
than the 11 % that one sigma of a 40-sample estimate spans. Both offsets are tight.

The hand checks in `tests/test_comparator_hand.py` hold the network gain k against 14 / 28
(k = 0.473 at tt on the schematic), the trip shift of a 2 mV pair mismatch against 2 mV / k,
and the offset sigma against the kit's Vth coefficients through the measured sensitivities.
The last fails only on a factor of 2. Within its first band (0.7 to 1.4 of the hand figure) it
is a listed miss, at 1.43.

## Timing that the block must give

| phase | what | time in the bench's 300 ns cycle |
|---|---|---|
| su | u sampled on the bits that g selects | 2 to 70 ns |
| pw, rp | w on cw, vrefp on cr | 75 to 172 ns |
| pts, ptr low | tops released | from 170 ns |
| zw, zu, rz | every bottom plate on vcm | from 174 ns |
| st | first decision | 185 to 200 ns |
| ptr, rn | node r sampled again on vrefn | 205 to 227 ns |
| st | second decision | 240 to 255 ns |

The first decision must be read before ptr rises again, and the tops must stay released for
about 85 ns in all.

## Under the classic library

The same extracted netlists under `sky130.lib.spice`, from `python -m nicecap.classic
signoff/cacc.toml comparator --samples 40` on the decks of the run above (layout of commit
26bd332). CPU per run 47 to 62 s for a sample and 498 to 557 s for a corner, on a loaded
machine.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| comp_trip_hi (mV) | at most 5 | 1.482 | 3.721 | 1.412 | 2.545 | 2.748 | 3.721 at ss_cold |
| comp_trip_lo (mV) | at most 5 | 1.589 | 3.186 | 1.356 | 3.188 | 2.748 | 3.188 at ff_cold |

| 40 samples | limit | statistic | value | mean | least | greatest |
|---|---|---|---|---|---|---|
| comp_offset_hi (mV) | at most 5 | sigma | 5.409 | -0.098 | -10.69 | 17.76 |
| comp_offset_lo (mV) | at most 5 | sigma | 4.508 | -0.410 | -11.16 | 7.80 |

| corner | decision hi / lo (ns) | current (uA) | kick (mV) |
|---|---|---|---|
| tt | 6.86 / 6.80 | 4.30 | 143.6 |
| ss_cold | 8.72 / 8.58 | 4.03 | 110.9 |
| ss_hot | 9.97 / 9.86 | 4.73 | 143.2 |
| ff_cold | 4.66 / 4.64 | 3.80 | 142.4 |
| ff_hot | 5.42 / 5.42 | 5.06 | 182.4 |

Two figures miss under the classic library:

- comp_offset_hi, 5.41 mV against 5 mV. One sample (seed 38, 17.76 mV) carries much of it.
  Without that sample the sigma would be 4.63 mV, but the row counts all 40, and the miss
  stands in `signoff/pending` as `classic:cacc:comp_offset_hi`. The same seed gives 2.28 mV
  under the combined models.
- The current of both comparators, 5.06 uA at ff_hot against the 5 uA that the block allows
  them at 1 MHz. It is no row of the specification and stands here and in the review.

Neither can be bought back by the latch alone. Longer latch pfets raise their share of the
offset, wider ones lower it by a fifth and add current. The pair's share, 2.26 mV referred to
w^, is set by k = 0.473. A network that hands the comparator more of w^ would relax both.
