# Cascode current mirror

The mirror is a wide-swing (low-voltage) cascode mirror of ratio 1:k, nmos or pmos, drawn by
`nicecap/primitives/mirror.py`. The input current enters at iin and flows through the
cascode M3 (gate vcas) and the mirror device M1 to the rail, and M1's gate is tied to iin. The
output branch is the same with M4 and M2, which have k times the fingers of M3 and M1. The
cascodes hold the drains of M1 and M2 (x1 and x2) at one voltage, vcas less a gate-source
voltage, so M2 copies M1's current k times over the whole output range, and the output
resistance is about (gm4 + gmbs4) ro4 ro2. The cascode bias vcas comes from outside the cell.

Bodies are on the rail, vss for the nmos mirror and vdd (the n-well) for the pmos mirror.

## Layout

- The mirror row holds M1 and M2. Both gates are on iin, so one gate bar serves the row.
  Sources lie on the even strips and go down in metal1 to the rail. Drains lie on the odd
  strips, and fingers 2j and 2j+1 share drain strip 2j+1, so the fingers come in pairs. The
  pairs form a palindrome (A B B A for 1:1, B A B B A B for 1:2 with A = M1), so M1 and M2
  share one centroid.
- The cascode row holds M3 and M4, all gates on vcas. M3 and M4 share no source or drain
  net, so the row is three diffusions, half of M4, M3, half of M4, each with its own dummy
  gates. M3 sits in the middle and the row is symmetric about the same axis as the mirror row.
- Every diffusion ends in a dummy gate at each end, its diffusion strapped to the
  neighbouring strip and its gate on the rail. The dummies of the mirror row lie wholly on
  the rail. Those of the cascode row lie on x1 or x2.
- Metal2 buses run over the rows, x1 and x2 over the mirror row and iin, x1, x2 and iout
  over the cascode row. Each strip has one via1 to its own bus. x1 and x2 go up in metal3
  columns placed symmetrically about the centre, so both branches see the same wiring.
  M1 and M2's gate bar rises to the iin bus in metal2 at the centre.
- Metal1 lines through the dummy gate pads below each row carry the rail to the guard ring's
  sides. A p-tap ring on vss surrounds the nmos mirror, and an n-tap ring on vdd in an n-well
  that covers both rows surrounds the pmos mirror.

| instance | kind | k | M1 | M2 | M3 | M4 | transistors | area |
|---|---|---|---|---|---|---|---|---|
| `mirror_n` | nmos | 1 | 4 x 2/6 um | 4 x 2/6 um | 4 x 8/1 um | 4 x 8/1 um | 16 and 8 dummies | 921.5 um2 (64.9 x 14.2 um) |
| `mirror_p` | pmos | 2 | 4 x 4/4 um | 8 x 4/4 um | 4 x 16/1 um | 8 x 16/1 um | 24 and 8 dummies | 1510.7 um2 (62.2 x 24.3 um) |

Sizes are given as fingers x W/L of one finger. The areas are signoff's figures on the GDS.
They include the p+ implant that Magic adds around the nmos mirror's ring and the n-well that
extends beyond the pmos mirror's ring.

## Ports

