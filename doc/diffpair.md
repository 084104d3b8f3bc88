# Common-centroid differential pair

The pair is two matched devices, side A (d1, g1) and side B (d2, g2), on a common source s,
drawn by `nicecap/primitives/diffpair.py` as rows of fingers with shared diffusion. Fingers
come in pairs that share a drain strip, so the sources fall on the row ends, and the pairs
are placed A B B A along a row (A A B B B B A A in fingers). With two rows the second is the
first mirrored about the gate buses with its sides swapped, which cross-couples them. Every
row ends in a dummy gate on each side, its diffusion on s and its gate on b, and a tap ring
on b surrounds the pair (p-tap for an nfet pair, n-tap in n-well for a pfet pair).

Each gate has its own contact and a metal1 stub up to the two gate buses in metal2. Each
source and drain strip has a metal2 stub down to the three buses in metal3 (d1, s, d2).
Every stub runs the full height of its bus group and carries one via at its own bus, so the
two sides see the same wiring. Two rows are joined by metal2 (drains, source) and metal3
(gates) columns beside the rows.

| instance | kind | a side | fingers a side | rows | transistors | area |
|---|---|---|---|---|---|---|
| `diffpair_p` | pfet | 80 um / 0.35 um | 8 of 10 um | 2 | 16 and 4 dummies | 419.9 um2 |
| `diffpair_n` | nfet | 40 um / 0.5 um | 4 of 10 um | 1 | 8 and 2 dummies | 157.2 um2 |

`diffpair_p` is the op-amp's input pair at its planned size. `diffpair_n` is at the
comparator's planned pair size and shows the nfet form of the generator; the planned
comparator itself has a pfet pair.

## Ports

| port | meaning |
|---|---|
| d1, d2 | drains of sides A and B |
| g1, g2 | gates of sides A and B |
| s | common source, also the dummies' diffusion |
| b | body: the ring, the well and the dummy gates |

## Parameters

| name | meaning |
|---|---|
| kind | nfet or pfet, fixed by the symbol (`diffpair_nfet.sym`, `diffpair_pfet.sym`) |
| w_um | total width of one side |
| l_um | gate length, at least 0.2 um so that every gate takes its own contact |
| fingers | fingers of one side, a multiple of 4 |
| rows | 1 or 2 |

The two kinds have one symbol each because xschem 3.4.7 crashes (signal 11) when an instance
picks its schematic through the `schematic=` attribute under `undo_type memory`, which the
build needs for parallel runs.

## Figures

From `signoff run signoff/primitives.toml` on commit 5a935d8, 2026-12-20, extracted netlists,
10 uA tail from an ideal source, drains held equal (pfet pair at 0.2 V with inputs at 0.45 V
and body on vdd, nfet pair at 1.2 V with inputs at 0.9 V and body on vss).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| diffpair_offset, \|offset\| of `diffpair_p` (uV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| diffpair_offset, \|offset\| of `diffpair_n` (uV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

Both extracted pairs balance to within 1 nV: the drawn wiring of the two sides is alike and
the extraction holds no wire resistance.

| row, tt, 40 samples | limit | sigma | mean | range |
|---|---|---|---|---|
| diffpair_offset_mc, signed offset of `diffpair_p` (mV) | sigma at most 2 | 1.553 | -0.055 | -3.31 to 2.92 |
| diffpair_n_offset_mc, signed offset of `diffpair_n` (mV) | sigma at most 2 | 1.427 | 0.037 | -2.12 to 3.34 |

A locked row takes one value a sample, so diffpair_offset_mc holds `diffpair_p` (the
op-amp's pair) and the project's own row diffpair_n_offset_mc holds `diffpair_n` to the same
bar. The means and ranges come from the run.log of each sample.

## Checks against hand calculations

`tests/test_diffpair.py` takes the kit's Vth matching coefficients (5.856 mV um for
pfet_01v8, 3.356 mV um for nfet_01v8) and the area of one side. Each extracted finger is its
own device with its own draw, so the offset sigma is sqrt(2) A / sqrt(W L) of a whole side.

- `diffpair_p`: 1.565 mV by hand against 1.553 mV from the 40 samples.
- `diffpair_n`: the kit's nfet model scales its Vth draw by a factor of W and L (1.12 for
  fingers of 10 um by 0.5 um), which gives 1.188 mV against 1.427 mV. The 40-sample estimate
  carries about 11 % of statistical spread.

The test accepts 0.7 to 1.3 for each.

Note that a schematic-level run of a pair drawn as one device with `m` fingers gives one draw
for all fingers: a probe at schematic level outside the project (plain ngspice deck, pfet
10 um / 0.35 um with m = 8 a side, tt_mm, 40 seeds) gave 4.5 mV, against 1.6 mV for one
device of 80 um.

## Fault

`tests/faults/pair_missized.patch` widens the first side-A finger by 1 um in the generator
and in both schematics alike. LVS still matches, and the offset row fails: 666 uV for
`diffpair_p` and 1072 uV for `diffpair_n` at tt (`signoff sim signoff/primitives.toml
diffpair --corner tt` with the patch applied). The jog below the wider finger also breaks
poly.7 in drc.

## Corner crossings

`signoff sim signoff/crossings/primitives.toml diffpair` (2026-12-20, outside CI) ran the
bench at ss with low R and C and at ff with high R and C, cold and hot. Every offset stays
below 1 nV, as at the five corners.

## Layout rules

`make check-intent` passes both pairs: every gate lies in a closed tap ring of its type, and
every row shared by two or more devices ends in a dummy gate at each end.

## Not covered

- Offset from wire resistance: the extraction holds capacitance only.
- Offset with the drains at other voltages, or with a real tail device.
- The capacitance that the dummies add to s, and any AC figure of the pair.
