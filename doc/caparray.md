# Binary unit-capacitor array

The array is made of one cap_mim_m3_1 unit, repeated: bits of 1, 1, 2, 4, ... units share one
top plate, and each bit's bottom plates are brought out on their own net. It is drawn by
`nicecap/primitives/caparray.py` and holds no transistor.

- The active units fill a grid of 2^((bits-1)/2) rows (rounded down). Cells come in pairs
  mirrored through the array's centre. The two one-unit bits share the innermost pair, and
  every other bit takes whole pairs, handed out from the centre to the bit furthest behind
  its share, so every bit has its centroid at the centre.
- A full ring of dummy units of the same size surrounds the active grid. Each dummy's top
  plate is tied to its bottom plate through a via3 on its metal3 tab, and its bottom plate
  goes to vss like any other bit.
- Every unit has the same metal3 plate with a tab on its left for a via2, and a metal2
  lane from that via2 down to the metal1 buses below the array. The lanes run under the
  units, whose metal3 plates shield them from the top plate, and each crosses every bus with
  a via1 at its own. The top plates are joined in metal4 between neighbouring active units
  only. Every active unit therefore sees the same wiring to the top plate.
- A p-tap ring on vss surrounds the array; the vss bus runs into it.

| instance | bits | units | active grid | with its ring | dummies | size | area |
|---|---|---|---|---|---|---|---|
| `caparray_ref` | 4 (1, 1, 2, 4) | 22 um | 2 x 4 | 4 x 6 | 16 | 146.2 x 99.2 um | 14564 um2 |
| `caparray_6b` | 6 (1, 1, 2, 4, 8, 16) | 18 um | 4 x 8 | 6 x 10 | 28 | 202.2 x 123.8 um | 25114 um2 |