| port | meaning |
|---|---|
| iin | input current, and the gate of M1 and M2 (metal2, left edge) |
| iout | output current (metal2, right edge) |
| vcas | cascode gate bias (metal2, top edge) |
| vss or vdd | the rail: sources of M1 and M2, bodies, dummy gates and the guard ring (metal1, the ring's top side) |

## Parameters

| name | meaning |
|---|---|
| kind | nmos or pmos, fixed by the symbol (`mirror_nmos.sym`, `mirror_pmos.sym`) |
| w_um, l_um | one finger of M1 and M2 |
| wc_um, lc_um | one finger of M3 and M4 |
| units | fingers of M1 and of M3, even, and a multiple of 4 when k is odd |
| k | the ratio, a whole number from 1: M2 and M4 have k units fingers |

A finger must be at least 0.42 um wide and 0.15 um long (the kit's minimum). The buses over
the rows need w_um of at least 0.74 um and wc_um of at least 1.62 um. Anything else is
refused with a message naming the parameter. The two kinds have one symbol each, as for the
differential pair, and the rail port is named after the kind.

In the schematic, M5 and M6 are the cascode row's dummies (2 on x1, 4 on x2, gate on the
rail). signoff's LVS dropped the mirror row's dummies, every terminal on the rail, but kept
the cascode row's, whose gate and diffusion are on different nets, so only the latter stand
in the schematic.

## Bias in the bench

The bench (`benches/mirror.sp`) feeds 10 uA from an ideal source, holds the output with a
swept voltage source and sets vcas with an ideal source:

| instance | vcas | output range | middle |
|---|---|---|---|
| `mirror_n` | 1.0 V | 0.4 to 1.4 V | 0.9 V |
| `mirror_p` | 0.15 V | 0.2 to 1.2 V above ground | 0.7 V |

A fixed vcas must serve every corner, because the bench cannot track the process. At
schematic level the systematic rows (ratio and output resistance) hold for vcas from 0.85 V
to 1.2 V (`mirror_n`, the output resistance falls to 10.3 Mohm at 0.85 V) and from 0 V to
0.25 V (`mirror_p`). A real bias generator should place vcas near the values above.

## Figures

From `signoff run signoff/primitives.toml` on commit cb7652d, 2026-12-20, extracted netlists.
The run on commit 1cae928, 2026-12-21, gave the same figures, means and ranges, since the
mirrors did not change. The ratio error is the largest |Iout / (k Iin) - 1| over the output
range in 20 mV steps. The output resistance comes from an AC analysis at the middle of the
range.

| figure | limit | instance | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mirror_ratio (%) | at most 1 | `mirror_n` | 0.082 | 0.048 | 0.220 | 0.037 | 0.255 |
| mirror_ratio (%) | at most 1 | `mirror_p` | 0.083 | 0.096 | 0.271 | 0.064 | 0.297 |
| mirror_rout (Mohm) | at least 10 | `mirror_n` | 171.7 | 142.4 | 124.2 | 205.8 | 188.2 |
| mirror_rout (Mohm) | at least 10 | `mirror_p` | 190.1 | 62.7 | 267.7 | 95.1 | 309.9 |
| signed ratio error at the middle (%), not a row | none | `mirror_n` | 0.006 | 0.005 | 0.008 | 0.005 | 0.008 |
| signed ratio error at the middle (%), not a row | none | `mirror_p` | -0.008 | -0.031 | -0.005 | -0.020 | -0.004 |

The largest ratio errors lie at the hot corners, at the low end of the range for `mirror_n`
(0.4 V) and at the top for `mirror_p` (1.2 V), where the cascode is close to leaving
saturation.

| figure, tt, 40 samples | limit | sigma | mean | range |
|---|---|---|---|---|
| mirror_ratio_mc, signed ratio error of `mirror_n` (%) | sigma at most 1 | 0.619 | -0.186 | -1.49 to 0.95 |
| mirror_p_ratio_mc, signed ratio error of `mirror_p` (%) | sigma at most 1 | 0.665 | -0.050 | -1.26 to 1.61 |

A statistic takes one value a sample, and signoff refuses a figure printed twice in one
sample. So the locked row mirror_ratio_mc takes `mirror_n`'s value (`ratio_mc_pct`), and the
project's own row mirror_p_ratio_mc in `signoff/primitives.toml` holds `mirror_p`'s
(`ratio_mc_p_pct`) to the same bar. The ratio and output-resistance rows judge both
instances at every corner.

The corner crossings (`signoff sim signoff/crossings/primitives.toml mirror --samples 0`,
2026-12-20, outside CI) give the same figures as the five corners, because the extraction
holds no wire resistance and the bench is at DC.

## Under the classic library

`python -m nicecap.classic signoff/primitives.toml mirror --corners all --samples 40` on
commit 1cae928, 2026-12-21, reran the decks of signoff's run on that commit with the kit's
sky130.lib.spice in place of signoff's combined models: tt, ss and ff with the R and C
corner of each, and tt_mm with seeds 1 to 40. The per-instance figures come from the
run.log of each run.

| row | instance | models | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|---|
| mirror_ratio (%), at most 1 | `mirror_n` | classic | 0.080 | 0.047 | 0.213 | 0.033 | 0.264 |
| | | combined | 0.082 | 0.048 | 0.220 | 0.037 | 0.255 |
| | `mirror_p` | classic | 0.083 | 0.144 | 0.239 | 0.046 | 0.318 |
| | | combined | 0.083 | 0.096 | 0.271 | 0.064 | 0.297 |
| mirror_rout (Mohm), at least 10 | `mirror_n` | classic | 189.6 | 146.1 | 119.4 | 244.7 | 226.0 |
| | | combined | 171.7 | 142.4 | 124.2 | 205.8 | 188.2 |
| | `mirror_p` | classic | 190.8 | 41.2 | 216.1 | 137.2 | 364.6 |
| | | combined | 190.1 | 62.7 | 267.7 | 95.1 | 309.9 |

| row, tt_mm, 40 samples | limit | models | sigma | mean | range |
|---|---|---|---|---|---|
| mirror_ratio_mc, `mirror_n` (%) | sigma at most 1 | classic | 0.691 | 0.068 | -1.57 to 1.18 |
| | | combined | 0.619 | -0.186 | -1.49 to 0.95 |
| mirror_p_ratio_mc, `mirror_p` (%) | sigma at most 1 | classic | 0.621 | -0.024 | -1.52 to 1.28 |
| | | combined | 0.665 | -0.050 | -1.26 to 1.61 |

Every row is met under both model sets. The ratio errors at tt agree within 0.003 points.
At ss_cold the classic library gives `mirror_p` 41.2 Mohm of output resistance against
62.7 Mohm, still four times the limit, and 0.144 % of ratio error against 0.096 %. The
sigmas differ by 12 % (`mirror_n`, higher under the classic library) and 7 % (`mirror_p`,
lower), within the spread of two 40-sample estimates (about 16 %, one sigma).

## Check against a hand calculation

`tests/test_mirror_hand.py` runs an operating point of both branches at tt, finger by finger,
at the bench's bias, and takes gm, gmbs and gds of one finger of M4 and gds of one finger of
M2. With n = k units fingers in parallel, ro4 = 1 / (n gds4) and ro2 = 1 / (n gds2):

    rout = ro4 + ro2 (1 + n (gm4 + gmbs4) ro4)

| instance | gm4 | gmbs4 | gds4 | gds2 | gm4 ro4 ro2 | rout by hand | bench at tt |
|---|---|---|---|---|---|---|---|
| `mirror_n` | 53.4 uS | 10.7 uS | 329 nS | 286 nS | 141.6 Mohm | 171.7 Mohm | 171.7 Mohm |
| `mirror_p` | 41.5 uS | 9.5 uS | 142 nS | 238 nS | 153.7 Mohm | 190.2 Mohm | 190.1 Mohm |

The conductances are those of one finger. The test accepts 0.8 to 1.25 for the ratio of the
hand value to the bench's. Leaving out the body effect (gm4 ro4 ro2) reads 17 % and 19 % low.

## Probe record

Plain ngspice decks outside the project, sky130 corners tt, ss and ff (cold and hot as in the
specification) and tt_mm for mismatch, each finger its own instance so that it takes its own
mismatch draw, as in the extracted netlist. Sigmas are over 40 samples for three seeds, or
pooled over ten seeds (400 samples).

Nmos:

- 4 x 2/2 um with cascodes 4 x 2/1 um, vcas 0.9 V: worst ratio 0.33 %, rout at least
  17 Mohm, but a sigma of 1.26 % (one seed). The devices run in weak inversion with a high gm/Id.
- 4 x 1/8, 1/6, 1/4, 0.5/8 and 2 x 1/8 um at vcas 0.9 V and 1.0 V: the larger overdrive
  pushes M1 and M2 into triode, with worst ratio errors of 1.2 to 6.5 % and rout down to
  3 to 13 Mohm.
- 4 x 2/4 um: with cascodes 4 x 4/2 um at vcas 1.0 V the worst ratio is 0.24 % and rout at
  least 96 Mohm, but the sigma is 0.65 to 1.02 % over three seeds.
- At 16 to 18 um2 a finger the sigma falls as L grows, from 0.65 to 0.72 % (4 x 4/4 um)
  through 0.46 to 0.67 % (4 x 3/6 um) to 0.36 to 0.45 % (4 x 2/8 um). 4 x 2/8 um loses
  0.67 to 0.85 % of ratio at the low end at the hot corners.
- 4 x 2/6 um: with cascodes 4 x 4/2 um the low end at the hot corners costs 0.39 to 0.42 %,
  and cascodes 4 x 8/1 um (lower saturation voltage) bring it to 0.19 to 0.26 % with rout at
  least 62 Mohm (vcas 0.95 V) or 123 Mohm (vcas 1.0 V). Pooled sigma 0.589 %. Chosen, with
  vcas 1.0 V.

Pmos:

- The pfet threshold is high at long L, and the gate-source voltage at 10 uA of 4 x 2/6 um
  is 1.41 to 1.55 V across the corners. M4 has only 0.42 V below vdd at the top of the range,
  and a fixed vcas moves M1's drain with the cascode's gate-source voltage, which spreads
  by 0.19 to 0.25 V for wide cascodes.
- 4 x 2/6 um with cascodes of 4 to 16 um by 1 um, vcas 0 to 0.3 V: M1 and M2 in triode,
  2 to 6.5 % of ratio error at the top of the range at the hot corners.
- 4 x 2/2 um with cascodes 4 x 16/1 um at vcas 0.15 to 0.2 V: worst ratio 0.31 to 0.44 %,
  rout at least 45 Mohm, but 16 um2 a device would give a sigma near 2.6 %.
- 4 x 4/4, 4 x 4/3 and 4 x 3/3 um with cascodes 8/1 or 16/1 um, k = 1 and 2: all meet the
  systematic rows at vcas 0.15 to 0.2 V. Sigma over three seeds: 4/4 k = 1 0.68 to 0.75 %,
  4/4 k = 2 0.55 to 0.62 %, 4/3 k = 1 0.93 to 1.02 %, 4/3 k = 2 0.72 to 0.87 %, 3/3 k = 2
  0.77 to 0.95 %. 8 x 4/4 um with k = 1 gave 0.68 to 0.87 %, because more fingers at one
  size lower the current density and raise gm/Id, so the sigma hardly falls.
- With 4 x 4/4 um and k = 2, cascodes 8/0.5 um lose more ratio at the top (0.35 to 0.43 %
  for vcas 0.12 to 0.18 V) than 16/1 um (0.27 to 0.34 %). 12/1 um is close to 16/1 um with
  a lower rout.
- 4 x 4/4 um, k = 2, cascodes 16/1 um, vcas 0.15 V: worst ratio 0.30 %, rout at least
  62 Mohm, pooled sigma 0.614 %. Chosen. The second output unit also lowers the mismatch,
  which the pfet's larger Vth coefficient (5.856 against 3.356 mV um) needs.

## Layout rules

`make check-intent` passes both mirrors: every gate lies in a closed tap ring of its type,
and the mirror row, shared by M1 and M2, ends in a dummy gate at each end.

## Not covered

- Any vcas other than the bench's, or a vcas that tracks the process. The cell has no bias
  generator.
- Input currents other than 10 uA, and the input branch's compliance (iin sits at 0.8 V for
  `mirror_n` and 0.33 V above ground for `mirror_p` at tt).
- Ratio error from wire resistance: the extraction holds capacitance only.
- AC figures beyond the output resistance at 1 Hz, noise, and settling.
- The mismatch of the ratio at the corners other than tt, and k other than 1 and 2.
