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
| `diffpair_p` | pfet | 120 um / 0.5 um | 4 of 30 um | 1 | 8 and 2 dummies | 374.0 um2 |
| `diffpair_n` | nfet | 60 um / 1 um | 4 of 15 um | 1 | 8 and 2 dummies | 311.0 um2 |

The areas are signoff's figures on the GDS in the run below. `diffpair_p` is the input pair of
the comparators (`xschem/comparator.sch`), sized for the classic library. `diffpair_n` is the
nfet pair held to the same bar, although the block plans no nfet input pair. The op-amp keeps its own input pair of 80 um / 0.35 um a side
(`xschem/opamp.sch`), which the op-amp's own offset row holds.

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

From `signoff run signoff/primitives.toml` on commit 15e7c18, 2026-12-21, extracted netlists,
10 uA tail from an ideal source, drains held equal (pfet pair at 0.2 V with inputs at 0.45 V
and body on vdd, nfet pair at 1.2 V with inputs at 0.9 V and body on vss).

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| diffpair_offset, \|offset\| of `diffpair_p` (uV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| diffpair_offset, \|offset\| of `diffpair_n` (uV) | at most 100 | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |

Both extracted pairs balance to within 1 nV: the drawn wiring of the two sides is alike and the extraction holds no wire
resistance.

| row, tt, 40 samples | limit | sigma | mean | range |
|---|---|---|---|---|
| diffpair_offset_mc, signed offset of `diffpair_p` (mV) | sigma at most 2 | 1.110 | 0.002 | -2.39 to 2.83 |
| diffpair_n_offset_mc, signed offset of `diffpair_n` (mV) | sigma at most 2 | 0.571 | -0.135 | -1.18 to 1.06 |

A locked row takes one value a sample, so diffpair_offset_mc holds `diffpair_p` and the
project's own row diffpair_n_offset_mc holds `diffpair_n` to the same bar. The means and
ranges come from the run.log of each sample.

## Under the classic library

`python -m nicecap.classic signoff/primitives.toml diffpair --corners all --samples 40` on
commit 15e7c18, 2026-12-21, reran the decks of the run above with the kit's
sky130.lib.spice in place of signoff's combined models: tt, ss and ff with the R and C
corner of each, and tt_mm with seeds 1 to 40.

At the five corners both pairs balance to within 1 nV under both model sets (diffpair_offset,
limit 100 uV).

| row, tt_mm, 40 samples | limit | models | sigma | mean | range |
|---|---|---|---|---|---|
| diffpair_offset_mc, `diffpair_p` (mV) | sigma at most 2 | classic | 1.178 | -0.032 | -2.64 to 2.70 |
| | | combined | 1.110 | 0.002 | -2.39 to 2.83 |
| diffpair_n_offset_mc, `diffpair_n` (mV) | sigma at most 2 | classic | 1.561 | -0.413 | -3.07 to 4.54 |
| | | combined | 0.571 | -0.135 | -1.18 to 1.06 |

Every row is met under both model sets. The classic library draws 2.7 times signoff's sigma
for the nfet pair, but about the same for the pfet pair at 0.5 um, and its pfet mismatch
falls faster with gate length than with area (next section). `diffpair_n` keeps 22 % to the
limit under the classic library, about 2.4 standard errors of a 40-sample estimate.

## Sizing

Before the resize, `diffpair_p` was 80 um / 0.35 um a side in 8 fingers (the op-amp's pair),
and `diffpair_n` 40 um / 0.5 um in 4 fingers. Their sigmas were 1.553 mV and 1.427 mV under
signoff's models (`signoff run signoff/primitives.toml` on commit 5a935d8, 2026-12-20), but
2.455 mV and 2.515 mV under the classic library, from the classic runner (`python -m nicecap.classic`, run before its commit) on the decks of
`signoff run signoff/primitives.toml` at commit d932dd4.

The sizes were chosen in probe runs outside the project: plain ngspice decks at schematic
level, each finger its own device, the bias of `benches/diffpair.sp`, classic library
tt_mm, 40 seeds (not committed). Sigma of the offset:

| pair | fingers a side | classic (mV) |
|---|---|---|
| pfet | 8 of 10 / 0.35 um (before) | 2.57 (combined 1.56) |
| pfet | 16 of 10 / 0.35 um | 2.07 |
| pfet | 12 of 10 / 0.5 um | 1.50 |
| pfet | 8 of 10 / 0.7 um | 1.39 |
| nfet | 4 of 10 / 0.5 um (before) | 2.19 |
| nfet | 8 of 10 / 0.5 um | 1.92 |
| nfet | 4 of 10 / 1 um | 1.52 |

A 40-sample estimate spreads about 11 % (one sigma), so these single estimates rank the
sizes only roughly, and 12 of 10 / 0.5 um and 8 of 10 / 0.7 um are not told apart. Under
the classic library longer gates did better than their area alone suggests: 16 of 10 /
0.35 um has the area of 8 of 10 / 0.7 um and gave 2.07 mV against 1.39 mV.

On the extracted pairs 12 of 10 / 0.5 um in two rows and 4 of 10 / 1 um gave 1.261 mV and
1.569 mV under the classic library (commit 1cae928). The comparator then took the pfet pair's
area in 4 fingers of 30 um in one row, which halves its transistor count (a probe of the
comparator gave the same offset with either), and `diffpair_p` followed it (commit 15e7c18).
With the pfet pair's instances fewer, the fixed seeds drew `diffpair_n` at 1.835 mV under the
classic library, 8 % from the limit, so it grew to 60 um a side: 1.561 mV (section above).

## Checks against hand calculations

`tests/test_diffpair.py` reads the sizes from `xschem/diffpair_p.sch` and
`xschem/diffpair_n.sch` and takes the kit's Vth matching coefficients (5.856 mV um for
pfet_01v8, 3.356 mV um for nfet_01v8) and the area of one side. Each extracted finger is its
own device with its own draw, so the offset sigma is sqrt(2) A / sqrt(W L) of a whole side.
The hand figures below come from the test's own functions on commit 15e7c18, against the
40 samples of the signoff run above.

- `diffpair_p`: 1.069 mV by hand against 1.110 mV from the 40 samples (ratio 1.04).
- `diffpair_n`: the kit's nfet model scales its Vth draw by a factor of W and L (1.039 for
  fingers of 15 um by 1 um), which gives 0.637 mV against 0.571 mV (ratio 0.90).

