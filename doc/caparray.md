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
| `caparray_ref` | 4 (1, 1, 2, 4) | 18 um | 2 x 4 | 4 x 6 | 16 | 122.2 x 83.2 um | 10218 um2 |
| `caparray_6b` | 6 (1, 1, 2, 4, 8, 16) | 18 um | 4 x 8 | 6 x 10 | 28 | 202.2 x 123.8 um | 25114 um2 |

The areas are signoff's figures on the GDS. `caparray_ref` is the block's A and C array at the
unit that the decision-rule study keeps; `caparray_6b` shows that the generator scales.

## Ports

| port | meaning |
|---|---|
| top | the shared top plate (metal4) |
| b0 ... b(bits-1) | each bit's bottom plates (metal1 buses); b0 and b1 are one unit each |
| vss | the dummies, the guard ring (metal1) |

## Figures

From `signoff run signoff/primitives.toml` on commit 55e13a5, 2026-12-20, on the extracted
`caparray_ref`. The bench takes bit 0 as the feedback unit of an ideal integrator on the top
plate and steps bits 1, 2 and 3 by 0.3 V in turn, so each figure is C(bit) / (n C(bit 0)) - 1.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| caparray_ratio, largest \|error\| (%) | at most 0.1 | 0.0270 | 0.0241 | 0.0241 | 0.0303 | 0.0303 |
| bit 1 (%) | | 0.0011 | 0.0009 | 0.0009 | 0.0014 | 0.0014 |
| bit 2 (%) | | -0.0270 | -0.0241 | -0.0241 | -0.0303 | -0.0303 |
| bit 3, the largest (%) | | -0.0138 | -0.0124 | -0.0124 | -0.0154 | -0.0154 |
| one unit with its wiring, bit 0 (fF) | | 687.8 | 771.4 | 771.4 | 609.2 | 609.2 |

| 40 samples at tt | limit | sigma | mean | range |
|---|---|---|---|---|
| caparray_ratio_mc, bit 3's signed error (%) | sigma at most 0.2 | 0.0297 | -0.0089 | -0.068 to 0.049 |
| bit 1 (%) | | 0.0331 | 0.0037 | -0.076 to 0.062 |
| bit 2 (%) | | 0.0327 | -0.0187 | -0.089 to 0.040 |

The per-bit figures come from the run.log of each corner and sample. The small systematic
error of bit 2 comes from the extracted wiring: Magic gives each unit about 28.6 fF between
its plates besides the MIM device, and bit 2's two units get 0.35 fF less than twice bit 0's.

![the ratio errors of the 40 samples](caparray_samples.png)

`caparray_samples.png` is made by `python3 doc/caparray_samples.py
build/signoff/primitives/spec/caparray doc/caparray_samples.png` from the same run.

## Checks against hand calculations

`tests/test_caparray.py` (needs `make build`):

- The unit: the kit model's area figure with its width bias, 2.0 fF/um2 x (18 + 0.15 um)^2
  = 658.8 fF, against the bench's 687.8 fF at tt; the 4.4 % between them is the extracted
  wiring between the plates. The test accepts 5 %.
- The mismatch: the kit's cap_mim_m3_1 draws sw_mm_cmim / sqrt(wc lc), 0.47 % / 18.15 =
  0.0259 % a unit. Four units against one give sqrt(1/4 + 1) of that, diluted by the wiring
  that does not vary (658.8 / 687.8): 0.0277 % by hand against 0.0297 % from the 40 samples.
  The test accepts 0.7 to 1.3.
- The charge-to-x^ conversion at the cap-high corner (ss_cold): with a unit of the layout as
  the feedback capacitor, the largest bit reads 4 units within 0.0124 %, while the unit
  itself is 12.1 % larger than at tt, which a division by a typical capacitance would carry.
  The test accepts 1 %.

A bare cap_mim_m3_1 of the unit's size as the feedback capacitor (the `bare_feedback_gain`
of the bench, 7 units into one) reads 1.0385 to 1.0493 across the corners: 3.9 to 4.9 % high,
because it lacks the 28.6 fF of wiring that every drawn unit has. The block's transfer bench
must therefore take its feedback unit from the layout, with the same surroundings as the
array's units.

## Faults and layout rules

| fault | planted | caught by |
|---|---|---|
| `dummy_missing` | the generator leaves out the second dummy of the bottom row | `make check-intent`: "dummy units: no unit at column 1, row 0" |
| `unit_cap_doubled` | bit 1 gets a second unit, from the ring, in the generator and both schematics | spec caparray_ratio: 99.93 to 99.95 % (LVS matches) |

`make check-intent` passes both arrays: 24 and 60 units of 18 x 18 um on full grids.

## Not covered

- The rule script checks the ring's geometry only, not that the ring units are tied off.
- Wire resistance (the extraction holds capacitance only), and the bottom plates' own
  parasitics, which the bench's sources drive.
- The 6-bit array has no bench of its own.
