# Op-amp of the companding accumulator

The op-amp is a two-stage Miller amplifier for an input and output common mode of
vcm = 0.45 V, drawn in `xschem/opamp.sch`. Its layout is the next step; every figure here is
at schematic level.

- The first stage is the differential pair primitive (`diffpair_pfet`, 80 um / 0.35 um a side
  in 8 fingers, two rows) with its body on the tail, which takes the body effect off the pair
  and gives the tail its headroom at ss_cold. Its load is the wide-swing cascode mirror
  primitive (`mirror_nmos`) with short devices, so that the mirror's pole stays well above
  the unity-gain frequency. inn drives the mirror's diode side and is the inverting input.
- The second stage is MN6, loaded by the current source MP7.
- The Miller capacitor Cc, a 1.3 pF cap_mim_m3_1, runs from the output through the triode
  nfet MZ to the first stage's output. MZ's gate sits at two nfet gate voltages above ground
  (MR1 and MR2, near MN6's current density), so that its resistance follows 1/gm6 over the
  corners. It is kept small enough that the loop gain has no flat stretch above unity when
  the output is lightly loaded.
- One bias current ibias of 2 uA sets every current through nfet and pfet mirrors.

In the block the op-amp's offset is stored at its input in a phase of its own (input offset
storage, chosen by the decision-rule study). The storage capacitor and its switches belong
to the block and are not part of this cell.

## Ports

| port | direction | meaning |
|---|---|---|
| vdd | inout | 1.62 V |
| vss | inout | ground |
| ibias | inout | bias current in, 2 uA, sunk to vss |
| inp | in | non-inverting input |
| inn | in | inverting input |
| out | out | output, 0.15 V to 0.75 V |

## Devices

| device | type | W / L (um) | fingers | role | current |
|---|---|---|---|---|---|
| MB1, MB2, MB2T | nfet | 2 / 2 | 1 | bias mirror | 2 uA each |
| MB3 | pfet | 2 / 1 | 1 | diode for vbp | 2 uA |
| MB3T | pfet | 6 / 1 | 1 | diode for vbt | 2 uA |
| MB4, MB6 | pfet | 1 / 1 | 1 | current for vcas and vr | 1 uA each |
| MB5 | nfet | 1 / 8 | 1 | diode, vcas | 1 uA |
| MR1, MR2 | nfet | 0.8 / 0.5 | 1 | stacked diodes, vr | 1 uA |
| MT | pfet | 30 / 1 | 5 | tail | 10 uA |
| x1 (M1, M2) | pfet | 80 / 0.35 a side | 8 | input pair, 4 dummies | 5 uA a side |
| x2 (M1, M2) | nfet | 8 / 1 a side | 4 | mirror | 5 uA a side |
| x2 (M3, M4) | nfet | 16 / 1 a side | 4 | cascodes, 6 dummies | 5 uA a side |
| MN6 | nfet | 80 / 0.6 | 16 | second stage | 35 uA |
| MP7 | pfet | 40 / 1 | 20 | second-stage load | 35 uA |
| MZ | nfet | 2.5 / 0.5 | 1 | nulling resistor | none |
| Cc | cap_mim_m3_1 | 25.5 x 25.5 | | Miller capacitor, 1.32 pF | |

That is 20 transistors, 10 shorted dummies and one MIM capacitor. The schematic gives each
multi-finger device its whole width with nf fingers, so that a simulation with mismatch draws
one threshold for the whole device, as its fingers together would give.

## Figures

From `signoff run signoff/opamp.toml` on commit bbc7f40, 2026-12-21, on the schematic
(`build/spice/opamp.spice`), reltol 1e-4 and trtol 1. Every row is met on the schematic at
every corner; each stays in `signoff/pending` until the layout exists.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| opamp_gain (dB) | at least 70 | 76.2 | 77.8 | 75.8 | 76.7 | 74.8 |
| opamp_gain_edges (dB) | at least 60 | 66.5 | 69.6 | 64.6 | 68.7 | 63.8 |
| opamp_pm (deg) | at least 60 | 69.0 | 81.5 | 71.4 | 66.0 | 62.7 |
| opamp_pm_cycle (deg) | at least 45 | 73.9 | 86.7 | 76.2 | 71.1 | 67.7 |
| opamp_settle (%) | at most 0.1 | 0.0049 | 0.0195 | 0.0363 | 0.0001 | 0.0015 |
| opamp_tail (mV) | at least 50 | 222 | 67 | 312 | 108 | 356 |
| opamp_idd (uA) | at most 60 | 57.4 | 56.2 | 58.4 | 55.8 | 58.1 |

| 40 samples at tt | limit | sigma | mean | range |
|---|---|---|---|---|
| opamp_offset_mc, signed offset (mV) | sigma at most 5 | 2.70 | -0.23 | -4.80 to 5.16 |
| supply current (uA), not a sample row | | 3.29 | 57.9 | 51.9 to 66.4 |

The same run prints figures that no row judges (run.log of each corner):

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| unity-gain frequency, follower with 10 pF (MHz) | 8.19 | 10.53 | 7.06 | 10.54 | 8.10 |
| time to 0.1 % after a rising 0.23 V step (ns) | 340 | 306 | 318 | 302 | 337 |
| rising / falling error at 480 ns (%) | 0.0034 / 0.0049 | 0.0036 / 0.0195 | 0.0050 / 0.0363 | 0.0000 / 0.0001 | 0.0015 / 0.0004 |
| phase margin, hold (deg) | 73.9 | 86.7 | 76.2 | 71.1 | 67.7 |
| phase margin, autozero (deg) | 110.5 | 133.2 | 111.0 | 114.3 | 107.9 |
| phase margin, integrate at an Inc into g = 1 (deg) | 92.2 | 98.2 | 92.6 | 92.4 | 90.6 |
| phase margin, integrate at g = 1/8 (deg) | 102.2 | 118.8 | 102.9 | 104.2 | 99.3 |
| phase margin, gap (deg) | 108.4 | 128.6 | 108.9 | 111.6 | 105.8 |