The sizes are the bounding boxes of the generator's shapes and the areas signoff's figures
on the GDS in the run below. `caparray_ref` is the block's A and C array at 22 um, the unit
that the block's decision-rule study is expected to choose with the classic library's MIM
coefficient (2.8 % / sqrt(W L) against the combined models' 0.47 %). It was 18 um before.
`caparray_6b` stays at 18 um and shows that the generator scales.

## Ports

| port | meaning |
|---|---|
| top | the shared top plate (metal4) |
| b0 ... b(bits-1) | each bit's bottom plates (metal1 buses); b0 and b1 are one unit each |
| vss | the dummies, the guard ring (metal1) |

## Figures

From `signoff run signoff/primitives.toml` on commit 1cae928, 2026-12-21, on the extracted
`caparray_ref`. The bench takes bit 0 as the feedback unit of an ideal integrator on the top
plate and steps bits 1, 2 and 3 by 0.3 V in turn, so each figure is C(bit) / (n C(bit 0)) - 1.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| caparray_ratio, largest \|error\| (%) | at most 0.1 | 0.0198 | 0.0178 | 0.0178 | 0.0222 | 0.0222 |
| bit 1 (%) | | 0.0004 | 0.0003 | 0.0003 | 0.0006 | 0.0006 |
| bit 2, the largest (%) | | -0.0198 | -0.0178 | -0.0178 | -0.0222 | -0.0222 |
| bit 3 (%) | | -0.0103 | -0.0093 | -0.0093 | -0.0115 | -0.0115 |
| one unit with its wiring, bit 0 (fF) | | 1024.1 | 1146.4 | 1146.4 | 908.6 | 908.6 |

| 40 samples at tt | limit | sigma | mean | range |
|---|---|---|---|---|
| caparray_ratio_mc, bit 3's signed error (%) | sigma at most 0.2 | 0.0185 | -0.0042 | -0.029 to 0.038 |
| bit 1 (%) | | 0.0254 | 0.0052 | -0.044 to 0.049 |
| bit 2 (%) | | 0.0266 | -0.0176 | -0.069 to 0.043 |

The per-bit figures come from the run.log of each corner and sample. The small systematic
error of bit 2 comes from the extracted wiring: Magic gives each unit about 42.4 fF between
its plates besides the MIM device, and bit 2's two units get 0.39 fF less than twice bit 0's
(cells.spice of the run).

![the ratio errors of the 40 samples](caparray_samples.png)

`caparray_samples.png` is made by `python3 doc/caparray_samples.py
build/signoff/primitives/spec/caparray doc/caparray_samples.png` from the same run.

## Under the classic library

`python -m nicecap.classic signoff/primitives.toml caparray --corners all --samples 40` on
commit 1cae928, 2026-12-21, reran the decks of the run above with the kit's
sky130.lib.spice in place of signoff's combined models: tt, ss and ff with the R and C
corner of each, and tt_mm with seeds 1 to 40.

| row | models | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| caparray_ratio (%), at most 0.1 | classic | 0.0197 | 0.0177 | 0.0178 | 0.0222 | 0.0222 |
| | combined | 0.0198 | 0.0178 | 0.0178 | 0.0222 | 0.0222 |
| one unit, bit 0 (fF), not a row | classic | 1025.4 | 1146.5 | 1146.5 | 907.6 | 907.6 |
| | combined | 1024.1 | 1146.4 | 1146.4 | 908.6 | 908.6 |

| tt_mm, 40 samples | limit | models | sigma | mean | range |
|---|---|---|---|---|---|
| caparray_ratio_mc, bit 3 (%) | sigma at most 0.2 | classic | 0.128 | 0.002 | -0.206 to 0.236 |
| | | combined | 0.0185 | -0.0042 | -0.029 to 0.038 |
| bit 1 (%) | | classic | 0.166 | -0.001 | -0.383 to 0.320 |
| bit 2 (%) | | classic | 0.151 | 0.016 | -0.360 to 0.281 |

The nominal figures agree closely (the unit within 0.2 %), but the classic library's MIM
mismatch coefficient is six times the combined models', so caparray_ratio_mc rises from
0.0185 % to 0.128 %. Both rows are met under both model sets. With 18 um units the classic
figure was 0.1905 %, from the classic runner (`python -m nicecap.classic`, run before its commit) on the decks of
`signoff run signoff/primitives.toml` at commit d932dd4, against 0.0297 % under signoff's models (`signoff run
signoff/primitives.toml` on commit 55e13a5, 2026-12-20). The per-bit classic figures come
from the run.log of each sample.

## Checks against hand calculations

`tests/test_caparray.py` (needs `make build`) reads the unit from `xschem/caparray_ref.sch`.
The hand figures below come from the test's own functions and the kit's parameters on
commit 1cae928, against the figures of the signoff run above.

- The unit: the kit model's area figure with its width bias, 2.0 fF/um2 x (22 + 0.15 um)^2
  = 981.2 fF, against the bench's 1024.1 fF at tt. The 4.4 % between them is the extracted
  wiring between the plates. The test accepts 5 %.
- The mismatch: the kit's cap_mim_m3_1 draws sw_mm_cmim / sqrt(wc lc), 0.47 % / 22.15 =
  0.0212 % a unit. Four units against one give sqrt(1/4 + 1) of that, diluted by the wiring
  that does not vary (981.2 / 1024.1): 0.0227 % by hand against 0.0185 % from the 40 samples
  (ratio 0.82). The test accepts 0.7 to 1.3.
- The same formula with the classic library's 2.8 % / sqrt(wc lc), wc = 22 - 0.025 um, and
  its 982.5 fF device against the classic run's 1025.4 fF unit gives 0.137 % against
  0.128 % (ratio 0.93). No test holds this figure.
- The charge-to-x^ conversion at the cap-high corner (ss_cold): with a unit of the layout as
  the feedback capacitor, the largest bit reads 4 units within 0.0093 %, while the unit
  itself is 11.9 % larger than at tt, which a division by a typical capacitance would carry.
  The test accepts 1 %.

A bare cap_mim_m3_1 of the unit's size, 22 x 22 um, as the feedback capacitor (the
`bare_feedback_gain` of the bench, 7 units into one) reads 1.0383 to 1.0488 across the
corners: 3.8 to 4.9 % high, because it lacks the 42.4 fF of wiring that every drawn unit
has. The classic run gives 1.0383 to 1.0489. The block's transfer bench must therefore take
its feedback unit from the layout, with the same surroundings as the array's units.

## Corner crossings

`signoff sim signoff/crossings/primitives.toml caparray --samples 0` (commit 1cae928,
2026-12-21, outside CI) ran the bench at ss with low R and C and at ff with high R and C,
cold and hot. The MIM capacitance follows the C corner, not the transistors, so ss with low
R and C gives the figures of ff (unit 908.6 fF, caparray_ratio 0.0222 %) and ff with high
R and C those of ss (1146.4 fF, 0.0178 %). The largest error stays 0.0222 %.

## Faults and layout rules

| fault | planted | caught by |
|---|---|---|
| `dummy_missing` | the generator leaves out the second dummy of the bottom row | `make check-intent`: "dummy units: no unit at column 1, row 0" in both arrays |
| `unit_cap_doubled` | bit 1 gets a second unit, from the ring, in the generator and both schematics | spec caparray_ratio: 99.948 to 99.959 % (LVS matches) |

Both faults were caught in the faults check of the signoff run above. `make check-intent`
passed both arrays (24 units of 22 um and 60 of 18 um on full grids) in the
guard_ring_missing fault's run of the same check, whose patch changes only the switch's
generator.

## Not covered

- The rule script checks the ring's geometry only, not that the ring units are tied off.
- Wire resistance (the extraction holds capacitance only), and the bottom plates' own
  parasitics, which the bench's sources drive.
- The 6-bit array has no bench of its own, so no run holds its 18 um units to either model
  set.
