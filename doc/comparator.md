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
| `comparator` | 36 (24 devices, the pair's 8 fingers, 4 shorted dummies) | 804.2 um2 |
| `lookahead_hi` | 21 nfets (4 of them charge-cancelling dummies), 90 MIM units | 9432.9 um2 |
| `lookahead_lo` | 21 nfets, 90 MIM units | 9863 um2 |

Both comparators with their networks hold 114 transistors and 180 MIM units, 56 units of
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

With the largest sigma measured here, 4.59 mV (comp_offset_lo under the classic library), the
conditions hold. V_lo + 3 sigma is 0.121 V, under 0.135 V, and twice that, 0.242 V, lies under
V_hi - 3 sigma = 0.265 V. V_max - 3 sigma is 0.286 V, which leaves 7 mV of the distance to V_hi
for the error of the prediction. The study's search at tau = 7 with this sigma is not rerun
yet.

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

The comparator is a pmos-input StrongARM. When st rises, stbr falls at once and turns the reset
nfets off, then stb falls slowly and the tail MT connects tp to vdd. The pair charges xp and
xn, the latch pfets MLA and MLB pass them on to op and on, and the nfets MNA and MNB
regenerate. When st falls, tp, xp, xn, op and on are reset to vss through the nfets on stbr, so
every decision starts from the same state. A NOR set-reset latch holds the decision until the
next strobe, and rst clears it. q goes high when inp > inn. Node r drives inp and node s drives
inn.

| device | type | W / L (um) | net |
|---|---|---|---|
| x1 (diffpair_p) | pfet | 120 / 0.5 a side, 4 fingers of 30 in one row | inp, inn to xp, xn |
| MT | pfet | 16 / 0.15 | tail |
| MLA, MLB | pfet | 8 / 0.15 | latch |
| MNA, MNB | nfet | 1 / 0.15 | latch |
| MRTP, MRXP, MRXN, MROP, MRON | nfet | 0.5 / 0.15 | reset of tp, xp, xn, op, on, gates on stbr |
| MSP, MSN | pfet, nfet | 2 / 0.15, 0.42 / 6 | strobe inverter of the tail (stb) |
| MRSP, MRSN | pfet, nfet | 1 / 0.15, 0.42 / 0.15 | strobe inverter of the reset nfets (stbr) |
| MQP1-3, MBP1-2 | pfet | 1 / 0.15 | set-reset latch |
| MQN1-3, MBN1-2 | nfet | 0.42 / 0.15 | set-reset latch |

The reset of tp is needed. Without it the tail node keeps a different charge after a high and
after a low decision, and the next trip point moves with the last decision. MSN is 6 um long,
so the tail turns on over a few ns. The pair's kick then reaches both inputs while the
network's bottom plates are still held by their switches, and the two nodes take it alike.

The reset nfets have their own strobe stbr, from the small inverter MRSP and MRSN, so they are
off before the tail turns on. When they shared the slow stb, they still pulled xp and xn down
while the tail turned on. Their mismatch then reached the trip point (0.059 mV of w^ per mV at
the gate of MRXP), and part of the tail's current ran through them to vss.

A gate-voltage probe at tt (a 10 mV source in series with one device's gate, the bench's
first segment) gives the trip shift referred to w^ per mV at each gate.

| gate | on the shared stb | on stbr (commit 1701ac4) |
|---|---|---|
| pair (1/k) | 2.14 | 2.12 |
| latch pfet MLA, hi / lo | 0.28 / 0.22 | 0.24 / 0.20 |
| reset nfet MRXP | 0.059 | 0.010 |
| reset nfets of op and on | 0.02 | 0.001 |
| latch nfets | 0.005 | not probed |

With the kit's Vth coefficients (sqrt 2 A_vt / sqrt(W L) a pair of devices) the pair's part is
2.26 mV of w^, the latch pfets' 1.81 mV (2.12 mV on the shared stb) and the reset nfets of xp
and xn 0.18 mV (1.02 mV), 2.90 mV together (3.27 mV). Longer latch pfets are worse: at 8 / 0.3 um the latch pfets give
1.66 per mV and at 8 / 0.5 um 2.87, because they then turn on late and carry the gain. A latch
pfet twice as wide gives 0.31 per mV on the shared stb and 0.27 on stbr, so its share drops
only by a fifth. These runs were plain ngspice decks outside the project, made from the bench
with the schematic netlists (the method of `tests/test_comparator_hand.py`).

## Layout

![comparator layout](comparator_layout.png)

The pair is the `diffpair` primitive in one row, inputs on the top edge as mirror images.
Below it lie the latch pfets with the tail between them in an n-tap ring, the latch nfets, the
reset row and the strobe nfet in a p-tap ring, and the set-reset latch and strobe pfet in a
second n-tap ring. MRSP lies beside MT, inside the vdd guards that keep the surroundings of
MLA and MLB alike, and MRSN in the middle of the latch nfets' line. The reset row's gate bars
form the stbr line, and stb runs on a line of its own below it, which MT's gate reaches over
the stbr line. Every device of xp, op and inp has its mirror image about the cell's axis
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
signoff/cacc.toml comparator --samples 40`, layout of commit 1701ac4), the combined models. The corner runs
have no mismatch. The decision time runs from the strobe to on crossing vdd / 2, 5 mV of w^
above the level. The current is that of both comparators, two decisions each, at a 1 MHz
clock. The kick is the rise of node s at V_hi during the first decision.
A corner run (36.6 us, 122 cycles of 300 ns) costs 10.0 CPU-min at tt, about 5 s a cycle, and
a sample run (the first search segment, 2.99 us) 47 to 62 s (the classic runner, on a loaded
machine). The cost is the accuracy control at reltol 1e-5: a TMAX of 5 ns in place of the default left it at 9.9 CPU-min.

| corner | trip_err_hi (mV) | trip_err_lo (mV) | decision hi / lo (ns) | current (uA) | kick (mV) |
|---|---|---|---|---|---|
| tt | 1.68 | 1.79 | 6.38 / 6.35 | 4.31 | 144.1 |
| ss_cold | 1.31 | 1.20 | 7.13 / 7.09 | 4.04 | 109.5 |
| ss_hot | 0.94 | 1.10 | 8.11 / 8.04 | 4.70 | 141.6 |
| ff_cold | 1.96 | 2.01 | 4.84 / 4.82 | 3.86 | 142.5 |
| ff_hot | 2.82 | 2.87 | 5.45 / 5.44 | 4.69 | 182.8 |

| row | limit | figure |
|---|---|---|
| comp_offset_hi | sigma at most 5 mV | 2.30 mV at tt, 40 samples |
| comp_offset_lo | sigma at most 5 mV | 2.70 mV at tt, 40 samples |
| comp_trip_hi | at most 5 mV | 2.82 mV at ff_hot |
| comp_trip_lo | at most 5 mV | 2.87 mV at ff_hot |

The current of both comparators must stay within 5 uA at 1 MHz, and reaches 4.69 uA at
ff_hot. Most of it charges the pair's channels, 2 x 60 um2 of gate, and the tail node. A
strobe lasts 15 ns, 1.85 times the slowest decision. Each corner run took 413 to 490 s and
each sample 31 to 87 s of wall time, one ngspice thread a run, three runs at a time.

The extracted netlist holds each finger and dummy as its own instance, so the same seeds draw
other values than on the schematic netlists, and the two estimates can differ by more than the
11 % that one sigma of a 40-sample estimate spans. Figures on the schematic netlists are in
the last section.

The hand checks in `tests/test_comparator_hand.py` hold the network gain k against 14 / 28
(k = 0.473 at tt on the schematic), the trip shift of a 2 mV pair mismatch against 2 mV / k,
the offset sigma against the kit's Vth coefficients through the measured sensitivities of the
latch pfets and the reset nfets (2.90 mV by hand against the bench's 2.30 mV, a ratio of 0.79
inside its band of 0.7 to 1.4), and the trip shift of 100 mV at the gate of MRXP against
0.02 mV of w^ per mV.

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
signoff/cacc.toml comparator --runs build/signoff/cacc.sim.comparator/spec/comparator
--samples 40 --jobs 3` on the decks of the run above (layout of commit 1701ac4). CPU per run
34 to 57 s for a sample and 326 to 406 s for a corner.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | worst |
|---|---|---|---|---|---|---|---|
| comp_trip_hi (mV) | at most 5 | 1.684 | 3.183 | 1.098 | 2.758 | 2.704 | 3.183 at ss_cold |
| comp_trip_lo (mV) | at most 5 | 1.844 | 2.755 | 1.097 | 3.454 | 2.757 | 3.454 at ff_cold |

| 40 samples | limit | statistic | value | mean | least | greatest |
|---|---|---|---|---|---|---|
| comp_offset_hi (mV) | at most 5 | sigma | 4.087 | -0.024 | -9.23 | 7.85 |
| comp_offset_lo (mV) | at most 5 | sigma | 4.585 | -0.459 | -8.60 | 11.87 |

| corner | decision hi / lo (ns) | current (uA) | kick (mV) |
|---|---|---|---|
| tt | 6.31 / 6.28 | 4.31 | 143.6 |
| ss_cold | 8.11 / 8.04 | 4.09 | 110.9 |
| ss_hot | 9.20 / 9.12 | 4.75 | 143.2 |
| ff_cold | 4.28 / 4.27 | 3.82 | 142.4 |
| ff_hot | 4.88 / 4.87 | 4.63 | 182.5 |

Every row is met under the classic library, and the current of both comparators stays within
the 5 uA that the block allows them at 1 MHz. The offsets are the tightest figures, 4.09 mV
(hi) and 4.59 mV (lo) against 5 mV. A strobe lasts 1.6 times the slowest decision.

## Attempts on the offset under the classic library

With the reset nfets on the slow stb (layout of commit 26bd332), comp_offset_hi missed under
the classic library, and the current at ff_hot exceeded the block's allowance there.

| figure (extracted) | limit | on the shared stb, commit 26bd332 | on stbr, commit 1701ac4 |
|---|---|---|---|
| comp_offset_hi, combined (mV) | sigma at most 5 | 4.68 | 2.30 |
| comp_offset_lo, combined (mV) | sigma at most 5 | 3.61 | 2.70 |
| comp_offset_hi, classic (mV) | sigma at most 5 | 5.41 | 4.09 |
| comp_offset_lo, classic (mV) | sigma at most 5 | 4.51 | 4.59 |
| seed 38, offset_hi, classic (mV) | | 17.76 | 1.32 |
| current at ff_hot, combined (uA) | at most 5 | 4.96 | 4.69 |
| current at ff_hot, classic (uA) | at most 5 | 5.06 | 4.63 |
| worst trip error, combined (mV) | at most 5 | 2.81 | 2.87 |
| worst trip error, classic (mV) | at most 5 | 3.72 | 3.45 |
| decision at ss_hot, hi, classic (ns) | | 9.97 | 9.20 |

The attempt of commit 1701ac4 gives the five reset nfets (MRTP, MRXP, MRXN, MROP, MRON) their
own strobe stbr from a second inverter on st (MRSP 1 / 0.15 um, MRSN 0.42 / 0.15 um), while MT
keeps the slow stb of MSN. The figures of the shared stb are those of commit 26bd332 in this
datasheet's earlier revision, and those of stbr are the runs named in the sections above.

- At schematic level, the gate-voltage probe of MRXP fell from 0.059 to between 0.006 and 0.010 mV of
  w^ per mV (two runs), and the latch pfets' from 0.28 to 0.24 (hi). Over seeds 1 to 40 under the classic library,
  the schematic gave 4.05 mV (hi) and 4.09 mV (lo). These were plain ngspice decks outside the
  project, made from signoff's sample deck with the schematic netlists and swapped to the
  classic library by the functions of `nicecap/classic.py`, 37 to 44 s of CPU a run. The
  schematic with the shared stb was not run under the classic library, and the schematic with
  stbr was not run over samples under the combined models.
- On the extracted netlists, comp_offset_hi fell by half under the combined models and by a
  quarter under the classic library, and comp_offset_lo by a quarter under the combined models. The outlier of the classic run (seed 38) is gone. The hand
  estimate from the probes falls only from 3.3 to 2.9 mV (combined), so most of the gain on the
  extracted netlist is not in the schematic's probes. The extracted stb carries the line, the
  tail's 16 um gate and their wiring, so it likely fell slower there than on the schematic and
  the reset nfets overlapped the tail's turn-on for longer. We did not probe the extracted
  netlist's gates to confirm this.
- comp_offset_lo under the classic library did not improve (4.51 to 4.59 mV, within the 11 %
  that one sigma of a 40-sample estimate spans). It is now the tightest row.
- The current at ff_hot fell by 0.27 uA (combined) and 0.43 uA (classic), most likely the
  crowbar through the reset nfets while the tail turned on. At the other corners it moved by
  less than 0.07 uA, up or down.
- Latch pfets of 16 / 0.15 um were probed at schematic level only: 0.27 mV of w^ per mV, and
  over 6 classic seeds about a tenth less offset than at 8 um. They were not laid out, since
  the offset rows are met at 8 um and the wider pfets add current.