The supply current spreads over the samples because MP7 and the tail copy small diodes (MB3
and MB3T); the block's supply row takes its samples with the rest of the block.

![loop gain and phase of the follower with 10 pF](opamp_bode.png)

![error after a 0.23 V step at beta = 0.29](opamp_settle.png)

Both plots are made by `python3 doc/opamp_plots.py build/signoff/opamp/spec/opamp
doc/opamp_bode.png doc/opamp_settle.png` from the `opamp_bode.txt` and `opamp_settle.txt`
that the bench writes in each corner's run folder of the run above.

## The bench

`benches/opamp.sp` holds twelve copies of the op-amp, each with its own supply and 2 uA of
bias, and prints every figure of the op-amp's rows:

- three inverting amplifiers of gain -1 on 100 Mohm hold the output at 0.45, 0.15 and
  0.75 V; a series source at the inverting input gives the loop gain, twice of which is
  the open-loop gain;
- a follower with 10 pF and a series source gives the phase margin at beta = 1;
- a follower at 0.45 V gives the signed offset of each sample;
- five loops of the accumulator's cycle, each broken by a series source between the
  summing node and the inverting input, with the capacitors of an 18 um unit with its
  wiring (0.69 pF):

| configuration | feedback | summing node to ground | load at the output |
|---|---|---|---|
| hold (phi1 after the offset is stored) | B, 4 units | 0.3 pF | C/g of 8 units and Bd of 4, and 0.5 pF |
| autozero (phi1, offset storage) | the output on the input | none | 0.2 pF |
| integrate at an Inc into g = 1 (phi2) | B + F, 5 units | gA of 8, Bd of 4, 0.3 pF | 0.5 pF |
| integrate at g = 1/8 (phi2) | B + F, 5 units | gA of 1, 0.3 pF | 0.5 pF |
| gap between the phases | B, 4 units | 0.3 pF | 0.2 pF |

- two capacitive amplifiers at beta = 2.9 / (2.9 + 7.1) = 0.29 with 10 pF take a 0.23 V step
  up and down.

One run takes about 24 s of CPU (17.8 CPU-min for the 45 runs of the signoff run above).

## Checks against hand calculations

`tests/test_opamp_hand.py` takes gm and gds from an ngspice operating point of the follower
at tt:

| figure | hand | bench at tt | test accepts |
|---|---|---|---|
| unity-gain frequency, gm1 / (2 pi Cc) | 9.37 MHz | 8.19 MHz | 0.7 to 1.3 |
| DC gain, gm1 r1 gm6 r2 | 74.8 dB | 76.2 dB | within 6 dB |
| time to 0.1 %, ln 1000 / (beta 2 pi fu) | 405 ns | 340 ns | 0.6 to 1.6 |

## Corner crossings

`signoff sim signoff/crossings/opamp.toml opamp --schematic --samples 0` (2026-12-21, outside
CI, on commit bbc7f40's schematic) ran the bench at ss with low R and C and at ff with high R
and C:

| crossing | gain (dB) | edges (dB) | pm (deg) | pm cycle (deg) | settle at 480 ns (%) | tail (mV) | idd (uA) |
|---|---|---|---|---|---|---|---|
| ss_cold, low R and C | 77.8 | 69.6 | 71.9 | 77.3 | 0.0008 | 67 | 56.2 |
| ss_hot, low R and C | 75.8 | 64.6 | 63.2 | 68.2 | 0.0011 | 312 | 58.4 |
| ff_cold, high R and C | 76.7 | 68.7 | 74.7 | 79.6 | 0.0086 | 108 | 55.8 |
| ff_hot, high R and C | 74.8 | 63.8 | 70.8 | 75.5 | 0.0364 | 356 | 58.1 |

Every row holds at the crossings; no crossing became a corner of the configuration.

## How it was sized

Probe decks outside the project (plain ngspice, the kit's tt, ss and ff libraries) set the
sizes before the schematic was drawn:

- With the pair's body on vdd the tail had -15 mV of margin at ss -40 C; on the tail, 16 mV
  with a 2 um tail and 71 mV with a 6 um unit.
- A nulling nfet of 1 um / 0.5 um with its gate on vdd reached 22 kohm at ss_cold, which put
  a zero near 5 MHz and a slow tail in the settling; the stacked diodes MR1 and MR2 on its
  gate keep it near 1/gm6.
- The mirror of the mirror primitive's own instance (8 um / 6 um a side) put a pole near
  10 MHz in the signal path, which held the phase margin at 58 to 62 deg at the cold corners
  and slowed the falling step at ss_hot; 8 um / 1 um devices moved it far out.
- With a nulling resistance near (1 + CL / Cc) / gm6, which cancels the output pole at 10 pF,
  the autozero and gap configurations with 0.2 pF were unstable (-25 deg at ss_cold in the
  cycle bench); halving it keeps every configuration above 67 deg.
- A mirror of four 1 um fingers at L = 1 um (W = 4, nf = 4) selects a model bin
  (nshort_model.21) that plain ngspice refuses (Dsub negative), although signoff's ngspice
  ran it; the mirror uses 2 um fingers, whose bin passes.

## Not covered

- Layout, extraction, and every figure on the extracted netlist.
- The offset storage switches and capacitor of the block; slew rate beyond what the settling
  step needs; noise.
- The tail margin is read from the schematic's device name, so the bench must change when it
  runs on an extracted netlist.