The test accepts 0.7 to 1.3 for each. The 40-sample estimate carries about 11 % of
statistical spread.

Note that a schematic-level run of a pair drawn as one device with `m` fingers gives one draw
for all fingers: a probe at schematic level outside the project (plain ngspice deck, pfet
10 um / 0.35 um with m = 8 a side, tt_mm, 40 seeds) gave 4.5 mV, against 1.6 mV for one
device of 80 um.

## Fault

`tests/faults/pair_missized.patch` widens the first side-A finger by 1 um in the generator
and in both schematics alike. LVS still matches, and the offset row fails. In the faults
check of the signoff run above it read 456 uV for `diffpair_p` and 710 uV for `diffpair_n`
at tt, and 368 to 827 uV over the five corners (the largest `diffpair_n` at ss_hot). The
patch also notes a poly.7 error at the jog below the wider finger, which that run, limited
to the offset row, does not check.

## Corner crossings

`signoff sim signoff/crossings/primitives.toml diffpair --samples 0` (commit 15e7c18,
2026-12-21, outside CI) ran the bench at ss with low R and C and at ff with high R and C,
cold and hot. Every offset stays below 1 nV, as at the five corners.

## Layout rules

`make check-intent` passed both pairs in the guard_ring_missing fault's run of the signoff
run above, whose patch changes only the switch's generator: every gate lies in a closed tap
ring of its type, and every row shared by two or more devices ends in a dummy gate at each
end.

## Not covered

- Offset from wire resistance: the extraction holds capacitance only.
- Offset with the drains at other voltages, or with a real tail device.
- The capacitance that the dummies add to s, and any AC figure of the pair.
